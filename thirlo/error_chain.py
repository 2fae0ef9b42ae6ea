import os
import sys

from thirlo import blocks, measure


def figures(even, odd, evens, odds, rate, period):
    """The error chain's figures from blocks.read_chain's result and the deck's clock period.

    A pulse's error is its width against ring 1's own phase less the width that its level sets (two levels on from
    an even level, three from an odd one). A delay common to both parities cancels in the noise-cancellation
    filter, so parity_error_levels is the size of the odd levels' mean error less the even levels'.
    """
    if not period > 0:
        raise blocks.BlockError(f"the clock period {period} is not positive")
    return {
        "end_offset_even": even,
        "end_offset_odd": odd,
        "parity_error_levels": abs(odd - even),
        "samples_even": evens,
        "samples_odd": odds,
        "advance_per_edge": rate * period,
    }


def analyse(folder, vdd):
    corner = blocks.Corner(folder, "", "", vdd, 0, 0)
    try:
        (period,) = measure.read_echo(os.path.join(folder, "run.log"), "chain_period", 1)
    except measure.MeasureError as error:
        raise blocks.BlockError(f"error chain: {error}") from error
    return figures(*blocks.read_chain(folder, corner), period)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = (KeyError, ValueError, blocks.BlockError)
    return measure.print_figures("error_chain", lambda: analyse(folder, float(os.environ["SIGNOFF_VDD"])), errors)


if __name__ == "__main__":
    sys.exit(main())
