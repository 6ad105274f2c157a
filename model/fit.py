# Fits of the model's laws to the block benches at one corner

"""The block decks that the model is fitted to, and the fits

Each block deck is composed as the comparator's operating-point bench composes its own: the title line, the
header and the netlist that signoff hands over, then the deck, with the deck's relative includes taken from
the project's root. Every run gets a folder of its own and one ngspice thread.

- Pair: benches/model_pair.sp ramps INP around INN on two copies of the comparator, RANGE low (slow tail,
  weak inversion) and RANGE high (fast tail, strong inversion), with NB biased as in the operating-point bench.
  The drain currents of the pair's fingers, found by their connections, give I1 - I2, and the model's tanh law
  (slow) and square-root law (fast) are fitted to it with the pair's own offset as a third parameter.
- Trip points and delays: benches/comparator_delay.sp and its measurement give the trip point in each state
  of the switch on a slow ramp, and the closing and opening delays of OUT and of the gate on the bench's
  waves. benches/model_trip.sp repeats the ramps twice as steep. In the model's law the switching on a ramp
  lags its offset by the slope times (the first stage's decision time + the fixed delay), so the two ramps give
  each direction's offset and fixed delay at a trip charge, and the charge is the one at which they also give
  the bench's switching. The range's charge is the mean of both directions', and the driver's share of each
  delay (gate less OUT) is added to the fixed delays to give t_on_s and t_off_s, so that the model's switch
  is the gate.
- Switches: benches/bridge_ron.sp gives R_high (F and S together), R_S and R_low, and R_F is R_high's remainder
  beside R_S. benches/model_switches.sp gives the open high side's drop against its current (its body diode
  and its channel with the gate at VOUT), fitted with V_f + R_d I over each range's currents, and the low side's
  drain voltage against its gate at 10 mA, which gives the model's V_t. R_low at 1.5 V then follows from the
  current-path bench's point through the model's triode law.
- Control: twice the comparator's supply current from comparator_delay, plus the reference and both drivers
  from benches/model_control.sp (the drivers switch the extracted bridge's gates at the range's frequency, so
  their current holds the gate charge, the crowbar and the static current).
- Noise: benches/model_noise.sp holds each comparator at its static trip point by a DC loop that is open for
  the analysis, and the input-referred spectrum is integrated from a decade below the range's frequency to a
  hundred times it.
"""

import contextlib
import io
import math
import os
import re
import resource
import sys
import time

import numpy as np
from scipy.optimize import brentq, curve_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for _folder in (ROOT, os.path.join(ROOT, "benches")):
    if _folder not in sys.path:
        sys.path.insert(0, _folder)

import comparator_dc  # noqa: E402
import measure  # noqa: E402
from model import comparator as law  # noqa: E402
from model.params import LOW_SIDE_VGS_REF_V  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")

# input frequency of each range
FREQ_HZ = {"fast": 6.78e6, "slow": 125e3}

# fit window of each tail, in V of INP - INN: about seven n UT at the slow tail, the whole sweep at the fast one
PAIR_WINDOW_V = {"slow": 0.25, "fast": 0.5}

# grid on which the ramp is resampled for the fit, in V
PAIR_STEP_V = 2e-3

# a law whose rms residual exceeds this share of Ib does not describe the pair (3.2% fast and 1.3% slow at tt)
RESIDUAL_LIMIT = 0.10

# fewest points that a fit accepts
MIN_POINTS = 8

# diode currents of each range: a conducting switch's peak is about 23 mA at 6.78 MHz and under 2 mA at 125 kHz
DIODE_CURRENT_A = {"fast": (2e-3, 20e-3), "slow": (0.2e-3, 2e-3)}

# gate window of the low-side fit: the whole sweep from 0.9 V to 2.0 V, over which the opposite terminal turns the
# low side on and holds it. The conductance flattens above about 1.5 V, so a window near the rail alone gives a
# straight line that meets zero below 0 V at ff_hot (V_t -0.34 V), a device that never turns off.
LOW_GATE_WINDOW_V = (0.9, 2.0)

# current of the low side in the current-path bench and in the gate sweep
LOW_CURRENT_A = 10e-3

# noise band of each range: a decade below its frequency to two decades above
NOISE_BAND_HZ = {rng: (0.1 * freq, 100 * freq) for rng, freq in FREQ_HZ.items()}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)\s*=\s*\S+)*$")
# ngspice may print an error straight after a progress line, so it is looked for anywhere in a line
ERROR_LINE = re.compile(r"(?:error|fatal)(?:\s*:|\s+on\s+line)", re.IGNORECASE)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^(\s*\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", re.IGNORECASE)


class FitError(Exception):
    pass


# read the simulator's output

def read_figures(text, names, what):
    """The named "name = number" figures of a log or a measurement's output, all of them, as floats.

    A line that names a wanted figure but holds no number fails, and so does a figure that is missing.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        number = NUMBER.match(match.group(2))
        if not number:
            raise FitError(f"{what}: cannot read the line '{line.strip()}'")
        value = float(number.group(1))
        if not math.isfinite(value):
            raise FitError(f"{what}: {match.group(1)} is not finite")
        found[match.group(1).lower()] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise FitError(f"{what}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns=None):
    """Columns of a wrdata file by their lower-case names, the first being the scale."""
    try:
        waves = measure.read_waves(path)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    for name in columns or ():
        if name.lower() not in waves:
            raise FitError(f"{path}: no column {name}")
    return waves


# compose and run the decks

def compose(template, header, netlist, after_header=(), extra=()):
    """The title line, the header, lines after it, the netlist, the deck's body and extra lines, then .end."""
    lines = template.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise FitError("the deck does not end with .end")
    body = []
    for line in lines[1:-1]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(3)):
            line = f"{match.group(1)}{os.path.join(ROOT, match.group(3))}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", *after_header, f".include {netlist}", *body, *extra,
                      ".end"]) + "\n"


class Run:
    """An ngspice run: its folder, log, analysis time (the sum of the log's lines) and CPU time."""

    def __init__(self, name, folder, log, analysis_s, cpu_s, wall_s):
        self.name = name
        self.folder = folder
        self.log = log
        self.analysis_s = analysis_s
        self.cpu_s = cpu_s
        self.wall_s = wall_s


def run_deck(name, deck, header, netlist, folder, after_header=(), extra=()):
    """Compose a deck of benches/ with the header and netlist and run it in folder/name."""
    path = deck if os.path.isabs(deck) else os.path.join(BENCHES, deck)
    if not os.path.exists(path):
        raise FitError(f"{name}: no deck {path}")
    with open(path) as handle:
        text = compose(handle.read(), header, netlist, after_header, extra)
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)

    # run it, and count the CPU time of the child
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    try:
        log = comparator_dc.run_ngspice(text, where)
    except (OSError, measure.MeasureError) as error:
        raise FitError(f"{name}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # void the run on any error that ngspice reports
    check_log(log, name, os.path.join(where, "run.log"))
    return Run(name, where, log, analysis_time(text, log), cpu, time.monotonic() - began)


def check_log(log, name, path):
    """Fail on the first error that an ngspice log reports."""
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise FitError(f"{name}: ngspice reported '{errors[0]}', see {path}")


def analysis_time(deck, log):
    """The analysis time of a run, from the log's "Total analysis time" lines, in s, or None without them.

    ngspice counts the time up over the analyses of one circuit and starts again at a reset, so the time of
    each stretch between resets is the last line printed in it. The stretches come from the deck's control
    block; a deck without one prints a single line at its end.
    """
    values = [float(value) for value in ANALYSIS_TIME.findall(log)]
    counts = [0]
    inside = False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word.split()[:1] == ["reset"]:
            counts.append(0)
        elif inside and word.split()[:1] == ["rusage"]:
            counts[-1] += 1
    counts = [count for count in counts if count]
    if not counts:
        counts = [1]
    if len(values) != sum(counts):
        return None
    total, position = 0.0, 0
    for count in counts:
        position += count
        total += values[position - 1]
    return total


# the pair's differential current

def _sweep(vdm, di, what):
    vdm = np.asarray(vdm, dtype=float)
    di = np.asarray(di, dtype=float)
    if vdm.ndim != 1 or vdm.shape != di.shape:
        raise FitError(f"{what}: the sweep's input and current do not match")
    if vdm.size == 0:
        raise FitError(f"{what}: the sweep is empty")
    if vdm.size < MIN_POINTS:
        raise FitError(f"{what}: the sweep holds {vdm.size} points, {MIN_POINTS} or more are needed")
    if not (np.all(np.isfinite(vdm)) and np.all(np.isfinite(di))):
        raise FitError(f"{what}: the sweep holds a value that is not finite")
    order = np.argsort(vdm)
    vdm, di = vdm[order], di[order]
    if not (di[0] < 0 < di[-1]):
        raise FitError(f"{what}: I1 - I2 does not rise through zero across the sweep")
    return vdm, di


def _start(vdm, di):
    """Tail current, zero crossing and slope there, as the fits' starting point."""
    ib = 0.5 * (np.max(di) - np.min(di))
    k = int(np.nonzero((di[:-1] < 0) & (di[1:] >= 0))[0][0])
    vos = vdm[k] - di[k] * (vdm[k + 1] - vdm[k]) / (di[k + 1] - di[k])
    slope = (di[k + 1] - di[k]) / (vdm[k + 1] - vdm[k])
    if not slope > 0:
        raise FitError("the pair current does not rise at its zero crossing")
    return ib, vos, slope


def _fit(function, vdm, di, start, lower, upper, names, what):
    # fit in units of the starting tail current, so that every parameter is of order one
    scale = start[0]

    def scaled(v, ib_share, *rest):
        return function(v, ib_share * scale, *rest) / scale

    try:
        popt, _ = curve_fit(scaled, vdm, di / scale, p0=(1.0, *start[1:]),
                            bounds=((lower[0] / scale, *lower[1:]), (upper[0] / scale, *upper[1:])),
                            method="trf", x_scale="jac", maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"{what}: the fit did not converge ({error})") from None
    popt[0] *= scale
    for name, value, low, high in zip(names, popt, lower, upper):
        if not math.isfinite(value) or value <= low + 1e-9 * abs(high - low) or value >= high - 1e-9 * abs(high - low):
            raise FitError(f"{what}: the fit ended at the bound of {name} ({value:.4g})")
    return popt


def fit_tanh(vdm, di, temp_c, what="tanh law"):
    """Ib, kappa and the offset of I1 - I2 = Ib tanh(kappa (Vdm - Vos) / (2 UT)), with the rms residual / Ib."""
    vdm, di = _sweep(vdm, di, what)
    ut = law.thermal_voltage(temp_c)
    ib, vos, slope = _start(vdm, di)
    kappa = min(max(2 * ut * slope / ib, 0.1), 1.5)

    def function(v, ib_a, kappa_, vos_v):
        return law.tanh_current(v - vos_v, ib_a, kappa_, ut)

    popt = _fit(function, vdm, di, (ib, kappa, vos), (0.0, 0.02, vdm[0]), (10 * ib, 2.0, vdm[-1]),
                ("ib", "kappa", "offset"), what)
    residual = float(np.sqrt(np.mean((di - function(vdm, *popt)) ** 2)) / popt[0])
    return {"ib_a": float(popt[0]), "kappa": float(popt[1]), "vos_v": float(popt[2]), "residual": residual}


def fit_square_root(vdm, di, what="square-root law"):
    """Ib, Vov and the offset of I1 - I2 = Ib (x / Vov) sqrt(1 - (x / 2 Vov)^2), x = Vdm - Vos, clipped at +-Ib
    from |x| = sqrt(2) Vov on, with the rms residual / Ib."""
    vdm, di = _sweep(vdm, di, what)
    ib, vos, slope = _start(vdm, di)
    vov = ib / slope

    def function(v, ib_a, vov_v, vos_v):
        return law.square_root_current(v - vos_v, ib_a, vov_v)

    popt = _fit(function, vdm, di, (ib, vov, vos), (0.0, 1e-3, vdm[0]), (10 * ib, 10.0, vdm[-1]),
                ("ib", "vov", "offset"), what)
    residual = float(np.sqrt(np.mean((di - function(vdm, *popt)) ** 2)) / popt[0])
    return {"ib_a": float(popt[0]), "vov_v": float(popt[1]), "vos_v": float(popt[2]), "residual": residual}


def pair_roles(netlist):
    """The pair's fingers and the tails of the netlist's comparator, found by their connections."""
    try:
        return comparator_dc.find_roles(comparator_dc.transistors(comparator_dc.read_netlist(netlist), "comparator"))
    except comparator_dc.NetlistError as error:
        raise FitError(f"pair: {error}") from None


PAIR_COPIES = {"slow": "xslow", "fast": "xfast"}


def pair_vectors(roles):
    """The drain-current vector of each finger, by range and side."""
    return {rng: {side: [f"@m.{copy}.{finger.transistor.probe}[id]" for finger in roles.sides[side]]
                  for side in ("inp", "inn")}
            for rng, copy in PAIR_COPIES.items()}


def pair_lines(vectors):
    """Probe and output lines of the pair deck."""
    lines = ["* read the drain current of each finger of the pair"]
    for rng in vectors:
        for side in ("inp", "inn"):
            lines += [f".save {vector}" for vector in vectors[rng][side]]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage time", "let vdm = v(inp) - v(inn)"]
    for rng in vectors:
        lines.append(f"wrdata pair_{rng}.txt vdm " + " ".join(vectors[rng]["inp"] + vectors[rng]["inn"]))
    lines.append(".endc")
    return lines


def pair_current(waves, vectors, what):
    """Vdm, I1 - I2 and I1 + I2 on the ramp's rising part, in its table's order.

    Each finger's listed current must be positive, since the sides are the sums of their fingers.
    """
    if "vdm" not in waves:
        raise FitError(f"{what}: no column vdm")
    vdm = waves["vdm"]
    sides = {}
    for side in ("inp", "inn"):
        total = np.zeros_like(vdm)
        for vector in vectors[side]:
            key = vector.lower()
            if key not in waves:
                raise FitError(f"{what}: no column {vector}")
            current = waves[key]
            if np.min(current) < -1e-12:
                raise FitError(f"{what}: {vector} goes negative ({np.min(current):.3g} A), so the fingers' "
                               "currents do not add")
            total = total + current
        sides[side] = total

    # keep the ramp from its last sample at the start level on, which must rise throughout
    start = int(np.nonzero(vdm > vdm[0] + 1e-6)[0][0]) - 1 if np.any(vdm > vdm[0] + 1e-6) else 0
    ramp = slice(start, None)
    if vdm.size - start < MIN_POINTS or np.any(np.diff(vdm[ramp]) < 0):
        raise FitError(f"{what}: the input does not ramp up through the sweep")
    return vdm[ramp], (sides["inp"] - sides["inn"])[ramp], (sides["inp"] + sides["inn"])[ramp]


def resample(vdm, values, window, step=PAIR_STEP_V):
    """values on an even grid of Vdm from -window to +window, so that the fit weighs the law evenly."""
    if vdm.size < 2 or vdm[0] > -window + 1e-9 or vdm[-1] < window - 1e-9:
        raise FitError(f"the ramp does not span +-{window:.3g} V")
    grid = np.linspace(-window, window, int(round(2 * window / step)) + 1)
    unique, index = np.unique(vdm, return_index=True)
    return grid, np.interp(grid, unique, values[index])


def fit_pair(folder, vectors, temp_c):
    """Both laws from the sweep's tables in folder."""
    fits = {}
    for rng, fitter in (("slow", lambda v, i, w: fit_tanh(v, i, temp_c, w)), ("fast", fit_square_root)):
        what = f"pair, {rng} tail"
        waves = read_table(os.path.join(folder, f"pair_{rng}.txt"))
        vdm, di, total = pair_current(waves, vectors[rng], what)
        grid, di_grid = resample(vdm, di, PAIR_WINDOW_V[rng])
        fit = fitter(grid, di_grid, what)
        if fit["residual"] > RESIDUAL_LIMIT:
            raise FitError(f"{what}: the law misses the pair by {100 * fit['residual']:.3g}% of Ib rms, over the "
                           f"{100 * RESIDUAL_LIMIT:.3g}% at which it no longer describes it")
        fit["tail_a"] = float(np.interp(fit["vos_v"], *resample(vdm, total, PAIR_WINDOW_V[rng])))
        fits[rng] = fit
    return fits


# trip points and delays

DELAY_FIGURES = ["vos_close_fast_mv", "vos_open_fast_mv", "net_on_fast_ns", "net_off_fast_ns",
                 "net_on_gate_fast_ns", "net_off_gate_fast_ns", "i_fast_ua",
                 "vos_close_slow_mv", "vos_open_slow_mv", "net_on_slow_ns", "net_off_slow_ns",
                 "net_on_gate_slow_ns", "net_off_gate_slow_ns", "i_slow_ua", "iu_ua"]


def comparator_delay_figures(folder):
    """The comparator bench's figures, from its own measurement, and the text that it printed."""
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            measure.bench_comparator_delay(folder)
    except measure.MeasureError as error:
        raise FitError(f"comparator_delay: {error}") from None
    return read_figures(printed.getvalue(), DELAY_FIGURES, "comparator_delay"), printed.getvalue()


def delay_waves(folder):
    """The recorded INP - INN of each range over its measured cycle, and its rise and fall through zero."""
    try:
        params = measure.read_params(os.path.join(folder, "params.txt"))
        waves = {}
        for rng, table, inp, inn in (("fast", "delay_fast.txt", "v(inpf)", "v(innf)"),
                                     ("slow", "delay_slow.txt", "v(inps)", "v(inns)")):
            data = read_table(os.path.join(folder, table), ["time", inp, inn])
            time_ = data["time"]
            if rng == "fast":
                start = (measure.param(params, "cycles_fast") - 1) * measure.param(params, "period_fast_s")
                stop = float(time_[-1])
            else:
                start = measure.param(params, "start_slow_s")
                stop = min(start + measure.param(params, "period_slow_s"), float(time_[-1]))
            diff = data[inp] - data[inn]
            rise = measure.single_edge(measure.rising_edges(time_, diff, 0.0), start, stop, "rises of INP through INN")
            fall = measure.single_edge(measure.falling_edges(time_, diff, 0.0), rise, stop,
                                       "falls of INP through INN after its rise")
            inside = (time_ >= start) & (time_ <= stop)
            waves[rng] = (time_[inside], diff[inside], rise, fall)
    except measure.MeasureError as error:
        raise FitError(f"comparator_delay: {error}") from None
    return waves


def ramp_trips(folder):
    """Trip points and ramp slopes of each range from a trip-point run's trip.txt and params.txt, as the
    comparator bench's measurement takes them: the first rise of OUT on the way up, the first fall on the way
    down, with the slope of INP - INN over the rising ramp."""
    try:
        params = measure.read_params(os.path.join(folder, "params.txt"))
        half = 0.5 * measure.param(params, "vdd_v")
        ramp = measure.param(params, "ramp_time_s")
        waves = read_table(os.path.join(folder, "trip.txt"), ["time"])
        time_ = waves["time"]
        trips = {}
        columns = (("fast", "fast_from_s", "v(inpf)", "v(innf)", "v(outf)"),
                   ("slow", "slow_from_s", "v(inps)", "v(inns)", "v(outs)"))
        for rng, start_name, inp, inn, out in columns:
            start = measure.param(params, start_name)
            diff = measure.column(waves, inp) - measure.column(waves, inn)
            if time_[-1] < start + (2 - 1e-4) * ramp:
                raise FitError(f"{folder}: the trip-point run ends before the {rng} ramp")
            close, open_, _ = measure.trip_points(time_, diff, measure.column(waves, out), half, start + ramp)
            slope = (np.interp(start + ramp, time_, diff) - np.interp(start, time_, diff)) / ramp
            if not slope > 0:
                raise FitError(f"{folder}: the {rng} ramp does not rise")
            trips[rng] = {"close_v": float(close), "open_v": float(open_), "slope": float(slope)}
    except measure.MeasureError as error:
        raise FitError(f"{folder}: {error}") from None
    return trips


# span of the ideal ramps on which the law's lag is taken, and their samples
RAMP_SPAN_V = 0.15
RAMP_POINTS = 4001

# trip charges searched, from none to far beyond the first stage's node, in C
TRIP_CHARGES = np.concatenate(([0.0], np.geomspace(1e-19, 1e-12, 29)))


def ramp_lag(comp, temp_c, q, slope, direction):
    """Decision time of the law after Vdm crosses zero on a ramp of the given slope (V/s), in s."""
    time_, diff, cross = law.bench_ramp(direction * slope, RAMP_SPAN_V, RAMP_POINTS)
    return law.decision_instant(time_, diff, dict(comp, q_trip_c=q), temp_c, direction) - cross


def bench_decision(comp, temp_c, q, vos, bench, direction):
    """Decision instant of the law on a recorded input (time, diff, measured instant) with offset vos, in s."""
    time_, diff, _ = bench
    return law.decision_instant(time_, diff - vos, dict(comp, q_trip_c=q), temp_c, direction)


def ramps_state(comp, temp_c, q, trips, direction):
    """Offset and fixed delay that put the law's switching on two ramps at their measured trip points.

    trips holds two (trip point, slope) pairs. On a ramp the switching lies where INP - INN has moved on by
    slope (lag + t_fixed) from the offset, up for a closing and down for an opening.
    """
    (trip1, s1), (trip2, s2) = trips
    lag1 = ramp_lag(comp, temp_c, q, s1, direction)
    lag2 = ramp_lag(comp, temp_c, q, s2, direction)
    t_fixed = (direction * (trip2 - trip1) - (s2 * lag2 - s1 * lag1)) / (s2 - s1)
    return trip1 - direction * s1 * (lag1 + t_fixed), t_fixed


def direction_charge(comp, temp_c, bench, trips, direction, what):
    """The trip charge at which the two ramps' offset and fixed delay also put the switching on the bench's
    wave at its measured instant. None of it (0) when the ramps alone leave the bench's switching late."""

    def residual(q):
        vos, t_fixed = ramps_state(comp, temp_c, q, trips, direction)
        return bench_decision(comp, temp_c, q, vos, bench, direction) + t_fixed - bench[2]

    # the switching moves earlier as the charge grows, so find the first change of sign
    previous = None
    for q in TRIP_CHARGES:
        try:
            value = residual(q)
        except law.ComparatorError:
            break
        if previous is None and value <= 0:
            return 0.0
        if previous is not None and value <= 0:
            return float(brentq(residual, previous[0], q, xtol=1e-22, rtol=1e-6))
        previous = (q, value)
    raise FitError(f"delay fit, {what}: no trip charge puts the switching on the ramps and on the bench's wave "
                   "at their measured times")


def settle_direction(comp, temp_c, q, bench, trip, slope, direction, what):
    """Offset and fixed delay at charge q that hold the bench's switching and the first ramp's trip point."""
    vos = trip
    for _ in range(50):
        t_fixed = bench[2] - bench_decision(comp, temp_c, q, vos, bench, direction)
        moved = trip - direction * slope * (ramp_lag(comp, temp_c, q, slope, direction) + t_fixed)
        if abs(moved - vos) < 1e-7:
            break
        vos = moved
    else:
        raise FitError(f"delay fit, {what}: the offset and the fixed delay do not settle")
    return moved, t_fixed


def fit_delay_law(comp, temp_c, wave, net_on_s, net_off_s, trips, steep):
    """The delay law of one range from the comparator bench and the steeper trip-point run.

    wave is the bench's recorded cycle (time, diff, rise, fall) with OUT's closing and opening delays; trips and
    steep hold the trip points and slopes of the bench's ramps and of ramps twice as steep. For each direction
    the two ramps give the offset and fixed delay at a trip charge, and the charge is the one at which they also
    give the bench's switching. The range's charge is the mean of the closing's and the opening's, and each
    direction's offset and fixed delay then hold the bench's switching and its own ramp's trip point.
    Returns q_trip_c, vos_open_v, vos_closed_v and the fixed delays of OUT, t_close_s and t_open_s.
    """
    time_, diff, rise, fall = wave
    closing = rise + net_on_s
    opening = fall + net_off_s
    if not time_[0] < closing < opening < time_[-1]:
        raise FitError("delay fit: the closing and the opening do not lie in order within the recorded cycle")

    # follow the closed switch's input from the measured closing on, as the model's bench does
    after = time_ > closing
    closed = (np.concatenate(([closing], time_[after])),
              np.concatenate(([np.interp(closing, time_, diff)], diff[after])), opening)
    directions = {
        "closing": (+1, (time_, diff, closing),
                    [(trips["close_v"], trips["slope"]), (steep["close_v"], steep["slope"])]),
        "opening": (-1, closed, [(trips["open_v"], trips["slope"]), (steep["open_v"], steep["slope"])]),
    }
    try:
        charges = {name: direction_charge(comp, temp_c, bench, pairs, sign, name)
                   for name, (sign, bench, pairs) in directions.items()}
        q = 0.5 * (charges["closing"] + charges["opening"])
        settled = {name: settle_direction(comp, temp_c, q, bench, pairs[0][0], pairs[0][1], sign, name)
                   for name, (sign, bench, pairs) in directions.items()}
    except law.ComparatorError as error:
        raise FitError(f"delay fit: {error}") from None
    return {"q_trip_c": q, "q_close_c": charges["closing"], "q_open_c": charges["opening"],
            "vos_open_v": settled["closing"][0], "vos_closed_v": settled["opening"][0],
            "t_close_s": settled["closing"][1], "t_open_s": settled["opening"][1]}


# the switches

def high_side_segments(r_high, r_s):
    """R_F from R_high, the F and S segments side by side, and R_S."""
    if not 0 < r_high < r_s:
        raise FitError(f"switches: R_high {r_high:.4g} ohm must be positive and below R_S {r_s:.4g} ohm")
    return 1 / (1 / r_high - 1 / r_s)


def fit_diode(current, drop, low, high, what="diode"):
    """V_f and R_d of drop = V_f + R_d I over the currents from low to high, with the rms residual in V."""
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if current.shape != drop.shape or current.ndim != 1:
        raise FitError(f"{what}: the current and the drop do not match")
    inside = (current >= low) & (current <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise FitError(f"{what}: {np.count_nonzero(inside)} points between {1e3 * low:.3g} and {1e3 * high:.3g} mA, "
                       f"{MIN_POINTS} or more are needed")
    i, v = current[inside], drop[inside]
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(v))):
        raise FitError(f"{what}: a value that is not finite")
    r_d, v_f = np.polyfit(i, v, 1)
    if not r_d > 0:
        raise FitError(f"{what}: the drop does not rise with the current (R_d {r_d:.3g} ohm)")
    residual = float(np.sqrt(np.mean((v - (v_f + r_d * i)) ** 2)))
    return {"diode_vf_v": float(v_f), "diode_r_ohm": float(r_d), "residual_v": residual}


def triode_current(vgs, vds, beta, vt):
    """The model's low side in triode, beta (Vov Vds - Vds^2 / 2)."""
    return beta * ((vgs - vt) * vds - 0.5 * vds * vds)


def fit_low_side(vgs, vds, current, what="low side"):
    """beta and V_t of the model's triode law from gate-source and drain-source voltages at a known current."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    current = np.broadcast_to(np.asarray(current, dtype=float), vgs.shape)
    if vgs.shape != vds.shape or vgs.ndim != 1:
        raise FitError(f"{what}: the gate and drain voltages do not match")
    if vgs.size < MIN_POINTS:
        raise FitError(f"{what}: {vgs.size} points, {MIN_POINTS} or more are needed")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))) or np.any(vds <= 0):
        raise FitError(f"{what}: a drain voltage that is not a positive number")

    # start from the conductance's straight line against the gate, beta (Vgs - Vt)
    slope, offset = np.polyfit(vgs, current / vds, 1)
    if not slope > 0:
        raise FitError(f"{what}: the conductance does not rise with the gate")
    start = (slope, -offset / slope)

    def function(x, beta, vt):
        return triode_current(x[0], x[1], beta, vt) / current

    try:
        popt, _ = curve_fit(function, np.vstack([vgs, vds]), np.ones_like(vgs), p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"{what}: the fit did not converge ({error})") from None
    beta, vt = (float(value) for value in popt)
    if not beta > 0 or not vt < np.min(vgs):
        raise FitError(f"{what}: beta {beta:.3g} A/V^2 and V_t {vt:.3g} V do not describe a conducting device")
    residual = float(np.sqrt(np.mean((function(np.vstack([vgs, vds]), beta, vt) - 1) ** 2)))
    return {"beta": beta, "vt_low_v": vt, "residual": residual}


def low_side_reference(r_low, vgs, vt, current=LOW_CURRENT_A):
    """R_low at the model's reference gate drive, through the model's triode law at the measured point."""
    vds = current * r_low
    conductance_term = (vgs - vt) * vds - 0.5 * vds * vds
    if not conductance_term > 0 or not LOW_SIDE_VGS_REF_V > vt:
        raise FitError(f"switches: the low side at {vgs:.3g} V with V_t {vt:.3g} V is not in triode")
    beta = current / conductance_term
    return 1 / (beta * (LOW_SIDE_VGS_REF_V - vt))


def fit_switches(ron, folder, vdd):
    """The switches of each range from the current-path figures and the switch sweeps' tables in folder."""
    r_high, r_s, r_low = ron["r_high_ohm"], ron["r_s_ohm"], ron["r_low_ohm"]
    r_f = high_side_segments(r_high, r_s)

    # fit the open high side over each range's currents
    diode = read_table(os.path.join(folder, "diode.txt"), ["v(acpd)", "v(vout)"])
    current = next(iter(diode.values()))
    drop = diode["v(acpd)"] - diode["v(vout)"]
    diodes = {rng: fit_diode(current, drop, *DIODE_CURRENT_A[rng], f"open high side, {rng} range")
              for rng in FREQ_HZ}

    # fit the low side's threshold over the gate sweep, then take R_low from the current-path bench's point
    low = read_table(os.path.join(folder, "low.txt"), ["v(acpl)", "v(acnl)"])
    vgs = low["v(acpl)"] - low["v(acnl)"]
    vds = -low["v(acnl)"]
    near = (low["v(acpl)"] >= LOW_GATE_WINDOW_V[0] - 1e-9) & (low["v(acpl)"] <= LOW_GATE_WINDOW_V[1] + 1e-9)
    low_fit = fit_low_side(vgs[near], vds[near], LOW_CURRENT_A)
    vgs_ron = vdd + LOW_CURRENT_A * r_high + LOW_CURRENT_A * r_low
    r_low_ref = low_side_reference(r_low, vgs_ron, low_fit["vt_low_v"])

    switches = {}
    for rng in FREQ_HZ:
        switches[rng] = {"r_f_ohm": r_f, "r_s_ohm": r_s, "r_low_ohm": r_low_ref, "vt_low_v": low_fit["vt_low_v"],
                         "diode_vf_v": diodes[rng]["diode_vf_v"], "diode_r_ohm": diodes[rng]["diode_r_ohm"]}
    return switches, diodes, low_fit, vgs_ron


# noise

def integrate_noise(freq, density, low, high, what="noise"):
    """rms of a spectral density (V/sqrt(Hz)) over the band from low to high, in V."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise FitError(f"{what}: the spectrum holds no points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise FitError(f"{what}: the spectrum holds a value that is not a finite, non-negative number")
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"{what}: the frequencies do not rise")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or not low < high:
        raise FitError(f"{what}: the band {low:.3g} to {high:.3g} Hz lies outside the spectrum")

    # integrate the power density on a fine logarithmic grid, interpolated in log-log
    grid = np.geomspace(low, high, 2001)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(measure.trapezoid(power, grid)))


NOISE_FIGURES = ["trip_slow_mv", "trip_fast_mv", "out_slow_v", "out_fast_v"]


def fit_noise(run):
    """Input-referred noise of each tail, over its band, with the loop's operating point."""
    point = read_figures(run.log, NOISE_FIGURES, "noise")
    figures = {}
    for rng in FREQ_HZ:
        spectrum = read_table(os.path.join(run.folder, f"noise_{rng}.txt"), ["inoise_spectrum"])
        freq = next(iter(spectrum.values()))
        density = spectrum["inoise_spectrum"]
        low, high = NOISE_BAND_HZ[rng]
        figures[rng] = {
            "v_n_v": integrate_noise(freq, density, low, high, f"noise, {rng} tail"),
            "density_v": float(np.exp(np.interp(np.log(FREQ_HZ[rng]), np.log(freq), np.log(density)))),
            "band_hz": (low, high),
            "trip_v": 1e-3 * point[f"trip_{rng}_mv"],
            "out_v": point[f"out_{rng}_v"],
        }
    return figures


# the whole corner

CONTROL_FIGURES = ["i_drivers_fast_ua", "i_drivers_slow_ua", "i_reference_fast_ua", "i_reference_slow_ua",
                   "wake_fast_v", "wake_slow_v"]
RON_FIGURES = ["r_path_ohm", "r_high_ohm", "r_low_ohm", "r_s_ohm"]


class Corner:
    """The corner that signoff gives, from the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        values = {}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                    "SIGNOFF_VCOIL"):
            if not environ.get(key):
                raise FitError(f"{key} is not set")
            values[key] = environ[key]
        self.header = values["SIGNOFF_HEADER"]
        self.netlist = values["SIGNOFF_NETLIST"]
        self.folder = values["SIGNOFF_DIR"]
        self.name = environ.get("SIGNOFF_CORNER", "")
        try:
            self.temp_c = float(values["SIGNOFF_TEMP"])
            self.vdd = float(values["SIGNOFF_VDD"])
            self.vcoil = float(values["SIGNOFF_VCOIL"])
        except ValueError as error:
            raise FitError(f"the corner's temperature, vdd or vcoil is not a number ({error})") from None
        for path in (self.header, self.netlist):
            if not os.path.exists(path):
                raise FitError(f"{path}: no such file")


def check_cells(netlist, cells=("bridge", "comparator", "driver", "reference")):
    """Fail unless the netlist holds every cell that the decks instantiate."""
    try:
        subcircuits = comparator_dc.read_netlist(netlist)
    except comparator_dc.NetlistError as error:
        raise FitError(str(error)) from None
    missing = [cell for cell in cells if cell not in subcircuits]
    if missing:
        raise FitError(f"{netlist} holds no subcircuit {', '.join(missing)}; the bench's cell list must name "
                       f"{', '.join(cells)}")


def fit_corner(corner, report=print):
    """Run the block decks at the corner and fit the model's parameters.

    Returns (params, fits, runs): the model's parameter set, every fitted figure by name, and the Runs.
    """
    check_cells(corner.netlist)
    runs = []

    def run(name, deck, **options):
        report(f"fit: running {name}")
        result = run_deck(name, deck, corner.header, corner.netlist, corner.folder, **options)
        runs.append(result)
        return result

    # run the pair sweep with the fingers' probes
    vectors = pair_vectors(pair_roles(corner.netlist))
    pair_run = run("pair", "model_pair.sp", extra=pair_lines(vectors))
    pairs = fit_pair(pair_run.folder, vectors, corner.temp_c)

    # run the comparator bench and the block benches
    delay_run = run("comparator_delay", "comparator_delay.sp")
    delays, delay_text = comparator_delay_figures(delay_run.folder)
    trip_run = run("trip", "model_trip.sp")
    ron_run = run("bridge_ron", "bridge_ron.sp")
    ron = read_figures(ron_run.log, RON_FIGURES, "bridge_ron")
    switch_run = run("switches", "model_switches.sp")
    control_run = run("control", "model_control.sp")
    control = read_figures(control_run.log, CONTROL_FIGURES, "control")
    noise_run = run("noise", "model_noise.sp", after_header=(".option sparse",))
    noise = fit_noise(noise_run)

    # check that both references are awake
    for rng in FREQ_HZ:
        if control[f"wake_{rng}_v"] < 0.5 * corner.vdd:
            raise FitError(f"control: the {rng}-range reference is not awake (WAKE {control[f'wake_{rng}_v']:.3g} V)")

    # fit the switches
    switches, diodes, low_fit, vgs_ron = fit_switches(ron, switch_run.folder, corner.vdd)

    # fit each range's comparator: law, trip points and delays
    waves = delay_waves(delay_run.folder)
    trips = ramp_trips(delay_run.folder)
    steep = ramp_trips(trip_run.folder)
    params = {"temp_c": corner.temp_c, "vcoil_v": corner.vcoil}
    fits = {}
    for rng, name in (("fast", "square_root"), ("slow", "tanh")):
        pair = pairs[rng]
        comp = {"law": name, "ib_a": pair["ib_a"]}
        comp.update({"vov_v": pair["vov_v"]} if name == "square_root" else {"kappa": pair["kappa"]})
        net_on = 1e-9 * delays[f"net_on_{rng}_ns"]
        net_off = 1e-9 * delays[f"net_off_{rng}_ns"]
        for key, figure in (("close_v", f"vos_close_{rng}_mv"), ("open_v", f"vos_open_{rng}_mv")):
            if abs(trips[rng][key] - 1e-3 * delays[figure]) > 1e-6:
                raise FitError(f"delay fit: the trip point {figure} reads {1e3 * trips[rng][key]:.4g} mV from the "
                               f"table and {delays[figure]:.4g} mV from the bench's measurement")
        law_fit = fit_delay_law(comp, corner.temp_c, waves[rng], net_on, net_off, trips[rng], steep[rng])
        driver_on = 1e-9 * (delays[f"net_on_gate_{rng}_ns"] - delays[f"net_on_{rng}_ns"])
        driver_off = 1e-9 * (delays[f"net_off_gate_{rng}_ns"] - delays[f"net_off_{rng}_ns"])
        comp["vos_open_v"] = law_fit["vos_open_v"]
        comp["vos_closed_v"] = law_fit["vos_closed_v"]
        comp["q_trip_c"] = law_fit["q_trip_c"]
        comp["t_on_s"] = law_fit["t_close_s"] + driver_on
        comp["t_off_s"] = law_fit["t_open_s"] + driver_off
        for key in ("t_on_s", "t_off_s"):
            if comp[key] < 0:
                raise FitError(f"delay fit, {rng} range: {key} comes out negative ({comp[key]:.3g} s)")

        # add the control current: two comparators, the reference and both drivers
        ictl = 1e-6 * (2 * delays[f"i_{rng}_ua"] + control[f"i_reference_{rng}_ua"] + control[f"i_drivers_{rng}_ua"])
        params[rng] = {"comparator": comp, "switches": switches[rng], "control": {"ictl_a": ictl}}

        fits[rng] = {
            "pair": pair,
            "delay_law": law_fit,
            "trip_close_v": trips[rng]["close_v"],
            "trip_open_v": trips[rng]["open_v"],
            "trip_close_steep_v": steep[rng]["close_v"],
            "trip_open_steep_v": steep[rng]["open_v"],
            "ramp_slope_v_per_s": trips[rng]["slope"],
            "ramp_slope_steep_v_per_s": steep[rng]["slope"],
            "driver_on_s": driver_on,
            "driver_off_s": driver_off,
            "net_on_s": net_on,
            "net_off_s": net_off,
            "net_on_gate_s": 1e-9 * delays[f"net_on_gate_{rng}_ns"],
            "net_off_gate_s": 1e-9 * delays[f"net_off_gate_{rng}_ns"],
            "diode": diodes[rng],
            "noise": noise[rng],
            "i_comparator_a": 1e-6 * delays[f"i_{rng}_ua"],
            "i_reference_a": 1e-6 * control[f"i_reference_{rng}_ua"],
            "i_drivers_a": 1e-6 * control[f"i_drivers_{rng}_ua"],
        }
    fits["switches"] = {"r_high_ohm": ron["r_high_ohm"], "r_path_ohm": ron["r_path_ohm"],
                        "r_low_bench_ohm": ron["r_low_ohm"], "vgs_bench_v": vgs_ron, "low_side": low_fit}
    fits["comparator_delay_text"] = delay_text
    return params, fits, runs
