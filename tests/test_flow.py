import json
import os

import numpy as np
import pytest

from thirlo import flow

PERIOD = 250e-9
POWER_REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.00e-06   1.00e-06   1.00e-08   5.01e-06  50.1%
Combinational          1.00e-06   2.00e-06   1.00e-08   3.01e-06  30.1%
Clock                  1.00e-06   1.00e-06   0.00e+00   2.00e-06  20.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  6.00e-06   4.00e-06   2.00e-08   1.00e-05 100.0%
                          60.0%      40.0%       0.2%
"""


def edges(count=8):
    return np.arange(count) * PERIOD


def test_delays_after_each_rising_edge():
    changes = edges()[1:] + np.array([4.5, 6.0, 5.0, 4.6, 5.5, 4.9, 5.2]) * 1e-9
    early, late = flow.delays_after(edges(), changes, PERIOD)
    assert early == pytest.approx(4.5e-9)
    assert late == pytest.approx(6.0e-9)


def test_delays_pick_the_extremes_in_either_order():
    forward = edges()[1:3] + np.array([2e-9, 7e-9])
    backward = edges()[1:3] + np.array([7e-9, 2e-9])
    assert flow.delays_after(edges(), forward, PERIOD) == pytest.approx((2e-9, 7e-9))
    assert flow.delays_after(edges(), backward, PERIOD) == pytest.approx((2e-9, 7e-9))


def test_changes_before_the_first_edge_are_left_out():
    changes = np.array([-30e-9, PERIOD + 3e-9])
    assert flow.delays_after(edges(), changes, PERIOD) == pytest.approx((3e-9, 3e-9))


def test_change_after_the_falling_edge_fails():
    with pytest.raises(flow.FlowError):
        flow.delays_after(edges(), [PERIOD + 0.6 * PERIOD], PERIOD)


def test_no_change_or_no_clock_fails():
    with pytest.raises(flow.FlowError):
        flow.delays_after(edges(), [], PERIOD)
    with pytest.raises(flow.FlowError):
        flow.delays_after(edges(1), [1e-9], PERIOD)


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def square(time, start, delay, width):
    phase = np.mod(time - start - delay, PERIOD)
    return np.where((time >= start + delay) & (phase < width), 1.2, 0.0)


def channel_run(folder, ph1_delay=5e-9, ph2_delay=1e-9, missing=None):
    time = np.arange(0, 6 * PERIOD, 0.05e-9)
    vectors = {"time": time, "v(clk)": square(time, 0.0, 0.0, PERIOD / 2),
               "v(xdut.clka)": square(time, 0.0, 0.4e-9, 1.5e-9)}
    for k in range(14):
        # each bit toggles every other period
        vectors[f"v(ph1_{k})"] = np.where(np.mod(np.floor((time - ph1_delay) / PERIOD), 2) == 1, 1.2, 0.0)
    for k in range(7):
        vectors[f"v(ph2_{k})"] = np.where(np.mod(np.floor((time - ph2_delay) / PERIOD), 2) == 1, 1.2, 0.0)
    if missing:
        del vectors[missing]
    write_raw(os.path.join(folder, "channel.raw"), vectors)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("* run at tt\n.param vdd=1.2\n")


def test_channel_delays_known_answer(tmp_path):
    channel_run(tmp_path, ph1_delay=5e-9, ph2_delay=1e-9)
    delays = flow.channel_delays(str(tmp_path), PERIOD)
    assert delays["ph1"] == pytest.approx((5e-9, 5e-9), abs=0.06e-9)
    assert delays["ph2"] == pytest.approx((1e-9, 1e-9), abs=0.06e-9)
    assert delays["clka_rise"][0] == pytest.approx(0.4e-9, abs=0.06e-9)
    assert delays["clka_fall"][1] == pytest.approx(1.9e-9, abs=0.06e-9)


def test_channel_run_without_a_port_fails(tmp_path):
    channel_run(tmp_path, missing="v(ph2_3)")
    with pytest.raises(flow.FlowError):
        flow.channel_delays(str(tmp_path), PERIOD)


def flow_run(folder, setup=100.5, hold=0.2, violations=0, drop=None, corners=("slow", "fast")):
    logs = os.path.join(folder, "logs", flow.PLATFORM, flow.DESIGN, "base")
    reports = os.path.join(folder, "reports", flow.PLATFORM, flow.DESIGN, "base")
    os.makedirs(logs)
    os.makedirs(reports)
    with open(os.path.join(logs, "5_2_route.json"), "w") as handle:
        json.dump({"detailedroute__route__drc_errors": violations, "detailedroute__antenna__violating__nets": 0},
                  handle)
    final = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}
    if drop:
        del final[drop]
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        json.dump(final, handle)
    with open(os.path.join(reports, "6_finish.rpt"), "w") as handle:
        # paths of other corners come before the power section
        handle.write("finish report_checks -path_delay min\n---\nCorner: fast\nCorner: typical\n")
        handle.write("\n=====\nfinish report_power\n---\n")
        for corner in corners:
            handle.write(f"Corner: {corner}\n" + POWER_REPORT)
        handle.write("\n=====\nfinish report_design_area\n")


def test_flow_figures_known_answer(tmp_path):
    flow_run(str(tmp_path), setup=100.5, hold=-0.2, violations=3)
    figures = flow.flow_figures(str(tmp_path))
    assert figures == {"route_violations": 3, "setup_slack_ns": 100.5, "hold_slack_ns": -0.2, "antenna_nets": 0}


def test_flow_figures_fail_on_a_missing_slack(tmp_path):
    flow_run(str(tmp_path), drop="finish__timing__hold__ws")
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(tmp_path))


def test_flow_figures_fail_unless_both_corners_were_loaded(tmp_path):
    for name, corners in (("one", ("slow",)), ("typical", ("slow", "tt")), ("none", ())):
        flow_run(str(tmp_path / name), corners=corners)
        with pytest.raises(flow.FlowError):
            flow.flow_figures(str(tmp_path / name))


def test_flow_figures_fail_on_a_garbled_or_missing_report(tmp_path):
    flow_run(str(tmp_path), violations="many")
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(tmp_path))
    with open(os.path.join(tmp_path, "logs", flow.PLATFORM, flow.DESIGN, "base", "6_report.json"), "w") as handle:
        handle.write("{ not json")
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(tmp_path / "nothing"))


def test_flow_figures_fail_without_the_final_report(tmp_path):
    flow_run(str(tmp_path))
    os.remove(os.path.join(tmp_path, "reports", flow.PLATFORM, flow.DESIGN, "base", "6_finish.rpt"))
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(tmp_path))


def test_read_power_known_answer():
    groups = flow.read_power(POWER_REPORT)
    assert groups["Total"][3] == pytest.approx(1.0e-5)
    assert groups["Sequential"] == pytest.approx([4e-6, 1e-6, 1e-8, 5.01e-6])
    assert groups["Clock"][3] == pytest.approx(2e-6)


def test_read_power_fails_without_a_total_or_on_a_garbled_line():
    with pytest.raises(flow.FlowError):
        flow.read_power(POWER_REPORT.replace("Total ", "Totals "))
    with pytest.raises(flow.FlowError):
        flow.read_power(POWER_REPORT.replace("3.01e-06", "n/a"))
    with pytest.raises(flow.FlowError):
        flow.read_power(POWER_REPORT.replace("  30.1%", ""))
    with pytest.raises(flow.FlowError):
        flow.read_power("")


def test_read_dither_skips_the_reset_zeros(tmp_path):
    path = tmp_path / "dither.txt"
    path.write_text("2250.602 0\n3500.602 1\n3750.602 0\n")
    assert flow.read_dither(str(path)) == [(3500.602, 1), (3750.602, 0)]
    path.write_text("2250.602 0\n3500.602 x\n")
    with pytest.raises(flow.FlowError):
        flow.read_dither(str(path))
    path.write_text("2250.602 0\n")
    with pytest.raises(flow.FlowError):
        flow.read_dither(str(path))


def test_power_without_a_routed_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.logic_power(str(tmp_path), str(tmp_path))
