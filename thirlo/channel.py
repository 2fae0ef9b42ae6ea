import os
import sys

import numpy as np

from thirlo import first_stage, logic, measure, rawfile

RING1 = [f"v(xdut.n1{i})" for i in range(measure.STAGES)]
RING2 = [f"v(xdut.n2{i})" for i in range(measure.STAGES)]
WINDOW = 15
SETTLE = 3
GAIN_FLOOR = 2.0
RESIDUE_TOLERANCE = 0.15
RING2_SAMPLES = 4


class ChannelError(Exception):
    pass


def read_schedule(path):
    """Times that the deck echoes on its 'schedule' line: reset, level 1, level 2, tone, stop."""
    names = ("reset", "level1", "level2", "tone", "stop")
    return dict(zip(names, measure.read_echo(path, "schedule", len(names))))


def vector(waves, name):
    if name not in waves:
        raise ChannelError(f"the raw file has no vector {name}")
    return waves[name]


def sample_means(time, values, edges):
    """Mean of values over each interval between consecutive edges."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges) / np.diff(edges)


def start_up(time, ring1, supply, vdd, until, ring2_times, ring2_base):
    """Time from the supply at 90% until both rings run within 5% of their settled speed: ring 1's
    period, from the ordered crossings of all seven nodes before `until`, and ring 2's advance a
    sample with its pulse and dither terms removed, averaged over four samples."""
    time = np.asarray(time, dtype=float)
    supply_up = measure.crossing_times(time, supply, 0.9 * vdd, 1)
    if supply_up.size == 0:
        raise ChannelError("the supply never reaches 90%")
    before = time < until
    crossings1, _ = measure.ring_crossings(time[before], np.asarray(ring1)[:, before], vdd / 2, tail=True)
    ring1_settled = measure.period_settle_time(crossings1, supply_up[0], 0.05, "ring 1 edges", measure.LEVELS)
    # ring 2's pulse and dither change its speed every sample by design, so its own speed is the
    # advance left when their fitted terms are taken off
    ring2_settled = measure.value_settle_time(ring2_times, ring2_base, supply_up[0], 0.05, "ring 2 advance",
                                              RING2_SAMPLES)
    return max(ring1_settled, ring2_settled) - supply_up[0]


def ring_latency(advance, current, g1, offset, full_scale, candidates=(0, 1, 2)):
    """The whole number of samples by which ring 1's own advance, less its offset, best follows g1 times the input;
    only latencies that leave a whole window are tried."""
    usable = [latency for latency in candidates if current.size - latency >= WINDOW]
    if not usable:
        raise ChannelError(f"the tone holds {current.size} samples, too few for a window of {WINDOW}")
    errors = [measure.tone_error_pct(advance - offset, current, g1, full_scale, latency, WINDOW) for latency in usable]
    return usable[int(np.argmin(errors))]


def analyse(folder, vdd, fast):
    clock_rate = 1e6 * (1 + 3 * fast)
    period = 1.0 / clock_rate
    full_scale = 1e-6 * (1 + 3 * fast)
    threshold = vdd / 2

    schedule = read_schedule(os.path.join(folder, "run.log"))
    waves = rawfile.read(os.path.join(folder, "channel.raw"))
    time = vector(waves, "time")
    ring1 = [vector(waves, name) for name in RING1]
    ring2 = [vector(waves, name) for name in RING2]

    # the first stage, sample by sample; no figure comes from a run in which it is wrong
    counts = first_stage.check(time, vector(waves, "v(xdut.clka)"), vector(waves, "v(xdut.pulse)"),
                               [vector(waves, f"v(ph1_{k})") for k in range(measure.LEVELS)], ring1,
                               threshold, schedule["reset"] + 2 * period, schedule["stop"])
    for name, value in counts.items():
        print(f"{name} = {value:.6g}")
    wrong = counts["words_bad"] + counts["pulses_missing"] + counts["pulses_spurious"]
    if wrong:
        raise ChannelError(f"the first stage is wrong in {wrong} of {counts['samples']} samples")

    # the logic runs on the words the transistors sampled, and must launch the dither they were given
    events = logic.sampled_events(time, vector(waves, "v(clk)"), vector(waves, "v(rst_n)"),
                                  [vector(waves, f"v(ph1_{k})") for k in range(measure.LEVELS)],
                                  [vector(waves, f"v(ph2_{k})") for k in range(measure.STAGES)], threshold)
    log_path, changes = logic.replay(folder, events)
    given = vector(waves, "v(dither)")
    for when, bit in changes:
        if when + 2e-9 < time[-1] and (np.interp(when + 2e-9, time, given) >= threshold) != bool(bit):
            raise ChannelError(f"the dither source differs from the logic's at {when * 1e6:.4f} us")
    # the log numbers its samples from the first clock edge; those before reset are of no use
    log = measure.read_logic_log(log_path)
    kept = log["time_ns"] * 1e-9 >= schedule["reset"]
    log = {name: values[kept] for name, values in log.items()}

    # clock edges, one per logged sample
    clka = measure.crossing_times(time, vector(waves, "v(xdut.clka)"), threshold, 1)
    logged = log["time_ns"] * 1e-9
    index = np.searchsorted(clka, logged)
    if np.any(index >= clka.size):
        raise ChannelError("a logged sample has no CLKA edge after it")
    edges = clka[index]
    if np.any(edges - logged > 0.05 * period):
        raise ChannelError("CLKA lags the logic clock by more than 5% of a period")

    # ring 1's own advance and the input, sample by sample
    phase1 = measure.ring_phase(time, ring1, edges, threshold)
    advance1 = np.diff(phase1)
    current = sample_means(time, vector(waves, "i(vsense)"), edges)
    code = log["code"][1:] / 1024.0
    starts = edges[:-1]

    level1 = (starts >= schedule["level1"]) & (edges[1:] <= schedule["level2"])
    level2 = (starts >= schedule["level2"]) & (edges[1:] <= schedule["tone"])
    tone = (starts >= schedule["tone"]) & (edges[1:] <= schedule["stop"])
    for name, mask, least in (("level 1", level1, SETTLE + 5), ("level 2", level2, SETTLE + 5), ("tone", tone, WINDOW)):
        if np.count_nonzero(mask) < least:
            raise ChannelError(f"{name} holds only {np.count_nonzero(mask)} samples")

    # g1 is ring 1's own slope between the two levels; no offset is fitted
    settled1 = np.nonzero(level1)[0][SETTLE:]
    settled2 = np.nonzero(level2)[0][SETTLE:]
    mean_current = (np.mean(current[settled1]), np.mean(current[settled2]))
    g1 = (np.mean(advance1[settled1]) - np.mean(advance1[settled2])) / (mean_current[0] - mean_current[1])
    if not g1 > 0:
        raise ChannelError(f"ring 1 slows down as the input rises (g1 = {g1:.4g} levels/A)")

    nominal = np.zeros_like(current)
    nominal[level1] = np.round(mean_current[0] / full_scale, 2) * full_scale
    nominal[level2] = np.round(mean_current[1] / full_scale, 2) * full_scale
    dc_mask = level1 | level2
    dc_error = measure.dc_error_pct(code[dc_mask], nominal[dc_mask], g1, full_scale, settle=SETTLE)
    # ring 1's diode and PMOS gate line lag the input by up to a sample in fast mode, so the code is compared with
    # the input at the whole-sample latency that best aligns ring 1's own advance with it
    offset = np.mean(advance1[settled1]) - g1 * mean_current[0]
    latency = ring_latency(advance1[tone], current[tone], g1, offset, full_scale)
    tone_error = measure.tone_error_pct(code[tone], current[tone], g1, full_scale, latency, WINDOW)

    # supply power while converting
    drawn = -vector(waves, "i(vsupply)")
    # the deck's stop time may lie a rounding step past its last timepoint
    power = measure.mean_power(time, drawn, vdd, schedule["level1"], min(schedule["stop"], time[-1]))

    # error path: ring 2's advance against the measured pulse and dither
    after_reset = starts >= schedule["reset"] + 2 * period
    pulse = vector(waves, "v(xdut.pulse)")
    widths = measure.pulse_widths(time, pulse, threshold, starts, period)
    phase2 = measure.ring_phase(time, ring2, edges, threshold)
    advance2 = np.diff(phase2)
    middle = starts + 0.5 * period
    dither = (np.interp(middle, time, vector(waves, "v(xdut.dither_r)")) > threshold).astype(float)
    gain, step, residual = measure.residue_check(advance2[after_reset], widths[after_reset] / period,
                                                 dither[after_reset], GAIN_FLOOR, RESIDUE_TOLERANCE)
    base = float(np.mean(advance2[after_reset] - gain * widths[after_reset] / period - step * dither[after_reset]))

    # start-up, before the input moves. Ring 2 is judged at every CLKA edge from its first ordered
    # crossing on, before reset too, which the logic's log does not cover.
    crossings2, _ = measure.ring_crossings(time, ring2, threshold, tail=True)
    early = clka[(clka > crossings2[0]) & (clka < min(schedule["level1"], crossings2[-1]))]
    early_advance = np.diff(measure.ring_phase(time, ring2, early, threshold))
    early_widths = measure.pulse_widths(time, pulse, threshold, early[:-1], period)
    early_dither = (np.interp(early[:-1] + 0.5 * period, time, vector(waves, "v(xdut.dither_r)")) > threshold)
    early_base = early_advance - gain * early_widths / period - step * early_dither
    judged = np.isfinite(early_base)
    start = start_up(time, ring1, vector(waves, "v(vdd)"), vdd, schedule["level1"], early[1:][judged],
                     early_base[judged])

    return {
        "g1_levels_per_ua": g1 * 1e-6,
        "ring2_pulse_gain": gain,
        "ring2_dither_step": step,
        "ring2_residual": residual,
        "ring2_base": base,
        "dc_error_pct": dc_error,
        "tone_error_pct": tone_error,
        "latency": latency,
        "power_uw": power * 1e6,
        "start_us": start * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = (KeyError, ValueError, ChannelError, first_stage.FirstStageError, logic.LogicError, measure.MeasureError,
              rawfile.RawFileError)
    return measure.print_figures("channel", lambda: analyse(folder, float(os.environ["SIGNOFF_VDD"]),
                                                            int(float(os.environ.get("SIGNOFF_FAST", "0")))), errors)


if __name__ == "__main__":
    sys.exit(main())
