"""Figures of violin-bridge from its model, and the spread that comparator noise gives them

simulate() runs the power path to a steady state and takes the figures of the bench pce from it, with the
definitions of the measurement script: PCE as 100 P_out / P_in with P_out = mean(V_OUT^2) / R_L +
C_store (V_end^2 - V_start^2) / (2 T) and P_in = mean(v(ACP, ACN) i_in) at the IP's AC terminals, VCR as
mean(V_OUT) / vcoil, the reverse charge of the current out of the VOUT node into the store and load, and the
timing of each closing and opening. jitter() turns an input-referred noise voltage into edge jitter and into
the spread of PCE and reverse charge.
"""

import math

import numpy as np

from .power import FINE_STEPS, ModelError, run_to_steady_state

trapezoid = getattr(np, "trapezoid", None) or np.trapz

MEASURED_CYCLES = 5
FD_CYCLES = 12


def _window(run, measured):
    stop = float(run.t[-1])
    start = stop - measured * run.circuit.period
    if start < run.t[0] - 1e-9 * run.circuit.period:
        raise ModelError(f"the run holds fewer than {measured} cycles")
    return start, stop


def _inside(run, start, stop):
    tol = 1e-9 * run.circuit.period
    return (run.t >= start - tol) & (run.t <= stop + tol)


def signed_charges(time, current):
    """Charge carried in the positive and in the negative direction, with zero crossings interpolated."""
    crossing = np.nonzero(current[:-1] * current[1:] < 0)[0]
    t_zero = time[crossing] - current[crossing] * (time[crossing + 1] - time[crossing]) / (
        current[crossing + 1] - current[crossing])
    t = np.insert(time, crossing + 1, t_zero)
    y = np.insert(current, crossing + 1, 0.0)
    return float(trapezoid(np.clip(y, 0, None), t)), float(trapezoid(np.clip(-y, 0, None), t))


def crossings(time, values, rising):
    """Times at which values rise (or fall) through zero, interpolated, as the measurement script finds edges."""
    above = -values if rising else values
    k = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    return time[k] + above[k] / (above[k] - above[k + 1]) * (time[k + 1] - time[k])


def steady_figures(run, measured=MEASURED_CYCLES):
    """PCE, VCR, reverse charge, control current and drift over the last measured cycles."""
    c = run.circuit
    start, stop = _window(run, measured)
    inside = _inside(run, start, stop)
    t, vo = run.t[inside], run.vo[inside]
    span = t[-1] - t[0]
    vac = run.vp[inside] - run.vn[inside]

    # take the output and input powers as the bench does
    p_out = trapezoid(vo ** 2, t) / span / c.r_load + c.c_store * (vo[-1] ** 2 - vo[0] ** 2) / (2 * span)
    p_in = trapezoid(vac * run.i_in[inside], t) / span
    if p_in <= 0:
        raise ModelError(f"input power {p_in:.4g} W is not positive")
    forward, reverse = signed_charges(t, run.i_out[inside])
    if forward <= 0:
        raise ModelError("no forward charge reached the output")
    means = run.cycle_means[-measured:]
    return {
        "pce_pct": 100 * p_out / p_in,
        "vcr": trapezoid(vo, t) / span / c.vcoil,
        "reverse_pct": 100 * reverse / forward,
        "ictl_ua": 1e6 * c.ictl,
        "drift_mv": 1e3 * abs(means[-1] - means[0]),
        "pout_mw": 1e3 * p_out,
        "pin_mw": 1e3 * p_in,
    }


def switching_figures(run, measured=MEASURED_CYCLES):
    """Closing and opening figures of both high-side switches, each averaged per switch and then over both."""
    c = run.circuit
    period = c.period
    start, stop = _window(run, measured)
    per_side = {name: [] for name in ("overdrive", "delay_on", "conduction", "delay_off", "i_off", "slope",
                                      "closings_max")}
    for side, terminal in ((0, run.vp), (1, run.vn)):
        diff = terminal - run.vo
        closings = np.array([e[0] for e in run.closings if e[1] == side])
        overdrive = np.array([e[2] for e in run.closings if e[1] == side])
        openings = [e for e in run.openings if e[1] == side]
        opening_t = np.array([e[0] for e in openings])

        # pair each closing in the window with its opening
        keep = (closings >= start) & (closings < stop - 0.5 * period)
        if not np.any(keep):
            raise ModelError(f"switch {side + 1} never closed in the measured cycles")
        rises = crossings(run.t, diff, True)
        conduction, delay_on, counted = [], [], []
        for closing, across in zip(closings[keep], overdrive[keep]):
            later = opening_t[opening_t > closing]
            if later.size == 0 and run.t[-1] - closing < period:
                continue
            if later.size == 0 or later[0] - closing > period:
                raise ModelError(f"switch {side + 1} closed at {closing:.4g} s and did not open within a cycle")
            conduction.append(later[0] - closing)
            counted.append(across)
            before = rises[(rises <= closing) & (rises > closing - 0.25 * period)]
            if before.size:
                delay_on.append(closing - before[-1])
            else:
                near = rises[np.abs(rises - closing) < 0.25 * period]
                if near.size == 0:
                    raise ModelError(f"no rise of terminal {side + 1} through VOUT near the closing "
                                     f"at {closing:.4g} s")
                delay_on.append(closing - near[np.argmin(np.abs(near - closing))])

        # time each opening against the terminal's fall through VOUT
        falls = crossings(run.t, diff, False)
        falls = falls[(falls >= start) & (falls < stop) & (falls + 0.25 * period <= run.t[-1])]
        if falls.size == 0:
            raise ModelError(f"terminal {side + 1} never fell through VOUT in the measured cycles")
        delay_off, i_off, slope = [], [], []
        for fall in falls:
            near = np.nonzero(np.abs(opening_t - fall) < 0.25 * period)[0]
            if near.size == 0:
                raise ModelError(f"no opening of switch {side + 1} within a quarter period of the fall "
                                 f"at {fall:.4g} s")
            k = near[np.argmin(np.abs(opening_t[near] - fall))]
            delay_off.append(opening_t[k] - fall)
            i_off.append(openings[k][2])
            slope.append(openings[k][3])

        per_side["overdrive"].append(np.mean(counted))
        per_side["delay_on"].append(np.mean(delay_on))
        per_side["conduction"].append(np.mean(conduction))
        per_side["delay_off"].append(np.mean(delay_off))
        per_side["i_off"].append(np.mean(i_off))
        per_side["slope"].append(np.mean(slope))
        per_side["closings_max"].append(closings_per_cycle(closings, start, period, measured))
    return {
        "conduction_ns": 1e9 * float(np.mean(per_side["conduction"])),
        "overdrive_on_mv": 1e3 * float(np.mean(per_side["overdrive"])),
        "delay_on_ns": 1e9 * float(np.mean(per_side["delay_on"])),
        "delay_off_ns": 1e9 * float(np.mean(per_side["delay_off"])),
        "i_off_ma": 1e3 * float(np.mean(per_side["i_off"])),
        "slope_off_v_per_us": 1e-6 * float(np.mean(per_side["slope"])),
        "closings_max": max(per_side["closings_max"]),
    }


def closings_per_cycle(edges, start, period, cycles):
    """Most closings in any one cycle, with the cycle boundaries half a period from the closings' mean phase."""
    inside = edges[(edges >= start) & (edges < start + cycles * period)]
    if inside.size == 0:
        return 0
    phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - start) / period))) / (2 * np.pi)
    first = start + ((phase + 0.5) % 1.0) * period
    bounds = first + period * np.arange(cycles)
    bounds = bounds[bounds + period <= start + cycles * period + 1e-12 * period]
    return max(int(np.count_nonzero((edges >= b) & (edges < b + period))) for b in bounds)


def simulate(params, rng="fast", vcoil=None, rload=None, opening_shift=0.0, state=None, cycles=None,
             keep_run=False):
    """Run the model to a steady state and return its figures as a dict.

    params is a parameter set (checked again here), rng "fast" or "slow"; vcoil and rload replace the corner's coil
    amplitude and the bench's load for sweeps. opening_shift moves every opening by that time (through the
    opening's fixed delay). state starts the run from the state at the end of an earlier run, and cycles runs
    exactly that many cycles before the settling is checked. With keep_run the dict also holds the Run under
    "run".
    """
    run = run_to_steady_state(params, rng, vcoil, rload, MEASURED_CYCLES, opening_shift=opening_shift,
                              state=state, cycles=cycles)
    figures = steady_figures(run)
    figures.update(switching_figures(run))
    figures = {name: float(value) for name, value in figures.items()}
    figures["cycles"] = run.cycles
    if keep_run:
        figures["run"] = run
    return figures


def edge_jitter(v_n, slope):
    """Edge jitter sigma_t = v_n / |S| for an input-referred noise v_n (V rms) and an input slope S (V/s)."""
    for name, value in (("v_n", v_n), ("slope", slope)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name}: {value!r} is not a finite number")
    if v_n < 0:
        raise ModelError(f"v_n: {v_n} V rms is negative")
    if slope == 0:
        raise ModelError("slope: an input that does not move gives no edge")
    return v_n / abs(slope)


def jitter(params, v_n, rng="fast", vcoil=None, rload=None, slope=None, shift=None):
    """Spread (one sigma) of PCE and reverse charge from the comparator's noise at the opening.

    v_n is the comparator's input-referred noise voltage in V rms, integrated by the caller over the noise
    bandwidth from an ngspice .noise analysis of the comparator at its trip point. It is an estimate: ngspice
    has no periodic noise analysis, and its devices are silent in a transient, so the noise is taken as a
    stationary voltage at the input and the edge moves by sigma_t = v_n / S, with S the slope of
    v(terminal) - v(VOUT) at the opening (from the model's waveform unless given, in V/s). The spread of each
    figure is its derivative over the opening instant, by central finite differences of the model's steady
    state with every opening moved by +-shift (forward differences when the opening's fixed delay is shorter
    than shift), times sigma_t. Returns a dict of the jitter, the slope, the derivatives and the spreads.
    """
    nominal = simulate(params, rng, vcoil, rload, keep_run=True)
    run = nominal.pop("run")
    if slope is None:
        slope = 1e6 * nominal["slope_off_v_per_us"]
    sigma_t = edge_jitter(v_n, slope)

    # move every opening both ways from the nominal steady state, over the same number of cycles
    if shift is None:
        shift = 2 * run.circuit.period / FINE_STEPS
    if not shift > 0:
        raise ModelError(f"shift: {shift!r} s is not a positive time")
    t_off = params[rng]["comparator"]["t_off_s"]
    early = -shift if t_off >= shift else 0.0
    late = simulate(params, rng, vcoil, rload, opening_shift=shift, state=run.state, cycles=FD_CYCLES)
    base = simulate(params, rng, vcoil, rload, opening_shift=early, state=run.state, cycles=FD_CYCLES)
    width = shift - early
    d_pce = (late["pce_pct"] - base["pce_pct"]) / width
    d_rev = (late["reverse_pct"] - base["reverse_pct"]) / width
    figures = {
        "sigma_t_ps": 1e12 * sigma_t,
        "slope_v_per_us": 1e-6 * slope,
        "pce_pct": nominal["pce_pct"],
        "reverse_pct": nominal["reverse_pct"],
        "dpce_pct_per_ns": 1e-9 * d_pce,
        "dreverse_pct_per_ns": 1e-9 * d_rev,
        "pce_spread_pct": abs(d_pce) * sigma_t,
        "reverse_spread_pct": abs(d_rev) * sigma_t,
        "shift_ns": 1e9 * shift,
    }
    return {name: float(value) for name, value in figures.items()}
