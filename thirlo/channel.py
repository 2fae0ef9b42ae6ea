import os
import sys

import numpy as np

from thirlo import first_stage, logic, measure, rawfile

RING1 = [f"v(xdut.n1{i})" for i in range(measure.STAGES)]
RING2 = [f"v(xdut.n2{i})" for i in range(measure.STAGES)]
SETTLE = 3
ZERO_SAMPLES = 8
DC_SAMPLES = 2
TONE_SAMPLES = 4
LATENCIES = (0, 1)
POWER_SAMPLES = 12
LEAKAGE_START = 8
GAIN_FLOOR = 2.0
RESIDUE_TOLERANCE = 0.15
RING2_SAMPLES = 4


class ChannelError(Exception):
    pass


def read_schedule(path):
    """Times that the deck echoes on its 'schedule' line: reset, level, tone, stop."""
    names = ("reset", "level", "tone", "stop")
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


def records(folder, vdd, fast):
    """The run's per-sample records after reset: CLKA edges, ring 1's and ring 2's own phase at them, the mean
    pin current and the code a sample, with the schedule and the raw waves."""
    period = 1e-6 / (1 + 3 * fast)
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
    last_rise = max(when for (when, level, *_), (_, earlier, *_) in zip(events[1:], events) if level > earlier)
    log_path, changes = logic.replay(folder, logic.held_events(events, period))
    given = vector(waves, "v(dither)")
    for when, bit in changes:
        if when + 2e-9 < time[-1] and (np.interp(when + 2e-9, time, given) >= threshold) != bool(bit):
            raise ChannelError(f"the dither source differs from the logic's at {when * 1e6:.4f} us")
    # the log numbers its samples from the first clock edge; those before reset are of no use, and those from
    # the last real rising edge on hold codes made from the held words
    log = measure.read_logic_log(log_path)
    kept = (log["time_ns"] * 1e-9 >= schedule["reset"]) & (log["time_ns"] * 1e-9 < last_rise - 0.25 * period)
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

    phase1 = measure.ring_phase(time, ring1, edges, threshold)
    phase2 = measure.ring_phase(time, ring2, edges, threshold)
    return {
        "schedule": schedule, "waves": waves, "time": time, "ring1": ring1, "ring2": ring2, "clka": clka,
        "edges": edges, "starts": edges[:-1], "phase1": phase1, "phase2": phase2,
        "advance1": np.diff(phase1), "advance2": np.diff(phase2),
        "current": sample_means(time, vector(waves, "i(vsense)"), edges),
        "code": log["code"][1:] / 1024.0, "log": log,
    }


def quantization_terms(run):
    """Per sample, aligned with the code: ring 1's decoded advance d1, the step of the logic's e1 estimate, the step
    of ring 1's own phase less its decoded level, the same for ring 2, ring 1's smoothed advance and the dither bit
    acting, all from the logic's log and the rings' own phases."""
    log, count = run["log"], run["code"].size
    if log["advance1"].size != count + 1:
        raise ChannelError("the logic's log and the code differ in length")
    estimate = log["error_estimate"].astype(float)
    decoded1 = log["advance1"][1:].astype(float)
    history = np.convolve(log["advance1"].astype(float), np.ones(4))[:count + 1]
    return {
        "decoded1": decoded1,
        "estimate_step": np.diff(estimate),
        "remainder_step": run["advance1"] - decoded1,
        "remainder_step2": run["advance2"] - log["advance2"][1:].astype(float),
        "smoothed1": np.clip(history[1:], 8, 48) / 4,
        "dither": log["dither"][1:].astype(float),
    }


def filter_gain(code, decoded1, estimate_step, coded):
    """The code as the logic's d1 plus a gain times its e1 step, less a constant offset: returns (gain, offset).
    The noise-cancellation filter gives a gain of one; the code must fit the form exactly."""
    if np.count_nonzero(coded) < 4:
        raise ChannelError("fewer than four samples have a code")
    design = np.column_stack((estimate_step[coded], -np.ones(np.count_nonzero(coded))))
    if np.linalg.matrix_rank(design) < 2:
        raise ChannelError("the e1 estimate does not vary where there is a code")
    target = (code - decoded1)[coded]
    (gain, offset), _, _, _ = np.linalg.lstsq(design, target, rcond=None)
    # the log prints e1 to six decimals
    if np.max(np.abs(target - design @ (gain, offset))) > 1e-5:
        raise ChannelError("the code is not the logic's d1 and e1 step less one constant offset")
    return float(gain), float(offset)


def leakage_terms(terms, samples):
    """Nuisance terms for the leakage fit, so that its residual is ring 2's fit error alone: the steps of ring 2's
    own quantization error one sample on and of the dither bit acting, each as the logic's e1 estimate scales it
    by ring 1's smoothed advance, and of that scale."""
    scale = terms["smoothed1"]
    nuisance = []
    for values, ahead in ((scale * terms["remainder_step2"], 1), (scale * terms["dither"], 0), (scale, 1)):
        shifted = np.concatenate((values[ahead:], np.full(ahead, np.nan)))
        nuisance.append(np.concatenate(([np.nan], np.diff(shifted)))[samples])
    return nuisance


def analyse(folder, vdd, fast):
    period = 1e-6 / (1 + 3 * fast)
    full_scale = 1e-6 * (1 + 3 * fast)
    threshold = vdd / 2
    run = records(folder, vdd, fast)
    schedule, waves, time = run["schedule"], run["waves"], run["time"]
    starts, edges, advance1, current, code = run["starts"], run["edges"], run["advance1"], run["current"], run["code"]

    zero = (starts >= schedule["level"] - (ZERO_SAMPLES + 1) * period) & (edges[1:] <= schedule["level"])
    # the level's fifth sample ends 0.3 of a period into the tone, whose first 0.3 of a period moves the input by
    # 0.03 of full scale; the measured mean current of each sample is what g1 and the dc error take
    level = (starts >= schedule["level"]) & (starts < schedule["tone"])
    tone = (starts >= schedule["tone"]) & (edges[1:] <= schedule["stop"])
    for name, mask, least in (("the zero input", zero, ZERO_SAMPLES), ("the level", level, SETTLE + DC_SAMPLES),
                              ("the tone", tone, TONE_SAMPLES + max(LATENCIES))):
        if np.count_nonzero(mask) < least:
            raise ChannelError(f"{name} holds only {np.count_nonzero(mask)} samples, needs {least}")

    # the code's sum over any samples is ring 1's own advance less the offset, but for the first stage's error
    # and the logic's e1 estimate at the two ends. Those are known from ring 1's own phase and the logic's log,
    # so the code with both taken off holds no shaped noise and needs no long window
    terms = quantization_terms(run)
    filter_step, offset_code = filter_gain(code, terms["decoded1"], terms["estimate_step"],
                                           starts >= schedule["level"])
    output = code - filter_step * terms["estimate_step"] + terms["remainder_step"]

    # g1 and ring 1's offset from its own advance at zero input and at the level; the zero input is the
    # logic's offset window, so one level is enough
    settled = np.nonzero(level)[0][SETTLE:SETTLE + DC_SAMPLES]
    zero_advance, zero_current = np.mean(advance1[zero]), np.mean(current[zero])
    level_current = np.mean(current[settled])
    g1 = (np.mean(advance1[settled]) - zero_advance) / (level_current - zero_current)
    if not g1 > 0:
        raise ChannelError(f"ring 1 slows down as the input rises (g1 = {g1:.4g} levels/A)")
    offset = zero_advance - g1 * zero_current

    dc_error = abs(np.mean(output[settled]) - g1 * level_current) / (g1 * full_scale) * 100.0

    # every tone sample, at the whole-sample latency by which ring 1's own advance best follows the input;
    # ring 1's diode and PMOS gate line lag the input by up to a sample in fast mode
    span = np.nonzero(tone)[0]
    span = span[span + max(LATENCIES) < code.size]
    if span.size < TONE_SAMPLES:
        raise ChannelError(f"the tone has codes for {span.size} samples at every latency, needs {TONE_SAMPLES}")
    errors = [np.sqrt(np.mean((advance1[span + latency] - offset - g1 * current[span]) ** 2)) for latency in LATENCIES]
    latency = LATENCIES[int(np.argmin(errors))]
    tone_error = float(np.sqrt(np.mean((output[span + latency] - g1 * current[span]) ** 2))
                       / (g1 * full_scale) * 100.0)

    # supply power at zero input, after start-up: the level and the tone draw less, ring 1 running slower
    drawn = -vector(waves, "i(vsupply)")
    power = measure.mean_power(time, drawn, vdd, schedule["level"] - POWER_SAMPLES * period, schedule["level"])

    # error path: ring 2's advance against the measured pulse and dither
    after_reset = starts >= schedule["reset"] + 2 * period
    pulse = vector(waves, "v(xdut.pulse)")
    widths = measure.pulse_widths(time, pulse, threshold, starts, period)
    advance2 = run["advance2"]
    middle = starts + 0.5 * period
    dither = (np.interp(middle, time, vector(waves, "v(xdut.dither_r)")) > threshold).astype(float)
    gain, step, residual = measure.residue_check(advance2[after_reset], widths[after_reset] / period,
                                                 dither[after_reset], GAIN_FLOOR, RESIDUE_TOLERANCE)
    base = float(np.mean(advance2[after_reset] - gain * widths[after_reset] / period - step * dither[after_reset]))

    # first-stage leakage through the noise-cancellation filter, sample by sample and unfiltered, from the
    # logic's e1 estimate onwards; where the code is still held at zero its output before the offset stands in
    fitted = np.nonzero(starts >= schedule["reset"] + LEAKAGE_START * period)[0][1:-1]
    before_offset = terms["decoded1"] + filter_step * terms["estimate_step"]
    leakage, leakage_spread = measure.leakage_fit(before_offset[fitted] - advance1[fitted],
                                                  terms["remainder_step"][fitted], leakage_terms(terms, fitted))

    # start-up, before the input moves. Ring 2 is judged at every CLKA edge from its first ordered
    # crossing on, before reset too, which the logic's log does not cover.
    clka = run["clka"]
    crossings2, _ = measure.ring_crossings(time, run["ring2"], threshold, tail=True)
    early = clka[(clka > crossings2[0]) & (clka < min(schedule["level"], crossings2[-1]))]
    early_advance = np.diff(measure.ring_phase(time, run["ring2"], early, threshold))
    early_widths = measure.pulse_widths(time, pulse, threshold, early[:-1], period)
    early_dither = (np.interp(early[:-1] + 0.5 * period, time, vector(waves, "v(xdut.dither_r)")) > threshold)
    early_base = early_advance - gain * early_widths / period - step * early_dither
    judged = np.isfinite(early_base)
    start = start_up(time, run["ring1"], vector(waves, "v(vdd)"), vdd, schedule["level"], early[1:][judged],
                     early_base[judged])

    return {
        "g1_levels_per_ua": g1 * 1e-6,
        "ring2_pulse_gain": gain,
        "ring2_dither_step": step,
        "ring2_residual": residual,
        "ring2_base": base,
        "offset_levels": offset_code,
        "filter_step": filter_step,
        "dc_error_pct": dc_error,
        "tone_error_pct": tone_error,
        "latency": latency,
        "leakage": leakage,
        "leakage_spread": leakage_spread,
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
