import csv
import glob
import os
import re
import sys

from thirlo import channel, first_stage, logic, measure, rawfile, ring2, tuning

RECORDS = "build/mismatch"

# the figures kept for each bench, in table order
FIGURES = {
    "tuning": ["inl_pct", "eps", "advance_lo", "advance_hi"] + [f"width_{c}" for c in range(measure.LEVELS)],
    "first_stage": ["words_bad", "pulses_missing", "pulses_spurious", "width_error_max", "width_deviation_max",
                    "level_slip_max", "boundaries_reached"],
    "ring2": ["advance_min", "advance_max", "pulse_gain", "dither_step", "rho", "fit_residual", "pulse_spill",
              "dither_spill"],
    "channel": ["dc_error_pct", "tone_error_pct", "start_us", "power_uw", "ring2_residual", "leakage"],
}
ERRORS = (KeyError, ValueError, OSError, channel.ChannelError, first_stage.FirstStageError, logic.LogicError,
          measure.MeasureError, rawfile.RawFileError, ring2.Ring2Error, tuning.TuningError)


class MismatchError(Exception):
    pass


def run_settings(folder):
    """Corner, mode, seed and supply of a mismatch run, from its folder name and deck."""
    name = os.path.basename(folder)
    found = re.fullmatch(r"(\w+?)_fast_([01])(?:\.0)?_sample_(\d+)", name)
    if not found:
        raise MismatchError(f"{name} is not a mismatch run folder")
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    seed = re.search(r"^\.option seed=(\d+)", deck, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)", deck, re.MULTILINE)
    if not seed or not vdd or "_mismatch" not in deck:
        raise MismatchError(f"{name}: its deck has no seed, supply or mismatch models")
    return found.group(1), int(found.group(2)), int(seed.group(1)), float(vdd.group(1))


def figures_of(bench, folder, vdd, fast):
    if bench == "tuning":
        return tuning.measure(folder)
    if bench == "first_stage":
        return first_stage.analyse(folder, vdd)
    if bench == "ring2":
        return ring2.measure_folder(folder)
    if bench == "channel":
        return channel.analyse(folder, vdd, fast)
    raise MismatchError(f"no measurement for bench {bench}")


def collect(bench, simulations):
    """Append each mismatch run of bench in the signoff sim output folders to its record, a failure as its
    message. The nominal run that signoff sim makes beside the samples is left out."""
    folders = sorted(folder for simulation in simulations
                     for folder in glob.glob(os.path.join(simulation, "spec", bench, "*_sample_*")))
    if not folders:
        raise MismatchError(f"no mismatch runs of {bench}")
    os.makedirs(RECORDS, exist_ok=True)
    path = os.path.join(RECORDS, f"{bench}.csv")
    new = not os.path.exists(path)
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(["corner", "fast", "seed"] + FIGURES[bench] + ["failure"])
        for folder in folders:
            corner, fast, seed, vdd = run_settings(folder)
            try:
                figures = figures_of(bench, folder, vdd, fast)
                row = [f"{figures[name]:.4g}" for name in FIGURES[bench]] + [""]
            except ERRORS as error:
                row = [""] * len(FIGURES[bench]) + [str(error)]
            writer.writerow([corner, fast, seed] + row)


def table(path):
    """Write the records as reStructuredText tables, one a bench."""
    lines = ["Mismatch runs", "=============", "",
             "Made by `make mismatch` (thirlo/mismatch.py) from fixed-seed runs with the kit's mismatch models at",
             "each corner, on ring 1's extracted netlist and the other blocks' schematics. A failed run shows its",
             "message in place of figures.", ""]
    for bench, names in FIGURES.items():
        path_in = os.path.join(RECORDS, f"{bench}.csv")
        if not os.path.exists(path_in):
            lines += [bench, "-" * len(bench), "", "Not run.", ""]
            continue
        with open(path_in, newline="") as handle:
            rows = list(csv.reader(handle))
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        for index, row in enumerate(rows):
            cells = row[:-1]
            if index and row[-1]:
                cells = row[:3] + [f"failed: {row[-1]}"] + [""] * (len(names) - 1)
            lines.append("   * - " + cells[0])
            lines += [f"     - {cell}" for cell in cells[1:]]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(arguments):
    try:
        if len(arguments) >= 3 and arguments[0] == "collect":
            collect(arguments[1], arguments[2:])
        elif len(arguments) == 2 and arguments[0] == "table":
            table(arguments[1])
        else:
            raise MismatchError("usage: python3 -m thirlo.mismatch collect BENCH FOLDER... | table PATH")
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
