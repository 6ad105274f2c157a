# Rectifier measurements

import argparse
import math
import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


# read waveforms and parameters

def read_waves(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_params(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    params = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}: cannot read '{line.strip()}'")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}: '{fields[1]}' is not a number") from None
    return params


def param(params, name):
    if name not in params:
        raise MeasureError(f"no parameter {name} in the parameter file")
    return params[name]


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[key]


# integrals over a window

def _clip_to(time, values, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, y


def integral(time, values, start, stop):
    t, y = _clip_to(time, values, start, stop)
    return float(trapezoid(y, t))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def signed_charges(time, current, start, stop):
    """Charge carried in the positive and in the negative direction, with zero crossings interpolated."""
    t, y = _clip_to(time, current, start, stop)
    crossing = np.nonzero(y[:-1] * y[1:] < 0)[0]
    t_zero = t[crossing] - y[crossing] * (t[crossing + 1] - t[crossing]) / (y[crossing + 1] - y[crossing])
    t = np.insert(t, crossing + 1, t_zero)
    y = np.insert(y, crossing + 1, 0.0)
    forward = float(trapezoid(np.clip(y, 0, None), t))
    reverse = float(trapezoid(np.clip(-y, 0, None), t))
    return forward, reverse


def last_cycles(time, period, cycles):
    """The last whole number of input cycles of the run, on the cycle grid of t = 0."""
    stop = math.floor(time[-1] / period + 1e-9) * period
    start = stop - cycles * period
    if start < time[0]:
        raise MeasureError(f"the run holds fewer than {cycles} cycles")
    return start, stop


# steady-state figures

def steady_state(waves, params, cycles):
    period = 1.0 / params["freq_hz"]
    time = column(waves, "time")
    start, stop = last_cycles(time, period, cycles)
    vout = column(waves, "v(store)")
    vac = column(waves, "v(acp)") - column(waves, "v(acn)")
    iin = column(waves, "i(vin)")
    iout = column(waves, "i(vmout)")
    ictl = column(waves, "i(vctl)")

    v_first = mean(time, vout, start, start + period)
    v_last = mean(time, vout, stop - period, stop)
    v_start = np.interp(start, time, vout)
    v_stop = np.interp(stop, time, vout)

    p_out = mean(time, vout ** 2, start, stop) / params["rload_ohm"]
    p_out += params["cstore_f"] * (v_stop ** 2 - v_start ** 2) / (2 * (stop - start))
    p_in = mean(time, vac * iin, start, stop)
    if p_in <= 0:
        raise MeasureError(f"input power {p_in:.4g} W is not positive")
    forward, reverse = signed_charges(time, iout, start, stop)
    if forward <= 0:
        raise MeasureError("no forward charge reached the output")

    return {
        "pce_pct": 100 * p_out / p_in,
        "vcr": mean(time, vout, start, stop) / params["vcoil_v"],
        "reverse_pct": 100 * reverse / forward,
        "ictl_ua": 1e6 * mean(time, ictl, start, stop),
        "drift_mv": 1e3 * abs(v_last - v_first),
        "pout_mw": 1e3 * p_out,
        "pin_mw": 1e3 * p_in,
    }


# gate closings

def falling_edges(time, values, threshold):
    """Times at which values fall through threshold (a number, or an array that moves with the rail)."""
    above = values - threshold
    below = above < 0
    index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, values, threshold):
    return falling_edges(time, -values, -threshold)


def edge_delays(crossings, edges, period, what="gate opening"):
    """Time from each crossing to the edge nearest to it within a quarter period, in seconds.

    A crossing with no such edge is an error, because the switch then never moved near it.
    """
    delays = []
    for crossing in crossings:
        near = edges[np.abs(edges - crossing) < 0.25 * period]
        if near.size == 0:
            raise MeasureError(f"no {what} within a quarter period of the crossing at {crossing:.4g} s")
        delays.append(float(near[np.argmin(np.abs(near - crossing))] - crossing))
    return delays


def net_turn_off(crossings, gate_rises, period):
    """Gate opening less the terminal's fall through VOUT, for each crossing, in seconds."""
    return edge_delays(crossings, gate_rises, period)


def closing_figures(time, terminal, vout, gate, start, stop, period):
    """Overdrive across the switch at each closing, turn-on delay and conduction time, in V and s.

    A closing is the gate falling through half the rail, and its conduction lasts until the gate next rises
    through it. A closing in the last cycle of the run whose opening lies beyond the run is not counted.
    """
    falls = falling_edges(time, gate, 0.5 * vout)
    rises = rising_edges(time, gate, 0.5 * vout)
    closings = falls[(falls >= start) & (falls < stop - 0.5 * period)]
    if closings.size == 0:
        raise MeasureError("no gate closing in the window")
    counted, conduction = [], []
    for closing in closings:
        later = rises[rises > closing]
        if later.size == 0 and time[-1] - closing < period:
            continue
        if later.size == 0 or later[0] - closing > period:
            raise MeasureError(f"the gate closed at {closing:.4g} s and did not open within a cycle")
        counted.append(closing)
        conduction.append(float(later[0] - closing))
    counted = np.array(counted)
    overdrive = np.interp(counted, time, terminal - vout)
    terminal_rises = rising_edges(time, terminal, vout)
    delays = np.array([closing - terminal_rise_before(terminal_rises, closing, period) for closing in counted])
    return overdrive, delays, np.array(conduction)


def terminal_rise_before(rises, closing, period):
    """The terminal's last rise through the rail before a closing, or the nearest one after it.

    The switch's own closing and opening kick the terminal back across the rail, so the nearest rise can
    come after the closing while the terminal rose well before it.
    """
    before = rises[(rises <= closing) & (rises > closing - 0.25 * period)]
    if before.size:
        return float(before[-1])
    return closing + edge_delays([closing], rises, period, "terminal rising through the rail")[0]


# The F gate rises in about 0.1 ns and couples several mA into the VOUT pin while it moves (+6.5 mA at half the
# rail at ss_cold_high_coil against -7.5 mA in the switch just before), so the switch current is read this
# long before the gate crosses half the rail.
OPENING_LEAD = 0.2e-9


def opening_figures(time, terminal, vout, gate, current, start, stop, period):
    """Gate opening after each fall of the terminal through VOUT, and the switch current at the opening, in s and A.

    The opening is the gate rising through half the rail, and the current is read OPENING_LEAD before it. A fall
    less than a quarter period before the end of the run is not counted, because its opening may lie beyond the run.
    """
    falls = falling_edges(time, terminal, vout)
    falls = falls[(falls >= start) & (falls < stop) & (falls + 0.25 * period <= time[-1])]
    if falls.size == 0:
        raise MeasureError("the terminal never fell through VOUT in the window")
    delays = np.array(net_turn_off(falls, rising_edges(time, gate, 0.5 * vout), period))
    return delays, np.interp(falls + delays - OPENING_LEAD, time, current)


def closings_per_cycle(edges, start, period, cycles):
    """Fewest and most closings in any one cycle.

    The cycle boundaries are put half a period away from the mean phase of the closings, so that edge
    jitter cannot move a closing across a boundary. A window of N cycles holds at least N - 1 such whole
    cycles.
    """
    stop = start + cycles * period
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        return 0, 0
    phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - start) / period))) / (2 * np.pi)
    first = start + ((phase + 0.5) % 1.0) * period
    bounds = first + period * np.arange(cycles)
    bounds = bounds[bounds + period <= stop + 1e-12 * period]
    counts = [int(np.count_nonzero((edges >= b) & (edges < b + period))) for b in bounds]
    if not counts:
        raise MeasureError("no whole cycle in the window")
    return min(counts), max(counts)


def wake_time(time, wake, supply):
    """Start of the last stretch in which WAKE stays high to the end of the run, or None.

    WAKE follows part of a rail of a few hundred mV before the reference can hold it low, so the first
    crossing is no wake-up.
    """
    low = np.nonzero(~(wake > 0.5 * supply))[0]
    if low.size == 0:
        return float(time[0])
    if low[-1] == time.size - 1:
        return None
    return float(time[low[-1] + 1])


def wake_held(time, wake, supply, start, stop):
    t, w = _clip_to(time, wake, start, stop)
    _, s = _clip_to(time, supply, start, stop)
    return bool(np.all(w > 0.5 * s))


# start-up

def cycle_mean(time, values, period):
    """Mean over the cycle (or any width) that ends at each sample, from the running integral."""
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    earlier = np.interp(time - period, time, running)
    valid = time - period >= time[0]
    return np.where(valid, (running - earlier) / period, np.nan)


def window_drift(time, values, period, start, stop):
    """Mean over the last cycle of a window less the mean over its first cycle."""
    return mean(time, values, stop - period, stop) - mean(time, values, start, start + period)


def t90(time, vout, period, final_cycles, vcoil, gate_edges):
    """Time to 90% of the final output, or None when the final value is not an active one."""
    start, stop = last_cycles(time, period, final_cycles)
    final = mean(time, vout, start, stop)
    if final < 0.85 * vcoil:
        return None, final
    for edges in gate_edges:
        fewest, _ = closings_per_cycle(edges, start, period, final_cycles)
        if fewest < 1:
            return None, final
    averaged = cycle_mean(time, vout, period)
    reached = np.nonzero(averaged >= 0.9 * final)[0]
    if reached.size == 0:
        return None, final
    return float(time[reached[0]]), final


def settle_time(time, values, live, tolerance=0.1):
    """First time after which the values stay within tolerance of live until the end, or None."""
    outside = np.abs(values - live) > tolerance * abs(live)
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


# figures of each bench

def report(name, value):
    print(f"{name} = {value:.6g}")


def bench_pce(folder, cycles, gates):
    waves = read_waves(os.path.join(folder, "pce.txt"))
    params = read_params(os.path.join(folder, "params.txt"))
    figures = steady_state(waves, params, cycles)
    print(f"steady state over the last {cycles} cycles: drift {figures['drift_mv']:.3f} mV, "
          f"input {figures['pin_mw']:.4f} mW, output {figures['pout_mw']:.4f} mW")
    if figures["drift_mv"] >= 2.0:
        raise MeasureError(f"the output moved {figures['drift_mv']:.2f} mV over the window, not settled")
    report("drift_mv", figures["drift_mv"])
    for name in ("pce_pct", "vcr", "reverse_pct", "ictl_ua"):
        report(name, figures[name])

    # time the closings of both high-side switches
    period = 1.0 / params["freq_hz"]
    time = column(waves, "time")
    vout = column(waves, "v(store)")
    start, stop = last_cycles(time, period, cycles)
    current = column(waves, "i(vmout)")
    overdrive, delay, conduction, delay_off, current_off = [], [], [], [], []
    for gate, terminal in zip(gates, ("v(acp)", "v(acn)")):
        gate_wave = column(waves, f"v(xdut.{gate})")
        gate_overdrive, gate_delay, gate_conduction = closing_figures(
            time, column(waves, terminal), vout, gate_wave, start, stop, period)
        print(f"{gate.upper()}: {gate_overdrive.size} closings, overdrive {1e3 * np.mean(gate_overdrive):.1f} mV, "
              f"conduction {1e9 * np.mean(gate_conduction):.2f} ns")
        overdrive.append(gate_overdrive)
        delay.append(gate_delay)
        conduction.append(gate_conduction)

        # time each opening against the terminal's fall through VOUT
        gate_delay_off, gate_current = opening_figures(
            time, column(waves, terminal), vout, gate_wave, current, start, stop, period)
        print(f"{gate.upper()}: {gate_delay_off.size} openings, {1e9 * np.mean(gate_delay_off):.2f} ns after the "
              f"terminal fell through VOUT, {1e3 * np.mean(gate_current):.2f} mA through the switch")
        delay_off.append(gate_delay_off)
        current_off.append(gate_current)

    # average each switch, then the two switches
    report("overdrive_on_mv", 1e3 * float(np.mean([np.mean(values) for values in overdrive])))
    report("overdrive_on_max_mv", 1e3 * float(max(np.max(values) for values in overdrive)))
    report("delay_on_ns", 1e9 * float(np.mean([np.mean(values) for values in delay])))
    report("conduction_ns", 1e9 * float(np.mean([np.mean(values) for values in conduction])))
    report("delay_off_ns", 1e9 * float(np.mean([np.mean(values) for values in delay_off])))
    report("delay_off_max_ns", 1e9 * float(max(np.max(values) for values in delay_off)))
    report("i_off_ma", 1e3 * float(np.mean([np.mean(values) for values in current_off])))
    report("i_off_min_ma", 1e3 * float(min(np.min(values) for values in current_off)))


GATES_FAST = ("gp1f", "gp1s", "gp2f", "gp2s")
GATES_SLOW = ("gp1s", "gp2s")


def load_run(folder, waves_name, params_name="params.txt"):
    waves = read_waves(os.path.join(folder, waves_name))
    params = read_params(os.path.join(folder, params_name))
    return waves, params, 1.0 / params["freq_hz"], column(waves, "time")


def gate_closings(waves, gate):
    time = column(waves, "time")
    return falling_edges(time, column(waves, f"v(xdut.{gate})"), 0.5 * column(waves, "v(vddc)"))


SETTLED_SHARE = 0.01


def bench_startup(folder, final_cycles):
    waves, params, period, time = load_run(folder, "startup.txt")
    vout = column(waves, "v(store)")
    wake = column(waves, "v(xdut.wake)")
    supply = column(waves, "v(vddc)")

    # report the passive plateau and the rail at the first driven closing
    t_wake = wake_time(time, wake, supply)
    if t_wake is not None:
        averaged = cycle_mean(time, vout, period)
        plateau = float(np.interp(t_wake, time, np.nan_to_num(averaged)))
        driven = [edges[edges > t_wake] for edges in (gate_closings(waves, g) for g in GATES_FAST)]
        firsts = [float(edges[0]) for edges in driven if edges.size]
        print(f"WAKE rose at {1e6 * t_wake:.3f} us on a passive plateau of {plateau:.3f} V")
        report("t_wake_us", 1e6 * t_wake)
        report("plateau_v", plateau)
        if firsts:
            report("v_first_drive_v", float(np.interp(min(firsts), time, vout)))
    else:
        print("WAKE is low at the end of the run")

    start, stop = last_cycles(time, period, final_cycles)
    if not wake_held(time, wake, supply, start, stop):
        print(f"WAKE was not held high over the last {final_cycles} cycles, so no t90_us")
        return

    # refuse a final window in which the output still rises or falls
    drift = window_drift(time, vout, period, start, stop)
    report("final_drift_mv", 1e3 * drift)
    if abs(drift) >= SETTLED_SHARE * mean(time, vout, start, stop):
        print(f"the output moved {1e3 * drift:.1f} mV over the last {final_cycles} cycles, "
              f"{100 * SETTLED_SHARE:.0f}% of its mean or more, so the start-up has not ended and no t90_us")
        return
    edges = [gate_closings(waves, gate) for gate in GATES_FAST]
    rise, final = t90(time, vout, period, final_cycles, params["vcoil_v"], edges)
    report("final_v", final)
    if rise is None:
        print(f"final output {final:.3f} V is not an active one (at least {0.85 * params['vcoil_v']:.3f} V "
              "with every driven gate closing in every cycle), so no t90_us")
        return
    report("t90_us", 1e6 * rise)


def bench_function(folder, cycles):
    for name, gates in (("fast", GATES_FAST), ("slow", GATES_SLOW)):
        waves, params, period, time = load_run(folder, f"function_{name}.txt", f"params_{name}.txt")
        start, stop = last_cycles(time, period, cycles + 1)
        if not wake_held(time, column(waves, "v(xdut.wake)"), column(waves, "v(vddc)"), start, stop):
            print(f"{name} range: WAKE was not held high over the window, so no closings are counted")
            continue
        for gate in gates:
            fewest, most = closings_per_cycle(gate_closings(waves, gate), start, period, cycles + 1)
            print(f"{name} range, {gate.upper()}: {fewest} to {most} closings per cycle")
            report("pulses_per_cycle", fewest)
            report("pulses_per_cycle", most)
        if name == "slow":
            extra = [gate_closings(waves, gate) for gate in ("gp1f", "gp2f")]
            count = sum(int(np.count_nonzero((e >= start) & (e < stop))) for e in extra)
            report("gf_closings_slow", count)


def bench_ref_startup(folder):
    for name in ("fast", "slow"):
        live = read_params(os.path.join(folder, f"live_{name}.txt"))["iu_live_a"]
        report(f"iu_live_{name}_ua", 1e6 * live)
        if live < 0.025e-6:
            print(f"{name} range: the live operating point carries {1e6 * live:.4f} uA, no live state found")
            continue
        short = read_waves(os.path.join(folder, f"ramp2_{name}.txt"))
        long = read_waves(os.path.join(folder, f"ramp100_{name}.txt"))
        long_end = float(column(long, "i(vrep)")[-1])
        report(f"iu_end_100us_{name}_ua", 1e6 * long_end)
        if abs(long_end - live) > 0.1 * abs(live):
            print(f"{name} range: the 100 us ramp ends {1e6 * long_end:.4f} uA against {1e6 * live:.4f} uA live")
            continue
        settled = settle_time(column(short, "time"), column(short, "i(vrep)"), live)
        if settled is None:
            print(f"{name} range: the 2 us ramp does not end within 10% of the live current")
            continue
        report("start_us", 1e6 * settled)


def bench_control_wake(folder, cycles):
    waves, params, period, time = load_run(folder, "control_wake.txt")
    supply = column(waves, "v(vddc)")
    wake = column(waves, "v(wake)")

    # find WAKE and read the rail and the unit current there
    t_wake = wake_time(time, wake, supply)
    if t_wake is None:
        raise MeasureError("WAKE is low at the end of the run")
    report("wake_v", float(np.interp(t_wake, time, supply)))
    report("iu_at_wake_ua", 1e6 * float(np.interp(t_wake, time, column(waves, "i(vrep)"))))

    # count closings in the cycles just after WAKE
    start = t_wake + period
    stop = start + (cycles + 1) * period
    if stop > time[-1]:
        raise MeasureError(f"fewer than {cycles + 1} cycles after WAKE")
    if not wake_held(time, wake, supply, start, stop):
        raise MeasureError("WAKE fell again after it rose")
    for gate in ("gp1f", "gp1s"):
        edges = falling_edges(time, column(waves, f"v({gate})"), 0.5 * supply)
        fewest, most = closings_per_cycle(edges, start, period, cycles + 1)
        print(f"{gate.upper()} after WAKE: {fewest} to {most} closings per cycle")
        report("closings_at_wake", fewest)
        report("closings_at_wake", most)

    # time each opening of GP1F against ACP falling through the rail
    crossings = falling_edges(time, column(waves, "v(acp)"), supply)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if crossings.size == 0:
        raise MeasureError("ACP never fell through the rail after WAKE")
    rises = rising_edges(time, column(waves, "v(gp1f)"), 0.5 * supply)
    for delay in net_turn_off(crossings, rises, period):
        report("net_off_at_wake_ns", 1e9 * delay)


def bench_wrong_range(folder, cycles):
    waves, params, period, time = load_run(folder, "pce.txt")

    # print the efficiency with its drift, because a wrong range may not settle in a short run
    figures = steady_state(waves, params, cycles)
    for name in ("drift_mv", "pce_pct", "vcr", "reverse_pct", "ictl_ua"):
        report(name, figures[name])

    # count the closings of every gate and time both sides closed together
    start, stop = last_cycles(time, period, cycles)
    for gate in GATES_FAST:
        fewest, most = closings_per_cycle(gate_closings(waves, gate), start, period, cycles)
        print(f"{gate.upper()}: {fewest} to {most} closings per cycle")
        report(f"closings_min_{gate}", fewest)
        report(f"closings_max_{gate}", most)
    both = overlap_time(side_closed(time, waves, 1), side_closed(time, waves, 2), start, stop, 0.02e-9)
    report("both_closed_ns", 1e9 * both)


def after_field(waves, params, settle_cycles):
    """Charge drawn back out of the store through the bridge, and gate closings, once the tank has died."""
    period = 1.0 / params["freq_hz"]
    time = column(waves, "time")
    start = params["tcut_s"] + settle_cycles * period
    stop = float(time[-1])
    if stop - start < period:
        raise MeasureError("less than one cycle after the tank has died")
    _, reverse = signed_charges(time, column(waves, "i(vmout)"), start, stop)
    load = integral(time, column(waves, "v(store)"), start, stop) / params["rload_ohm"]
    supply = column(waves, "v(store)")
    closings = 0
    for gate in GATES_FAST:
        edges = falling_edges(time, column(waves, f"v(xdut.{gate})"), 0.5 * supply)
        closings += int(np.count_nonzero((edges >= start) & (edges < stop)))
    return 100 * reverse / load, closings


def bench_field_removed(folder, settle_cycles):
    for name in ("fast", "slow"):
        waves, params, _, _ = load_run(folder, f"removed_{name}.txt", f"params_{name}.txt")
        reverse_pct, closings = after_field(waves, params, settle_cycles)
        print(f"{name} range: {reverse_pct:.3g}% of the load's charge back through the bridge, "
              f"{closings} gate closings after the field")
        report(f"reverse_after_field_{name}_pct", reverse_pct)
        report(f"closings_after_field_{name}", closings)


# the terminals of each bridge device: drain, gate, source, body
BRIDGE_DEVICES = {
    "mp1f": ("v(vout)", "v(xdut.gp1f)", "v(acp)", "v(vout)"),
    "mp1s": ("v(vout)", "v(xdut.gp1s)", "v(acp)", "v(vout)"),
    "mp2f": ("v(vout)", "v(xdut.gp2f)", "v(acn)", "v(vout)"),
    "mp2s": ("v(vout)", "v(xdut.gp2s)", "v(acn)", "v(vout)"),
    "mn1": ("v(acp)", "v(acn)", "0", "0"),
    "mn2": ("v(acn)", "v(acp)", "0", "0"),
}


def device_voltages(waves, start=0.0):
    """Largest voltage between any two terminals of each bridge device from start on."""
    time = column(waves, "time")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples after {start:.4g} s")

    def node(name):
        return np.zeros(np.count_nonzero(inside)) if name == "0" else column(waves, name)[inside]

    largest = {}
    for device, terminals in BRIDGE_DEVICES.items():
        values = [node(name) for name in terminals]
        largest[device] = max(float(np.max(np.abs(a - b))) for i, a in enumerate(values) for b in values[i + 1:])
    return largest


def bench_device_voltages(folder):
    """Worst over the second half of each run, and over the whole run with the control's start into a charged store."""
    worst, worst_run = 0.0, 0.0
    for name in ("fast", "slow"):
        waves = read_waves(os.path.join(folder, f"voltages_{name}.txt"))
        time = column(waves, "time")
        for device, value in device_voltages(waves, 0.5 * float(time[-1])).items():
            report(f"v_{device}_{name}_v", value)
            worst = max(worst, value)
        worst_run = max(worst_run, max(device_voltages(waves).values()))
    report("v_device_max_v", worst)
    report("v_device_max_run_v", worst_run)
def wake_rise_and_falls(time, wake, supply, least_rail):
    """First rise of WAKE on a rail of at least least_rail, and the number of falls after it.

    Below that rail WAKE can follow part of the rail before the reference holds it low, so only a rise on a
    working rail counts.
    """
    high = wake > 0.5 * supply
    counted = high & (supply >= least_rail)
    if not np.any(counted):
        return None, 0
    first = int(np.argmax(counted))
    after = high[first:]
    falls = int(np.count_nonzero(after[:-1] & ~after[1:]))
    return float(time[first]), falls


def overlap_time(first, second, start, stop, step):
    """Time within start to stop in which both boolean functions of the samples hold, on a uniform grid."""
    grid = np.arange(start, stop, step)
    if grid.size < 2:
        raise MeasureError("window too short for the overlap")
    both = first(grid) & second(grid)
    return float(np.count_nonzero(both) * step)


def side_closed(time, waves, side):
    """Function of time that is true while either gate of one high-side switch is below half the rail."""
    supply = column(waves, "v(vddc)")
    lowest = np.minimum(column(waves, f"v(xdut.gp{side}f)"), column(waves, f"v(xdut.gp{side}s)"))
    margin = lowest - 0.5 * supply
    return lambda grid: np.interp(grid, time, margin) < 0


WAKE_LEAST_RAIL = 0.8


def bench_wake_hold(folder, cycles):
    waves, params, period, time = load_run(folder, "wake.txt")
    supply = column(waves, "v(vddc)")

    # find the first wake-up on a working rail and count the falls after it
    t_rise, falls = wake_rise_and_falls(time, column(waves, "v(xdut.wake)"), supply, WAKE_LEAST_RAIL)
    if t_rise is None:
        raise MeasureError(f"WAKE never rose on a rail of {WAKE_LEAST_RAIL} V or more")
    print(f"WAKE rose at {1e6 * t_rise:.3f} us on a {np.interp(t_rise, time, supply):.3f} V rail, "
          f"then fell {falls} times")
    report("t_wake_us", 1e6 * t_rise)
    report("wake_rail_v", float(np.interp(t_rise, time, supply)))
    report("wake_falls", falls)

    # count the closings of every gate from the cycle after WAKE to the end
    start = t_rise + period
    whole = int(math.floor((time[-1] - start) / period + 1e-9))
    if whole < cycles:
        raise MeasureError(f"only {whole} cycles after WAKE, {cycles} needed")
    for gate in GATES_FAST:
        fewest, most = closings_per_cycle(gate_closings(waves, gate), start, period, whole)
        print(f"{gate.upper()} after WAKE: {fewest} to {most} closings per cycle over {whole} cycles")
        report("closings_after_wake", fewest)
        report("closings_after_wake", most)


def range_run_figures(waves, period, start, stop):
    time = column(waves, "time")
    both = overlap_time(side_closed(time, waves, 1), side_closed(time, waves, 2), start, stop, 0.02e-9)
    cycles = int(math.floor((stop - start) / period + 1e-9))
    most = {gate: closings_per_cycle(gate_closings(waves, gate), start, period, cycles)[1] for gate in GATES_FAST}
    t, wake = _clip_to(time, column(waves, "v(xdut.wake)"), start, stop)
    _, supply = _clip_to(time, column(waves, "v(vddc)"), start, stop)
    high = wake > 0.5 * supply
    falls = int(np.count_nonzero(high[:-1] & ~high[1:]))
    return both, most, falls


def bench_range_switch(folder):
    for name, label in (("switch", "RANGE switched"), ("low", "RANGE held low")):
        waves, _, period, time = load_run(folder, f"range_{name}.txt", f"params_{name}.txt")

        # skip the first five cycles, in which the preset tank and store settle
        start = 5 * period
        stop = math.floor(time[-1] / period + 1e-9) * period
        both, most, falls = range_run_figures(waves, period, start, stop)
        print(f"{label}: both sides closed for {1e9 * both:.2f} ns, WAKE fell {falls} times, most closings per "
              "cycle " + ", ".join(f"{gate.upper()} {count}" for gate, count in most.items()))
        suffix = "" if name == "switch" else "_low"
        report(f"both_closed{suffix}_ns", 1e9 * both)
        report(f"closings_max{suffix}", max(most.values()))
        report(f"wake_falls{suffix}", falls)
        if name == "low":
            report("gf_closings_low", max(most["gp1f"], most["gp2f"]))


def bench_charged_store(folder, window=5e-6, settle=5e-9, width=10e-9):
    waves = read_waves(os.path.join(folder, "charged_store.txt"))
    params = read_params(os.path.join(folder, "params.txt"))
    time = column(waves, "time")
    store = column(waves, "i(vcap)")
    control = column(waves, "i(vctl)") - column(waves, "i(vmout)")
    load = column(waves, "v(store)") / params["rload_ohm"]
    if time[0] > 1e-9 or time[-1] < window - 1e-12:
        raise MeasureError(f"the run covers {1e6 * time[0]:.3f} to {1e6 * time[-1]:.3f} us, "
                           f"not 0 to {1e6 * window:.3f} us")

    # report the store's current and the IP's share of it
    first = float(time[0])
    inside = (time >= settle) & (time <= window)
    report("i_store_mean_ma", 1e3 * mean(time, store, first, window))
    report("i_store_peak_ma", 1e3 * float(np.max(store[inside])))
    report("i_load_mean_ma", 1e3 * mean(time, load, first, window))
    report("i_ip_mean_ua", 1e6 * mean(time, control, first, window))
    report("i_ip_peak_ua", 1e6 * float(np.max(control[inside])))
    averaged = cycle_mean(time, control, width)
    report("i_ip_peak_10ns_ua", 1e6 * float(np.nanmax(averaged[time <= window])))
    print(f"store at {1e6 * window:.1f} us: {np.interp(window, time, column(waves, 'v(store)')):.3f} V")


# comparator testbench

def single_edge(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} {what} between {1e9 * start:.2f} ns and {1e9 * stop:.2f} ns, 1 expected")
    return float(inside[0])


def switching_delays(time, diff, out, gate, half, start, stop):
    """Delays of OUT and of the gate after the input difference crosses zero, within one cycle, in s.

    The input must rise through zero and then fall through zero. OUT must rise once and fall once after, and
    the gate must close (fall through half) once and open once after, all within the cycle.
    """
    if np.interp(start, time, gate) < half or np.interp(start, time, out) > half:
        raise MeasureError(f"the switch is not open at the start of the cycle at {1e9 * start:.2f} ns")
    rise = single_edge(rising_edges(time, diff, 0.0), start, stop, "rises of INP through INN")
    fall = single_edge(falling_edges(time, diff, 0.0), rise, stop, "falls of INP through INN after its rise")
    out_rise = single_edge(rising_edges(time, out, half), start, stop, "rises of OUT")
    out_fall = single_edge(falling_edges(time, out, half), out_rise, stop, "falls of OUT after its rise")
    closing = single_edge(falling_edges(time, gate, half), start, stop, "closings of the gate")
    opening = single_edge(rising_edges(time, gate, half), closing, stop, "openings of the gate after its closing")
    if closing >= fall:
        raise MeasureError(f"the gate closed at {1e9 * closing:.2f} ns, after INP fell back through INN")
    return {
        "net_on": out_rise - rise,
        "net_on_gate": closing - rise,
        "net_off": out_fall - fall,
        "net_off_gate": opening - fall,
    }


def trip_points(time, diff, out, half, top):
    """Input difference at the first rise of OUT while the input ramps up to top and at its first fall on the way
    down, in V, and the number of edges of OUT on the ramp.

    OUT of the slow comparator toggles a few times near its trip points on a slow ramp, so the first edge of each
    direction is taken.
    """
    rises = rising_edges(time, out, half)
    falls = falling_edges(time, out, half)
    up = rises[rises < top]
    down = falls[falls > top]
    if out[0] > half or np.interp(top, time, out) < half or out[-1] > half or up.size == 0 or down.size == 0:
        raise MeasureError("OUT did not start low, rise on the way up, stay high at the top of the ramp and fall "
                           "on the way down")
    return float(np.interp(up[0], time, diff)), float(np.interp(down[0], time, diff)), rises.size + falls.size


def bench_comparator_delay(folder):
    params = read_params(os.path.join(folder, "params.txt"))
    half = 0.5 * param(params, "vdd_v")

    # time the last fast cycle and average the supply over one period before its end
    waves = read_waves(os.path.join(folder, "delay_fast.txt"))
    time = column(waves, "time")
    period = param(params, "period_fast_s")
    start = (param(params, "cycles_fast") - 1) * period
    if time[-1] - period < time[0] or start >= time[-1]:
        raise MeasureError(f"the fast run ends at {1e9 * time[-1]:.2f} ns, before its last cycle")
    diff = column(waves, "v(inpf)") - column(waves, "v(innf)")
    fast = switching_delays(time, diff, column(waves, "v(outf)"), column(waves, "v(gff)"), half, start, time[-1])
    i_fast = -mean(time, column(waves, "i(vddf)"), time[-1] - period, time[-1])
    unit = mean(time, column(waves, "i(vunit)"), time[-1] - period, time[-1])

    # time the slow cycle from its trough
    waves = read_waves(os.path.join(folder, "delay_slow.txt"))
    time = column(waves, "time")
    start = param(params, "start_slow_s")
    stop = start + param(params, "period_slow_s")

    # allow for the six digits that ngspice gives the parameters
    if stop > time[-1] + 1e-4 * param(params, "period_slow_s"):
        raise MeasureError(f"the slow run ends at {1e6 * time[-1]:.3f} us, before {1e6 * stop:.3f} us")
    stop = min(stop, float(time[-1]))
    diff = column(waves, "v(inps)") - column(waves, "v(inns)")
    slow = switching_delays(time, diff, column(waves, "v(outs)"), column(waves, "v(gss)"), half, start, stop)
    i_slow = -mean(time, column(waves, "i(vdds)"), start, stop)

    # read both trip points of each range on its ramp
    waves = read_waves(os.path.join(folder, "trip.txt"))
    time = column(waves, "time")
    ramp = param(params, "ramp_time_s")
    trips = {}
    for name, start, inp, inn, out in (("fast", param(params, "fast_from_s"), "v(inpf)", "v(innf)", "v(outf)"),
                                       ("slow", param(params, "slow_from_s"), "v(inps)", "v(inns)", "v(outs)")):
        if time[-1] < start + (2 - 1e-4) * ramp:
            raise MeasureError(f"the trip-point run ends at {1e6 * time[-1]:.3f} us, before the {name} ramp")
        diff = column(waves, inp) - column(waves, inn)
        trips[name] = trip_points(time, diff, column(waves, out), half, start + ramp)

    print(f"unit current from the reference {1e6 * unit:.4f} uA")
    report("iu_ua", 1e6 * unit)
    for name, delays, current in (("fast", fast, i_fast), ("slow", slow, i_slow)):
        close, open_, edges = trips[name]
        print(f"{name} range: trip points {1e3 * close:.1f} mV closing and {1e3 * open_:.1f} mV opening "
              f"({edges} edges of OUT on the ramp), "
              f"gate closed {1e9 * delays['net_on_gate']:.3f} ns and opened {1e9 * delays['net_off_gate']:.3f} ns "
              "after INP crossed INN")
        report(f"vos_close_{name}_mv", 1e3 * close)
        report(f"vos_open_{name}_mv", 1e3 * open_)
        for figure, value in delays.items():
            report(f"{figure}_{name}_ns", 1e9 * value)
        report(f"i_{name}_ua", 1e6 * current)


def pce_gates(text):
    gates = text.split(",")
    if len(gates) != 2:
        raise MeasureError(f"--gates takes two gates, not '{text}'")
    return gates


BENCHES = {
    "pce": lambda args: bench_pce(args.dir, args.cycles, pce_gates(args.gates)),
    "startup": lambda args: bench_startup(args.dir, args.cycles),
    "function": lambda args: bench_function(args.dir, args.cycles),
    "ref_startup": lambda args: bench_ref_startup(args.dir),
    "control_wake": lambda args: bench_control_wake(args.dir, args.cycles),
    "wake_hold": lambda args: bench_wake_hold(args.dir, args.cycles),
    "range_switch": lambda args: bench_range_switch(args.dir),
    "charged_store": lambda args: bench_charged_store(args.dir),
    "wrong_range": lambda args: bench_wrong_range(args.dir, args.cycles),
    "field_removed": lambda args: bench_field_removed(args.dir, args.cycles),
    "device_voltages": lambda args: bench_device_voltages(args.dir),
    "comparator_delay": lambda args: bench_comparator_delay(args.dir),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a violin-bridge testbench run")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--gates", default="gp1f,gp2f", help="the gates on ACP and on ACN that pce times")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
