import os
import re
import struct
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from thirlo import measure, rawfile, ring2, tuning

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = measure.LEVELS
STAGES = measure.STAGES
MODEL_SOURCES = ["model/ring1.sv", "model/errext.sv", "model/dac.sv", "model/ring2.sv", "model/thirlo_model.sv",
                 "model/model_bench.sv", "rtl/thirlo_logic.sv"]
# decks run one at a time, so that a bench run holds one core as signoff counts it
PARALLEL = 1
# the band over which the input-referred noise density is averaged, as a share of the band edge
NOISE_BAND = (0.1, 1.0)
# levels between the error chain's clock edges, odd so that odd and even levels alternate
CHAIN_LEVELS = 5


class BlockError(Exception):
    pass


@dataclass
class Corner:
    folder: str
    header: str
    netlist: str
    vdd: float
    fast: int
    seed: int

    @property
    def clock_rate(self):
        return 1e6 * (1 + 3 * self.fast)

    @property
    def full_scale(self):
        return 1e-6 * (1 + 3 * self.fast)


def corner_from_environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        fast = int(round(float(os.environ.get("SIGNOFF_FAST", "0"))))
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        raise BlockError(f"the bench's environment is incomplete: {error}") from error
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlockError(f"{path} is missing")
    return Corner(folder, header, netlist, vdd, fast, seed)


def compose(deck, corner, parameters=None):
    """A deck's text with the corner's header and netlist, its own copies of the given parameters dropped."""
    parameters = dict(parameters or {})
    try:
        with open(os.path.join(ROOT, deck)) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise BlockError(f"cannot read {deck}: {error}") from error
    own = {"fast"} | set(parameters)
    pattern = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
    body = []
    for line in lines[1:]:
        match = pattern.match(line)
        if match and match.group(1).lower() in own:
            continue
        body.append(line.replace("$ROOT", ROOT))
    text = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    text += [f".param {name}={value!r}" for name, value in parameters.items()]
    return "\n".join(text + body) + "\n"


def spiceinit():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    return "".join(f"osdi '{os.path.join(kit, name)}'\n"
                   for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


def run_deck(name, deck, corner, parameters=None, outputs=()):
    """Run one deck in its own folder under the bench's; returns the folder."""
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(compose(deck, corner, parameters))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=1800)
    with open(log) as handle:
        text = handle.read()
    failed = [line for line in text.split("\n")
              if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "too small" in line]
    if done.returncode != 0 or failed:
        raise BlockError(f"{name}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0].strip()}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BlockError(f"{name}: ngspice wrote no {output}")
    return folder


def run_decks(jobs):
    """Run (name, deck, corner, parameters, outputs) jobs, PARALLEL at a time; returns their folders."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]


def cost(folder):
    """CPU seconds and transient timepoints of a run, from the rusage lines of its log."""
    figures = {}
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            match = re.match(r"\s*(Total analysis time|Total CPU time|Transient timepoints)\s*(\(seconds\))?\s*=\s*"
                             r"([-+.\deE]+)", line)
            if match:
                figures[match.group(1)] = float(match.group(3))
    seconds = figures.get("Total CPU time", figures.get("Total analysis time"))
    if seconds is None:
        raise BlockError(f"{folder}: the log has no rusage time")
    return seconds, int(figures.get("Transient timepoints", 0))


# ring 1's tuning curve and interval widths

def tuning_inputs(corner):
    folder = run_deck("tuning", "benches/tuning.sp", corner, outputs=("tuning_nodes.txt", "tuning_setup.txt"))
    return folder


def read_tuning(folder, corner):
    try:
        figures = tuning.measure(folder)
    except (tuning.TuningError, measure.MeasureError) as error:
        raise BlockError(f"tuning: {error}") from error
    inputs = np.linspace(-1, 1, tuning.SEGMENTS) * corner.full_scale
    advances = np.array([figures[f"advance_{k}"] for k in range(tuning.SEGMENTS)])
    widths = np.array([figures[f"width_{c}"] for c in range(LEVELS)])
    return inputs, advances, widths


def chain_period(inputs, advances, clock_rate):
    """Clock period of the error chain run, CHAIN_LEVELS of ring 1 at zero input."""
    if np.any(np.diff(advances) <= 0):
        raise BlockError("ring 1's advance does not rise with its input")
    return float(CHAIN_LEVELS / (np.interp(0.0, inputs, advances) * clock_rate))


# ring 2 and the dac

def ring2_samples(folder):
    """Ring 2's advance, the pulse width in clock periods and the dither bit of every pulsed sample, the 14
    interval widths and the quiet advance, as thirlo/ring2.py reads them."""
    try:
        setup = ring2.read_setup(os.path.join(folder, "ring2_setup.txt"))
        waves = ring2.read_waves(os.path.join(folder, "ring2.raw"))
        period = setup.period
        threshold = setup.supply / 2
        time = waves["time"]
        edges = setup.pulse_start + period * np.arange(setup.pulsed_samples + 1)
        after = time >= setup.quiet_start
        time = time[after]
        nodes = np.array([waves[name][after] for name in ring2.NODES])
        pulse = waves["v(pulse)"][after]
        dither_wave = waves["v(dither_r)"][after]
        times, phase = measure.ring_crossings(time, nodes, threshold)
        in_quiet = times <= setup.pulse_start
        widths, span = ring2.interval_widths(times[in_quiet], phase[in_quiet])
        base = (span.size - 1) / ((span[-1] - span[0]) * setup.clock_rate)
        ring = ring2.RingPhase(time, nodes, setup.supply, times, phase, widths)
        ring.calibrate(span[0], span[-1])
        advance = np.diff(ring.at(edges))
        width = measure.pulse_widths(time, pulse, threshold, edges[:-1], period) / period
        dither = (np.interp(edges[:-1] + 0.5 * period, time, dither_wave) >= threshold).astype(float)
    except (ring2.Ring2Error, measure.MeasureError, rawfile.RawFileError) as error:
        raise BlockError(f"ring2: {error}") from error
    if np.any(np.isnan(width)):
        raise BlockError("ring2: a pulsed sample has no pulse")
    return advance, width, dither, widths, base


def ring2_response(advance, width, dither):
    """advance = base + gain width + step dither + spills of the previous sample's width and dither."""
    advance = np.asarray(advance, dtype=float)
    width = np.asarray(width, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if advance.size < 8 or width.shape != advance.shape or dither.shape != advance.shape:
        raise BlockError("ring 2's response needs at least eight samples of advance, width and dither")
    if not (np.all(np.isfinite(advance)) and np.all(np.isfinite(width))):
        raise BlockError("ring 2's advance or pulse width is not a number")
    previous_width = np.concatenate(([0.0], width[:-1]))
    previous_dither = np.concatenate(([0.0], dither[:-1]))
    design = np.column_stack((np.ones_like(width), width, dither, previous_width, previous_dither))
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BlockError("pulse widths and dither do not vary enough to fit ring 2's response")
    coefficients = np.linalg.lstsq(design, advance, rcond=None)[0]
    residual = float(np.sqrt(np.mean((advance - design @ coefficients) ** 2)))
    names = ("advance", "pulse_gain", "dither_step", "pulse_spill", "dither_spill")
    response = dict(zip(names, (float(value) for value in coefficients)))
    if not (response["pulse_gain"] > 0 and response["dither_step"] > 0):
        raise BlockError("ring 2 slows down under the pulse or the dither")
    response["residual"] = residual
    return response


# the error chain's timing

def ordered_crossings(time, nodes, threshold, minimum=LEVELS):
    """Ring crossing times and continuous level numbers after the last one out of order. A ring started from a
    set state is in order from its first crossing, so fewer than the two periods of measure.ring_crossings do."""
    events = []
    for i in range(STAGES):
        rising = i if i % 2 == 0 else i + STAGES
        falling = i + STAGES if i % 2 == 0 else i
        rises, falls = measure.node_crossings(time, nodes[i], threshold)
        events += [(t, rising) for t in rises] + [(t, falling) for t in falls]
    events.sort()
    times = np.array([event[0] for event in events])
    kinds = np.array([event[1] for event in events], dtype=int)
    steps = np.mod(np.diff(kinds), LEVELS)
    bad = np.nonzero(steps != 1)[0]
    if bad.size:
        first = bad[-1] + 1
        times, kinds, steps = times[first:], kinds[first:], steps[first:]
    if times.size < minimum:
        raise BlockError(f"the ring shows {times.size} ordered crossings, needs {minimum}")
    phase = kinds[0] + np.concatenate(([0], np.cumsum(steps)))
    return times, phase.astype(float)


def chain_timing(time, clka, pulse, latches, ring, threshold, start, stop):
    """Width error of each pulse in levels against ring 1's own phase, for even and odd levels.

    The level is that of the latch that CLKA set, the later one of two adjacent ones. The pulse should last from
    the phase at CLKA to the rising crossing two levels on from an even level and three from an odd one, and end
    before the next edge or stop. Returns the mean error of each parity, the number of each, and ring 1's levels
    a second over the record.
    """
    axis = np.asarray(time, dtype=float)
    edges = measure.crossing_times(axis, clka, threshold, 1)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise BlockError(f"error chain: {edges.size} CLKA edges between {start:.4g} s and {stop:.4g} s")
    crossings, phase = ordered_crossings(axis, ring, threshold)
    if crossings[0] > edges[0] or crossings[-1] < edges[-1]:
        raise BlockError("error chain: ring 1's crossings do not span the clock edges")
    rises = measure.crossing_times(axis, pulse, threshold, 1)
    falls = measure.crossing_times(axis, pulse, threshold, -1)
    errors = {0: [], 1: []}
    settle = 0.02 * float(np.min(np.diff(np.append(edges, stop))))
    for edge, following in zip(edges, np.append(edges[1:], stop)):
        at_edge = float(np.interp(edge, crossings, phase))
        set_bits = [k for k in range(LEVELS) if np.interp(edge + settle, axis, latches[k]) >= threshold]
        later = [k for k in set_bits if (k + 1) % LEVELS not in set_bits]
        if len(later) != 1:
            raise BlockError(f"error chain: latches {set_bits} set at {edge:.4g} s")
        level = later[0]
        started = rises[(rises >= edge - settle) & (rises < following)]
        if started.size == 0:
            raise BlockError(f"error chain: no pulse after the edge at {edge:.4g} s")
        ended = falls[(falls > started[0]) & (falls < following)]
        if ended.size == 0:
            raise BlockError(f"error chain: the pulse after {edge:.4g} s does not end before {following:.4g} s")
        if ended[0] > crossings[-1]:
            raise BlockError(f"error chain: the pulse after {edge:.4g} s ends after ring 1's last crossing")
        boundary = level + LEVELS * np.round((at_edge - 0.5 - level) / LEVELS)
        width = np.interp(ended[0], crossings, phase) - np.interp(started[0], crossings, phase)
        errors[level % 2].append(width - (boundary + 2 + level % 2 - at_edge))
    if not errors[0] or not errors[1]:
        raise BlockError(f"error chain: {len(errors[0])} even and {len(errors[1])} odd levels; both are needed")
    inside = (crossings >= edges[0]) & (crossings <= stop)
    rate = float(np.polyfit(crossings[inside], phase[inside], 1)[0])
    return float(np.mean(errors[0])), float(np.mean(errors[1])), len(errors[0]), len(errors[1]), rate


def read_chain(folder, corner):
    try:
        start, stop = measure.read_echo(os.path.join(folder, "run.log"), "window", 2)
        waves = rawfile.read(os.path.join(folder, "error_chain.raw"))
        names = ["time", "v(clka)", "v(pulse)"] + [f"v(s{k})" for k in range(LEVELS)] \
            + [f"v(n1{i})" for i in range(STAGES)]
        missing = [name for name in names if name not in waves]
        if missing:
            raise BlockError(f"error chain: the raw file lacks {', '.join(missing)}")
        return chain_timing(waves["time"], waves["v(clka)"], waves["v(pulse)"],
                            [waves[f"v(s{k})"] for k in range(LEVELS)],
                            [waves[f"v(n1{i})"] for i in range(STAGES)], corner.vdd / 2, start, stop)
    except (measure.MeasureError, rawfile.RawFileError) as error:
        raise BlockError(f"error chain: {error}") from error


# phase noise from .noise

def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 10 or not np.all(np.isfinite(data[:, :2])):
        raise BlockError(f"{path} holds no noise spectrum")
    return data[:, 0], data[:, 1]


def band_density(frequency, density, band_edge):
    """Mean power density over NOISE_BAND of the band, from the log-spaced spectrum."""
    inside = (frequency >= NOISE_BAND[0] * band_edge) & (frequency <= NOISE_BAND[1] * band_edge)
    if np.count_nonzero(inside) < 2:
        raise BlockError("the noise spectrum does not cover the band")
    return float(np.trapezoid(density[inside] ** 2, frequency[inside])
                 / (frequency[inside][-1] - frequency[inside][0]))


def phase_step(gain, density, clock_rate):
    """Levels rms a period of a ring whose advance a period moves by gain levels an ampere, under white
    current noise of the given one-sided power density."""
    if not (np.isfinite(gain) and np.isfinite(density) and density >= 0):
        raise BlockError("a noise density or tuning gain is not a number")
    return float(abs(gain) * np.sqrt(density * clock_rate / 2))


def read_noise(folder):
    frequency1, ring1_density = read_spectrum(os.path.join(folder, "ring1_noise.txt"))
    frequency2, ring2_density = read_spectrum(os.path.join(folder, "ring2_noise.txt"))
    try:
        with open(os.path.join(folder, "ring_noise_dc.txt")) as handle:
            lines = [line.split("=") for line in handle if line.strip().lower().startswith("i(vil)")]
        current = abs(float(lines[0][1]))
    except (OSError, ValueError, IndexError) as error:
        raise BlockError(f"ring noise: no dc current for ring 2: {error}") from error
    if not current > 0:
        raise BlockError("ring noise: ring 2's diode carries no current")
    return (frequency1, ring1_density), (frequency2, ring2_density), current


# the model itself

def real_table(values):
    """Packed 64-bit words of reals, element 0 lowest, as the model's parameters take them."""
    words = [struct.unpack("<Q", struct.pack("<d", float(value)))[0] for value in values]
    return "{" + ", ".join(f"64'h{word:016x}" for word in reversed(words)) + "}"


def write_parameters(path, values):
    """parameters.svh for model/model_bench.sv: ints, reals and real tables, by name."""
    lines = []
    for name, value in values.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            lines.append(f"localparam logic [{64 * len(value) - 1}:0] {name} = {real_table(value)};")
        elif isinstance(value, (int, np.integer)):
            lines.append(f"localparam int {name} = {int(value)};")
        else:
            if not np.isfinite(value):
                raise BlockError(f"model parameter {name} is not a number")
            lines.append(f"localparam real {name} = {float(value)!r};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, values, first_stage=False):
    """Compile and run the model bench with the logic in folder; returns its stdout. With first_stage set it
    also logs the level and pulse width of every clock edge."""
    os.makedirs(folder, exist_ok=True)
    write_parameters(os.path.join(folder, "parameters.svh"), values)
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-I", folder,
                               "-s", "model_bench", "-o", os.path.join(folder, "model.vvp")] + sources,
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise BlockError(f"the model does not compile: {compiled.stderr.strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", "model.vvp"] + (["+first_stage"] if first_stage else []), cwd=folder, capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or "model run done" not in done.stdout:
        raise BlockError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout
