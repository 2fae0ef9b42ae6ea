import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPLAY = os.path.join(ROOT, "build", "logic", "replay.vvp")

# the channel bench's schedule, in clock periods from the first rising clock edge. The deck takes its
# times from the include that write_channel_include makes, so they live only here.
CLOCK_START = 2e-6
RESET_CLOCKS = 4
ZERO_CLOCKS = 20
LEVEL_CLOCKS = 5
TONE_CLOCKS = 7
TAIL_CLOCKS = 1
# clock edges appended after a run's last one, words held, so that the logic's log reaches its last samples
HOLD_EDGES = 8
EDGE = 0.5e-9


class LogicError(Exception):
    pass


def write_stimulus(path, events):
    """events: rows of (time s, clk, rst_n, ph1, ph2), in time order."""
    if len(events) == 0:
        raise LogicError("no stimulus to replay")
    times = [event[0] for event in events]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise LogicError("stimulus times go back")
    with open(path, "w") as handle:
        for time, clock, reset, ph1, ph2 in events:
            handle.write(f"{time * 1e9:.4f} {int(clock)} {int(reset)} {int(ph1):04x} {int(ph2):02x}\n")


def replay(folder, events):
    """Run the logic on the events in folder; returns (logic.log path, dither changes as (time s, bit))."""
    if not os.path.isfile(REPLAY):
        raise LogicError(f"{REPLAY} is missing; run make logic")
    write_stimulus(os.path.join(folder, "stimulus.txt"), events)
    done = subprocess.run(["vvp", "-n", REPLAY], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "replayed" not in done.stdout:
        raise LogicError(f"the logic replay failed: {(done.stdout + done.stderr).strip()[-300:]}")
    changes = []
    with open(os.path.join(folder, "dither.txt")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2 or fields[1] not in ("0", "1", "x", "z"):
                raise LogicError("dither.txt is garbled")
            if fields[1] not in ("0", "1"):
                raise LogicError(f"the logic drives DITHER unknown at {fields[0]} ns")
            changes.append((float(fields[0]) * 1e-9, int(fields[1])))
    return os.path.join(folder, "logic.log"), changes


def period_of(fast):
    return 1e-6 / (1 + 3 * fast)


def schedule(fast):
    """Times of the channel bench in seconds: first clock edge, reset, level, tone and stop."""
    period = period_of(fast)
    first = CLOCK_START + period / 2
    # reset rises between a falling and a rising edge, away from both
    reset = first + (RESET_CLOCKS - 0.3) * period
    level = reset + ZERO_CLOCKS * period
    tone = level + LEVEL_CLOCKS * period
    stop = tone + (TONE_CLOCKS + TAIL_CLOCKS) * period
    return {"first": first, "reset": reset, "level": level, "tone": tone, "stop": stop}


def clock_events(fast):
    """The channel bench's clock and reset with empty words, for the dither it makes the logic launch."""
    period = period_of(fast)
    times = schedule(fast)
    count = int(np.ceil((times["stop"] - times["first"]) / period)) + 2
    events = [(0.0, 0, 0, 0, 0)]
    for n in range(count):
        rise = times["first"] + n * period + EDGE
        fall = rise + period / 2
        events.append((rise, 1, int(rise > times["reset"]), 0, 0))
        events.append((fall, 0, int(fall > times["reset"]), 0, 0))
    return events


def dither_pwl(changes, supply):
    points = ["0 0"]
    level = 0
    for time, bit in changes:
        if bit == level:
            continue
        points.append(f"{time:.12g} {level * supply:.4g}")
        points.append(f"{time + EDGE:.12g} {bit * supply:.4g}")
        level = bit
    return points


def write_channel_include(path):
    """The channel deck's schedule and DITHER sources for both modes, the sources in units of vdd."""
    lines = ["* made by python3 -m thirlo.logic from the schedule in thirlo/logic.py and the logic's own replay;"
             " do not edit"]
    for fast in (0, 1):
        for name, value in schedule(fast).items():
            lines.append(f".param t{name}_{fast}={value:.12g}")
    for fast in (0, 1):
        with tempfile.TemporaryDirectory() as folder:
            _, changes = replay(folder, clock_events(fast))
        if not any(bit for _, bit in changes):
            raise LogicError("the logic never raises DITHER")
        points = dither_pwl(changes, 1.0)
        lines.append(f"vdither_{fast} dither_{fast} 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def held_events(events, period, count=HOLD_EDGES):
    """events with count more clock edges at half periods, the last words held. The code of a sample needs the
    words of the two samples after it, so only the logged samples before the last real rising edge are good."""
    if len(events) < 2:
        raise LogicError("no events to extend")
    time, clock, reset, word1, word2 = events[-1]
    extended = list(events)
    for _ in range(count):
        time += period / 2
        clock = 1 - clock
        extended.append((time, clock, reset, word1, word2))
    return extended


def sampled_events(time, clock, reset, ph1_nodes, ph2_nodes, threshold):
    """Events for the replay from a transistor run: each clock edge, with the words just before it."""
    above = clock >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 4:
        raise LogicError("the clock has too few edges")
    events = [(0.0, int(above[0]), 0, 0, 0)]
    for i in index:
        edge = time[i] + (threshold - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i])
        before = edge - 2e-9
        word1 = sum(1 << k for k, node in enumerate(ph1_nodes) if np.interp(before, time, node) >= threshold)
        word2 = sum(1 << k for k, node in enumerate(ph2_nodes) if np.interp(before, time, node) >= threshold)
        reset_high = int(np.interp(edge, time, reset) >= threshold)
        events.append((max(before, events[-1][0]), events[-1][1], reset_high, word1, word2))
        events.append((edge, int(above[i + 1]), reset_high, word1, word2))
    return events


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m thirlo.logic OUTPUT", file=sys.stderr)
        return 2
    try:
        write_channel_include(sys.argv[1])
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
