import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/thirlo_logic.sv", "tb/logic_measure.sv", "tb/ring_words.sv", "tb/thirlo_standin.sv", "tb/logic_bench.sv"]
FIGURES = ("failures", "reset_unknowns")


class BenchError(Exception):
    pass


def figures(output):
    """The bench's figures from its output; each must be printed exactly once, as a whole number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S*)$", output, re.M)
        if len(values) != 1:
            raise BenchError(f"the bench printed {name} {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"the bench printed {name} as {values[0]!r}")
        found[name] = int(values[0])
    return found


def run(folder, defines=(), sources=SOURCES, timeout=600):
    """Compile the logic bench into folder and run it; returns its output and figures."""
    folder = os.path.abspath(folder)
    program = os.path.join(folder, "logic_bench.vvp")
    command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", program]
    command += [f"-D{define}" for define in defines]
    command += [os.path.join(ROOT, source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the logic bench did not compile: {built.stderr.strip()[-600:]}")
    done = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"the logic bench stopped: {output.strip()[-600:]}")
    return output, figures(output)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        sys.exit("give a folder, or set SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    try:
        output, _ = run(folder)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(error)
        sys.exit(1)
    print(output, end="")


if __name__ == "__main__":
    main()
