import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from thirlo import logic, measure, rawfile

PLATFORM = "ihp-sg13g2"
DESIGN = "thirlo_logic"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


class FlowError(ValueError):
    pass


def delays_after(edges, changes, period):
    """Earliest and latest delay of changes after the last rising clock edge before each; changes before the first
    edge are start-up and left out."""
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.size < 2:
        raise FlowError("the clock has fewer than two rising edges")
    changes = changes[changes > edges[0]]
    if changes.size == 0:
        raise FlowError("no change after the first clock edge")
    index = np.searchsorted(edges, changes) - 1
    delay = changes - edges[index]
    if np.any(delay > period / 2):
        raise FlowError(f"a change comes {delay.max() * 1e9:.1f} ns after its rising clock edge, past the falling one")
    return float(delay.min()), float(delay.max())


def node_changes(time, waves, threshold):
    changes = []
    for wave in waves:
        changes += list(measure.crossing_times(time, wave, threshold, 1))
        changes += list(measure.crossing_times(time, wave, threshold, -1))
    return np.sort(changes)


def run_vdd(folder):
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            found = re.findall(r"^\.param vdd=([0-9.eE+-]+)\s*$", handle.read(), re.M)
    except OSError as error:
        raise FlowError(f"cannot read the deck of {folder}: {error}") from error
    if not found:
        raise FlowError(f"{folder}/run.sp sets no vdd")
    return float(found[-1])


def channel_delays(folder, period):
    """Port timing of a fast-mode channel run, in seconds after the rising edge of CLK: PH1, PH2 (earliest, latest),
    and the CLKA pulse's rise (earliest) and fall (latest)."""
    vdd = run_vdd(folder)
    waves = rawfile.read(os.path.join(folder, "channel.raw"))
    try:
        time = waves["time"]
        clock = waves["v(clk)"]
        clka = waves["v(xdut.clka)"]
        ph1 = [waves[f"v(ph1_{k})"] for k in range(14)]
        ph2 = [waves[f"v(ph2_{k})"] for k in range(7)]
    except KeyError as error:
        raise FlowError(f"{folder}: the run saved no {error}") from error
    threshold = vdd / 2
    edges = measure.crossing_times(time, clock, threshold, 1)
    clka_rise = delays_after(edges, measure.crossing_times(time, clka, threshold, 1), period)
    clka_fall = delays_after(edges, measure.crossing_times(time, clka, threshold, -1), period)
    return {
        "ph1": delays_after(edges, node_changes(time, ph1, threshold), period),
        "ph2": delays_after(edges, node_changes(time, ph2, threshold), period),
        "clka_rise": clka_rise,
        "clka_fall": clka_fall,
    }


def first_stage_delays(folder, period):
    """PH1 of a fast-mode first-stage run, in seconds after the rising edge of CLKA (earliest, latest)."""
    vdd = run_vdd(folder)
    waves = rawfile.read(os.path.join(folder, "first_stage.raw"))
    try:
        time = waves["time"]
        clka = waves["v(clka)"]
        ph1 = [waves[f"v(ph1_{k})"] for k in range(14)]
    except KeyError as error:
        raise FlowError(f"{folder}: the run saved no {error}") from error
    threshold = vdd / 2
    return delays_after(measure.crossing_times(time, clka, threshold, 1), node_changes(time, ph1, threshold), period)


def port_timing(spec_folder):
    """The SDC's port delays in ns from the fast-mode channel and first-stage runs of a signoff run at each corner."""
    figures = {}
    for corner in ("tt", "slow", "fast"):
        channel = channel_delays(os.path.join(spec_folder, "channel", f"{corner}_fast_1"), logic.period_of(1))
        for name, (first, last) in channel.items():
            figures[f"{name}_first_{corner}_ns"] = first * 1e9
            figures[f"{name}_last_{corner}_ns"] = last * 1e9
        first, last = first_stage_delays(os.path.join(spec_folder, "first_stage", f"{corner}_fast_1"),
                                         logic.period_of(1))
        figures[f"ph1_after_clka_first_{corner}_ns"] = first * 1e9
        figures[f"ph1_after_clka_last_{corner}_ns"] = last * 1e9
    return figures

def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} is not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise FlowError(f"{path} holds {key} = {value!r}, not a number")
    return float(value)


def flow_figures(folder):
    """route_violations, setup_slack_ns and hold_slack_ns from a flow run's own logs and reports. The final report's
    worst slacks cover every corner loaded, and its power sections show that both were."""
    logs = os.path.join(folder, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(folder, "reports", PLATFORM, DESIGN, "base")
    route_path = os.path.join(logs, "5_2_route.json")
    route = read_metrics(route_path)
    final_path = os.path.join(logs, "6_report.json")
    final = read_metrics(final_path)
    report_path = os.path.join(reports, "6_finish.rpt")
    try:
        with open(report_path) as handle:
            report = handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {report_path}: {error}") from error
    section = re.search(r"^finish report_power\n(.*?)(^=====|\Z)", report, re.M | re.S)
    corners = re.findall(r"^Corner: (\w+)$", section.group(1), re.M) if section else []
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"{report_path} covers the corners {corners}, not slow and fast")
    return {
        "route_violations": metric(route, "detailedroute__route__drc_errors", route_path),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets", route_path),
    }


def results_of(folder):
    return os.path.join(folder, "results", PLATFORM, DESIGN, "base")


def read_power(text):
    """Internal, switching, leakage and total power in watts of each group of an OpenSTA report_power."""
    groups = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in POWER_GROUPS:
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise FlowError(f"garbled power line: {line.strip()}")
            try:
                values = [float(field) for field in fields[1:5]]
            except ValueError as error:
                raise FlowError(f"garbled power line: {line.strip()}") from error
            if fields[0] in groups:
                raise FlowError(f"two {fields[0]} lines in the power report")
            groups[fields[0]] = values
    if "Total" not in groups:
        raise FlowError("the power report has no total")
    if not all(np.isfinite(value) and value >= 0 for values in groups.values() for value in values):
        raise FlowError("the power report holds a negative or unknown power")
    return groups


def read_dither(path):
    """The dither changes of a replay, leading zeros left out: they are the reset's, which the RTL logs and the
    netlist may not."""
    changes = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2 or fields[1] not in ("0", "1"):
                    raise FlowError(f"{path} is garbled at {line.strip()!r}")
                if changes or fields[1] == "1":
                    changes.append((round(float(fields[0]), 3), int(fields[1])))
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if not changes:
        raise FlowError(f"{path} never raises the dither")
    return changes


def mode_power(flow_folder, channel_run, fast, simulation):
    """Total power in watts at tt of the routed logic with the activity of a channel run's replay, and its groups."""
    folder = os.path.join(flow_folder, "power", f"fast_{fast}")
    os.makedirs(folder, exist_ok=True)
    try:
        shutil.copy(os.path.join(channel_run, "stimulus.txt"), folder)
    except OSError as error:
        raise FlowError(f"{channel_run} holds no replay stimulus: {error}") from error
    done = subprocess.run(["vvp", "-n", simulation, "+vcd=activity.vcd"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or "replayed" not in done.stdout:
        raise FlowError(f"the netlist's replay failed: {(done.stdout + done.stderr).strip()[-300:]}")
    if read_dither(os.path.join(folder, "dither.txt")) != read_dither(os.path.join(channel_run, "dither.txt")):
        raise FlowError(f"the routed netlist's dither differs from the RTL's in {channel_run}")
    environment = dict(os.environ, FLOW_RESULTS=results_of(flow_folder), ACTIVITY="activity.vcd",
                       PERIOD=f"{logic.period_of(fast) * 1e9:g}",
                       PLATFORM_DIR=os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms",
                                                 PLATFORM))
    done = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "1",
                           os.path.join(ROOT, "flow", "power.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "power.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise FlowError(f"the power analysis failed, see {folder}/power.log")
    return read_power(done.stdout)


def logic_power(flow_folder, channel_folder):
    """power_slow_uw and power_fast_uw at tt from the replays of the channel runs tt_fast_0 and tt_fast_1."""
    flow_folder = os.path.abspath(flow_folder)
    channel_folder = os.path.abspath(channel_folder)
    netlist = os.path.join(results_of(flow_folder), "6_final.v")
    if not os.path.isfile(netlist):
        raise FlowError(f"{netlist} is missing; run the flow first")
    cells = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", PLATFORM, "verilog",
                         "sg13g2_stdcell.v")
    simulation = os.path.join(flow_folder, "power", "replay.vvp")
    os.makedirs(os.path.dirname(simulation), exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-DGATE_LEVEL", "-s", "replay", "-o", simulation, netlist, cells,
                           os.path.join(ROOT, "tb", "replay.sv")], capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise FlowError(f"the netlist's replay does not build: {done.stderr.strip()[-300:]}")
    figures = {}
    for fast, name in ((0, "slow"), (1, "fast")):
        groups = mode_power(flow_folder, os.path.join(channel_folder, f"tt_fast_{fast}"), fast, simulation)
        figures[f"power_{name}_uw"] = groups["Total"][3] * 1e6
        for group in ("Sequential", "Combinational", "Clock"):
            if group in groups:
                figures[f"{group.lower()}_{name}_uw"] = groups[group][3] * 1e6
    return figures


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "figures":
        return measure.print_figures("flow", lambda: flow_figures(arguments[1]), (FlowError,))
    if len(arguments) == 3 and arguments[0] == "power":
        errors = (FlowError, OSError, subprocess.SubprocessError)
        return measure.print_figures("flow", lambda: logic_power(arguments[1], arguments[2]), errors)
    if len(arguments) == 2 and arguments[0] == "ports":
        errors = (FlowError, measure.MeasureError, rawfile.RawFileError)
        return measure.print_figures("flow", lambda: port_timing(arguments[1]), errors)
    print("usage: python3 -m thirlo.flow figures FLOW_FOLDER | power FLOW_FOLDER CHANNEL_FOLDER | ports SPEC_FOLDER",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
