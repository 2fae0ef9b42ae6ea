import os
import sys

import numpy as np

from thirlo import blocks, spectrum
from thirlo.blocks import BlockError
from thirlo.spectrum import SpectrumError

OSR = 32
RECORD = 16384
# Gd is read and the record starts at this sample after reset
CALIBRATION = 65536
RESET_PERIODS = 4
# ring 2's bench shortened: it starts from a set state, settles for RING2_SETTLE periods, and runs its 16-sample
# order of pulse widths and dither twice
RING2_SETTLE = 8
RING2_PULSED = 32
# -1 dBFS at a fifth of the band, the nearest odd number of cycles in the record
TONE_LEVEL = 10 ** (-1 / 20)
TONE_CYCLES = 2 * int(RECORD / (2 * OSR) / 5 / 2) + 1


def ideal_parameters(clock_rate=1e6, full_scale=1e-6, advance=7.0, span=14 / 3, pulse_gain=4691 / 1024,
                     dither_step=1720 / 1024, ring2_advance=3144 / 1024):
    """Linear rings, uniform intervals, no noise and no delay; the default ring 2 matches the logic's
    default gains."""
    return {
        "STAGES": 7,
        "CLOCK_RATE": clock_rate,
        "FAST": 0,
        "TUNING_POINTS": 2,
        "TUNING_INPUT": [-full_scale, full_scale],
        "TUNING_ADVANCE": [advance - span / 2, advance + span / 2],
        "RING1_WIDTHS": [1.0] * 14,
        "RING1_NOISE": 0.0,
        "DELAY_EVEN": 0.0,
        "DELAY_ODD": 0.0,
        "RING2_WIDTHS": [1.0] * 14,
        "RING2_ADVANCE": ring2_advance,
        "PULSE_GAIN": pulse_gain,
        "DITHER_STEP": dither_step,
        "PULSE_SPILL": 0.0,
        "DITHER_SPILL": 0.0,
        "RING2_NOISE": 0.0,
        "SEED": 1,
    }


def schedule(full_scale, dc=0.0, amplitude=TONE_LEVEL, calibration=CALIBRATION, record=RECORD):
    return {
        "DC_INPUT": dc * full_scale,
        "TONE_AMPLITUDE": amplitude * full_scale,
        "TONE_CYCLES": TONE_CYCLES,
        "RESET_PERIODS": RESET_PERIODS,
        "CALIBRATION": calibration,
        "RECORD": record,
    }


def figures_of_run(folder, pulse_gain):
    """sndr_db of the record and gd_error_pct of the logic's pulse gain against the model's."""
    codes = spectrum.read_codes(os.path.join(folder, "codes.txt"))
    if codes.size != RECORD:
        raise SpectrumError(f"the record holds {codes.size} codes, not {RECORD}")
    gain = spectrum.read_gain(os.path.join(folder, "gain.txt"))
    return {
        "sndr_db": spectrum.sndr_db(codes, OSR, TONE_CYCLES),
        "gd_error_pct": spectrum.gain_error_pct(gain, pulse_gain),
        "gain_pulse_logic": gain / 1024,
    }


def measure(corner):
    # block runs: ring 1's tuning beside ring 2 with the dac, then the error chain beside the noise
    tuning_folder, ring2_folder = blocks.run_decks([
        ("tuning", "benches/tuning.sp", corner, None, ("tuning_nodes.txt", "tuning_setup.txt")),
        ("ring2", "benches/ring2.sp", corner, {"tquiet": RING2_SETTLE / corner.clock_rate, "pulsed": RING2_PULSED},
         ("ring2.raw", "ring2_setup.txt")),
    ])
    inputs, advances, widths1 = blocks.read_tuning(tuning_folder, corner)
    period = blocks.chain_period(inputs, advances, corner.clock_rate)
    chain_folder, noise_folder = blocks.run_decks([
        ("error_chain", "benches/error_chain.sp", corner, {"chain_period": period}, ("error_chain.raw",)),
        ("ring_noise", "benches/ring_noise.sp", corner, None,
         ("ring1_noise.txt", "ring2_noise.txt", "ring_noise_dc.txt")),
    ])
    return model_figures(corner, tuning_folder, ring2_folder, chain_folder, noise_folder)


def model_figures(corner, tuning_folder, ring2_folder, chain_folder, noise_folder):
    """The model's parameters from the block runs, its run with the logic, and its figures."""
    inputs, advances, widths1 = blocks.read_tuning(tuning_folder, corner)
    advance2, width, dither, widths2, base2 = blocks.ring2_samples(ring2_folder)
    response = blocks.ring2_response(advance2, width, dither)
    even, odd, evens, odds, chain_rate = blocks.read_chain(chain_folder, corner)
    (frequency1, density1), (frequency2, density2), current2 = blocks.read_noise(noise_folder)
    band_edge = corner.clock_rate / (2 * OSR)
    slope1 = float(np.polyfit(inputs, advances, 1)[0])
    jitter1 = blocks.phase_step(slope1, blocks.band_density(frequency1, density1, band_edge), corner.clock_rate)
    jitter2 = blocks.phase_step(base2 / current2, blocks.band_density(frequency2, density2, band_edge),
                                corner.clock_rate)

    values = {
        "STAGES": blocks.STAGES,
        "CLOCK_RATE": corner.clock_rate,
        "FAST": corner.fast,
        "TUNING_POINTS": len(inputs),
        "TUNING_INPUT": list(inputs),
        "TUNING_ADVANCE": list(advances),
        "RING1_WIDTHS": list(widths1),
        "RING1_NOISE": jitter1,
        "DELAY_EVEN": even / chain_rate,
        "DELAY_ODD": odd / chain_rate,
        "RING2_WIDTHS": list(widths2),
        "RING2_ADVANCE": response["advance"],
        "PULSE_GAIN": response["pulse_gain"],
        "DITHER_STEP": response["dither_step"],
        "PULSE_SPILL": response["pulse_spill"],
        "DITHER_SPILL": response["dither_spill"],
        "RING2_NOISE": jitter2,
        "SEED": 1 + corner.seed,
    }
    values.update(schedule(corner.full_scale))
    model_folder = os.path.join(corner.folder, "model")
    blocks.run_model(model_folder, values)
    figures = figures_of_run(model_folder, response["pulse_gain"])

    figures.update({
        "pulse_gain": response["pulse_gain"],
        "dither_step": response["dither_step"],
        "ring2_advance": response["advance"],
        "pulse_spill": response["pulse_spill"],
        "dither_spill": response["dither_spill"],
        "ring2_fit_residual": response["residual"],
        "chain_width_error_even": even,
        "chain_width_error_odd": odd,
        "chain_samples_even": evens,
        "chain_samples_odd": odds,
        "ring1_jitter_estimate": jitter1,
        "ring2_jitter_estimate": jitter2,
        "advance_lo": float(advances[0]),
        "advance_hi": float(advances[-1]),
    })
    for name, folder in (("tuning", tuning_folder), ("ring2", ring2_folder), ("error_chain", chain_folder),
                         ("ring_noise", noise_folder)):
        seconds, points = blocks.cost(folder)
        figures[f"{name}_cpu_s"] = seconds
        figures[f"{name}_timepoints"] = points
    return figures


def main():
    def compute():
        corner = blocks.corner_from_environment()
        figures = measure(corner)
        print("the jitter figures are estimates from .noise of each ring's stage current, in levels rms a period")
        return figures

    return blocks.measure.print_figures("model", compute, (BlockError, SpectrumError, OSError))


if __name__ == "__main__":
    sys.exit(main())
