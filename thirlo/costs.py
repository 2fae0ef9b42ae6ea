import os
import re
import sys

FIGURES = {
    "analysis_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
    "timepoints": re.compile(r"^Transient timepoints = (\S+)"),
}


class CostError(Exception):
    pass


def read_cost(path):
    """Analysis seconds and transient timepoints that `rusage all` printed in one run's log."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                for name, pattern in FIGURES.items():
                    match = pattern.match(line.strip())
                    if match:
                        if name in found:
                            raise CostError(f"{path} prints {name} twice")
                        try:
                            found[name] = float(match[1])
                        except ValueError as error:
                            raise CostError(f"{path} has a garbled {name} line") from error
    except OSError as error:
        raise CostError(f"cannot read {path}: {error}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CostError(f"{path} has no {' or '.join(missing)}; the deck must end with rusage all")
    return found["analysis_s"], int(found["timepoints"])


def collect(folder):
    """(run, analysis seconds, timepoints) for every ngspice run under folder, by run path."""
    runs = []
    for root, _, files in os.walk(folder):
        if "run.sp" in files:
            run = os.path.relpath(root, folder)
            seconds, points = read_cost(os.path.join(root, "run.log"))
            runs.append((run, seconds, points))
    if not runs:
        raise CostError(f"{folder} holds no run")
    return sorted(runs)


def table(runs):
    lines = ["| run | analysis time (s) | timepoints |", "|---|---|---|"]
    lines += [f"| {run} | {seconds:.0f} | {points} |" for run, seconds, points in runs]
    total = sum(seconds for _, seconds, _ in runs)
    lines.append(f"| all {len(runs)} runs | {total:.0f} ({total / 60:.0f} min) | |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m thirlo.costs FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(collect(sys.argv[1])))
    except CostError as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
