"""Comparator of violin-bridge: its laws, offsets and delay

Each high-side switch is closed by an NMOS differential-pair comparator (INP on the switch's terminal, INN on
VOUT) whose differential current charges the output node of its first stage. The input is
Vdm = v(terminal) - v(VOUT) - Vos, with Vos the trip point of the present state of the switch (vos_open_v while
it is open, vos_closed_v while it is closed; positive means the terminal above VOUT).

- Slow range, weak inversion: I1 - I2 = Ib tanh(kappa Vdm / (2 UT)), UT = k T / q at the corner's temperature.
- Fast range, strong inversion: I1 - I2 = Ib (Vdm / Vov) sqrt(1 - (Vdm / (2 Vov))^2) for |Vdm| < sqrt(2) Vov,
  and +-Ib beyond, where the law reaches +-Ib exactly.
- Delay: after Vdm crosses zero towards the other state, the first stage's node gathers the charge
  q(t) = integral of (I1 - I2) dt (positive towards the other state, held at zero while the current pushes it
  back against its rail). The gain stage decides once q reaches Q_trip, and the switch changes state a fixed
  t_fixed later (t_on_s for a closing, t_off_s for an opening). With the current saturated at Ib the switching
  takes Q_trip / Ib + t_fixed.
"""

import math

import numpy as np
from scipy.optimize import brentq

BOLTZMANN_OVER_Q = 8.617333262e-5
SQRT2 = math.sqrt(2.0)

# comparator bench: the fast input wave and the slope of the slow one where it crosses INN
BENCH_FAST = {"period_s": 1 / 6.78e6, "slope_rise": 30e6, "peak_v": 0.18, "conducting_v": 0.13,
              "step_time_s": 0.5e-9, "slope_fall": 16e6, "trough_v": -0.05, "slope_return": 60e6}
BENCH_SLOW_SLOPE = 0.3e6


class ComparatorError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def tanh_current(vdm, ib, kappa, ut):
    """Differential current of a pair in weak inversion, in A."""
    return ib * np.tanh(kappa * np.asarray(vdm, dtype=float) / (2 * ut))


def square_root_current(vdm, ib, vov):
    """Differential current of a square-law pair, clipped at +-Ib from |Vdm| = sqrt(2) Vov on, in A."""
    x = np.asarray(vdm, dtype=float) / vov
    inside = np.abs(x) < SQRT2
    core = ib * x * np.sqrt(np.clip(1 - 0.25 * x * x, 0.0, None))
    return np.where(inside, np.clip(core, -ib, ib), np.sign(x) * ib)


def differential_current(vdm, comp, temp_c):
    """I1 - I2 of the comparator's pair for the input Vdm (offset already taken off), in A."""
    if comp["law"] == "tanh":
        return tanh_current(vdm, comp["ib_a"], comp["kappa"], thermal_voltage(temp_c))
    if comp["law"] == "square_root":
        return square_root_current(vdm, comp["ib_a"], comp["vov_v"])
    raise ComparatorError(f"unknown law {comp['law']!r}")


def law_function(comp, temp_c):
    """The same law as a function of one float, for the circuit's time steps."""
    ib = comp["ib_a"]
    if comp["law"] == "tanh":
        scale = comp["kappa"] / (2 * thermal_voltage(temp_c))
        return lambda vdm: ib * math.tanh(scale * vdm)
    if comp["law"] == "square_root":
        vov = comp["vov_v"]

        def square_root(vdm):
            x = vdm / vov
            if x >= SQRT2:
                return ib
            if x <= -SQRT2:
                return -ib
            return max(-ib, min(ib, ib * x * math.sqrt(1 - 0.25 * x * x)))
        return square_root
    raise ComparatorError(f"unknown law {comp['law']!r}")


def _fold_share(ib, i_fold_inp, i_fold_inn):
    share = (i_fold_inp - i_fold_inn) / ib
    if not -1 < share < 1:
        raise ComparatorError(f"a folding imbalance of {i_fold_inp - i_fold_inn:.3g} A takes the whole "
                              f"{ib:.3g} A tail to one side, so the pair has no trip point")
    return share


def offset_square_root(vov, width_ratio, ib=1.0, i_fold_inp=0.0, i_fold_inn=0.0):
    """Trip point v(INP) - v(INN) of a strong-inversion pair, in V.

    width_ratio is W(INN device) / W(INP device), vov the overdrive of the INN device carrying half the tail,
    and the folding currents are those fed to the INP and INN drains. The output balances where
    I1 - I2 = i_fold_inp - i_fold_inn = d Ib, so with I = (beta / 2) (Vgs - Vt)^2 on each side

        Vos = Vov (sqrt(r (1 + d)) - sqrt(1 - d)),

    which is Vov (sqrt(r) - 1) at equal folding currents and zero at r = 1.
    """
    if width_ratio <= 0 or vov <= 0:
        raise ComparatorError("the width ratio and the overdrive must be positive")
    d = _fold_share(ib, i_fold_inp, i_fold_inn)
    return vov * (math.sqrt(width_ratio * (1 + d)) - math.sqrt(1 - d))


def offset_tanh(kappa, temp_c, width_ratio, ib=1.0, i_fold_inp=0.0, i_fold_inn=0.0):
    """Trip point v(INP) - v(INN) of a weak-inversion pair, in V.

    With I proportional to W exp(kappa Vgs / UT) on each side and the output balanced at I1 - I2 = d Ib,

        Vos = n UT ln(r (1 + d) / (1 - d)),  n = 1 / kappa,

    which is n UT ln r at equal folding currents and zero at r = 1.
    """
    if width_ratio <= 0 or kappa <= 0:
        raise ComparatorError("the width ratio and the slope factor must be positive")
    d = _fold_share(ib, i_fold_inp, i_fold_inn)
    return thermal_voltage(temp_c) / kappa * math.log(width_ratio * (1 + d) / (1 - d))


def saturated_delay(comp, t_fixed):
    """Switching time after the crossing for an input that saturates the pair at once, in s."""
    return comp["q_trip_c"] / comp["ib_a"] + t_fixed


def _rise_time(q0, i0, i1, h, q_trip):
    """Time within a piece of rising charge (current i0..i1 >= 0, linear) at which q0 reaches q_trip."""
    need = q_trip - q0
    if need <= 0:
        return 0.0
    disc = i0 * i0 + 2 * (i1 - i0) / h * need
    return min(h, 2 * need / (i0 + math.sqrt(max(disc, 0.0))))


class FirstStage:
    """Charge on the first stage's output node towards the trip point, advanced step by step.

    The current is taken linear over each step. The node gathers charge while the current is positive and
    gives it back while it is negative, and it never goes below zero, where it rests against its rail.
    """

    def __init__(self, q_trip):
        self.q_trip = q_trip
        self.q = 0.0

    def advance(self, i0, i1, h):
        """Advance over a step of length h with the current going from i0 to i1 (positive towards the trip).

        Returns the time within the step at which the stage decides, or None.
        """
        # split the step where the current changes sign
        pieces = [(0.0, h, i0, i1)]
        if i0 * i1 < 0:
            cut = h * i0 / (i0 - i1)
            pieces = [(0.0, cut, i0, 0.0), (cut, h, 0.0, i1)]
        q = self.q
        for start, stop, ja, jb in pieces:
            width = stop - start
            if ja > 0 or jb > 0:
                gained = q + 0.5 * (ja + jb) * width
                if gained >= self.q_trip:
                    return start + _rise_time(q, ja, jb, width, self.q_trip)
                q = gained
            else:
                q = max(0.0, q + 0.5 * (ja + jb) * width)
        self.q = q
        return None

    def reset(self):
        self.q = 0.0


def _charge_pieces(time, vdm, comp, temp_c, direction):
    """The input's steps split where the current changes sign, with the node's charge before and after each.

    Every step k gives the pieces 2k and 2k + 1 (the second of zero width where the current keeps its sign),
    so that every piece moves the charge one way. The charge is the running integral reflected at zero.
    """
    time = np.asarray(time, dtype=float)
    vdm = np.asarray(vdm, dtype=float)
    if time.ndim != 1 or time.shape != vdm.shape or time.size < 2:
        raise ComparatorError("the input needs matching time and voltage samples, two or more")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(vdm)) or not np.all(np.isfinite(time)):
        raise ComparatorError("the input's time runs backwards or a sample is not finite")
    current = direction * differential_current(vdm, comp, temp_c)
    i0, i1, t0, h = current[:-1], current[1:], time[:-1], np.diff(time)
    cross = i0 * i1 < 0
    cut = np.where(cross, h * i0 / np.where(cross, i0 - i1, 1.0), h)
    start = np.column_stack([t0, t0 + cut]).ravel()
    width = np.column_stack([cut, h - cut]).ravel()
    ja = np.column_stack([i0, np.where(cross, 0.0, i1)]).ravel()
    jb = np.column_stack([np.where(cross, 0.0, i1), i1]).ravel()
    total = np.cumsum(0.5 * (ja + jb) * width)
    q_after = total - np.minimum(np.minimum.accumulate(total), 0.0)
    q_before = np.concatenate(([0.0], q_after[:-1]))
    return start, width, ja, jb, q_before, q_after


def trip_charge(time, vdm, comp, temp_c, direction=1):
    """Charge on the first stage's node at each sample of an input, held at zero against its rail, in C."""
    q_after = _charge_pieces(time, vdm, comp, temp_c, direction)[5]
    return np.concatenate(([0.0], q_after[1::2]))


def decision_instant(time, vdm, comp, temp_c, direction=1):
    """Instant at which the first stage reaches Q_trip on a sampled input Vdm(t), in s.

    direction is +1 for a closing (Vdm rising through zero) and -1 for an opening (Vdm falling through zero).
    The current is taken linear between samples, as FirstStage takes it over a step. Raises ComparatorError
    when the input never takes the node to its trip point.
    """
    start, width, ja, jb, q_before, q_after = _charge_pieces(time, vdm, comp, temp_c, direction)
    q_trip = comp["q_trip_c"]
    hits = np.nonzero((width > 0) & ((ja > 0) | (jb > 0)) & (q_after >= q_trip))[0]
    if hits.size == 0:
        raise ComparatorError("the input never takes the first stage to its trip charge")
    k = hits[0]
    return float(start[k] + _rise_time(q_before[k], ja[k], jb[k], width[k], q_trip))


def switching_instant(time, vdm, comp, temp_c, t_fixed, direction=1):
    """Instant at which the switch changes state on a sampled input Vdm(t): decision plus t_fixed, in s."""
    return decision_instant(time, vdm, comp, temp_c, direction) + t_fixed


def fit_delay(waves, comp, temp_c):
    """Q_trip and t_fixed from the switching instants measured on two known input waves.

    waves holds two (time, vdm, instant, direction) tuples that share one t_fixed. The charge is found where
    the difference of the two modelled decision instants equals the difference of the measured ones.
    Returns (q_trip_c, t_fixed_s); raises ComparatorError when no charge fits.
    """
    if len(waves) != 2:
        raise ComparatorError(f"the fit takes two waves, not {len(waves)}")
    (ta, va, ia, da), (tb, vb, ib_, db) = waves

    # bound the charge by what both waves can deliver
    reach = min(float(np.max(trip_charge(ta, va, comp, temp_c, da))),
                float(np.max(trip_charge(tb, vb, comp, temp_c, db))))
    if reach <= 0:
        raise ComparatorError("a wave never drives the first stage towards its trip point")

    def gap(q):
        trial = dict(comp, q_trip_c=q)
        return (decision_instant(ta, va, trial, temp_c, da) - decision_instant(tb, vb, trial, temp_c, db)
                - (ia - ib_))

    # find a sign change on a grid of charges, then the root
    grid = reach * np.logspace(-6, 0, 61)[:-1]
    values = [gap(q) for q in grid]
    for k in range(len(grid) - 1):
        if values[k] == 0:
            q = grid[k]
            break
        if values[k] * values[k + 1] < 0:
            q = brentq(gap, grid[k], grid[k + 1], xtol=1e-12 * reach, rtol=1e-12)
            break
    else:
        raise ComparatorError("no trip charge makes the two modelled delays differ as the measured ones do")
    t_fixed = ia - decision_instant(ta, va, dict(comp, q_trip_c=q), temp_c, da)
    if t_fixed < 0:
        raise ComparatorError(f"the fit gives a negative fixed delay ({t_fixed:.3g} s)")
    return float(q), float(t_fixed)


def bench_wave_fast(vdd, points_per_ns=50):
    """INP - INN of the comparator bench's fast run over one period, with its rise and fall through zero.

    INP starts at 0 V, rises at 30 mV/ns to 180 mV above INN, drops to 130 mV in 0.5 ns as the switch would
    close, falls at 16 mV/ns to 50 mV below INN and returns to 0 V at 60 mV/ns. Returns (time, diff, rise, fall).
    """
    b = BENCH_FAST
    t_peak = (vdd + b["peak_v"]) / b["slope_rise"]
    t_conducting = t_peak + b["step_time_s"]
    t_trough = t_conducting + (b["conducting_v"] - b["trough_v"]) / b["slope_fall"]
    t_low = t_trough + (vdd + b["trough_v"]) / b["slope_return"]
    if t_low >= b["period_s"]:
        raise ComparatorError(f"a {vdd} V rail makes the wave longer than its period")
    corners_t = [0.0, t_peak, t_conducting, t_trough, t_low, b["period_s"]]
    corners_v = [-vdd, b["peak_v"], b["conducting_v"], b["trough_v"], -vdd, -vdd]
    time = np.linspace(0.0, b["period_s"], int(b["period_s"] * 1e9 * points_per_ns) + 1)
    diff = np.interp(time, corners_t, corners_v)
    rise = vdd / b["slope_rise"]
    fall = t_conducting + b["conducting_v"] / b["slope_fall"]
    return time, diff, rise, fall


def bench_ramp(slope=BENCH_SLOW_SLOPE, span=0.3, points=20001):
    """A ramp of INP - INN through zero at the given slope (V/s, negative to fall), from -span to +span or back.

    The default is the slow run's sine of the comparator bench, taken as its slope where it crosses INN.
    Returns (time, diff, crossing).
    """
    duration = 2 * span / abs(slope)
    time = np.linspace(0.0, duration, points)
    diff = np.sign(slope) * (-span + abs(slope) * time)
    return time, diff, 0.5 * duration


def _crossings(time, diff, rising):
    """Times at which diff rises (or falls) through zero, interpolated."""
    signed = diff if rising else -diff
    k = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    return time[k] - signed[k] * (time[k + 1] - time[k]) / (signed[k + 1] - signed[k])


def bench_delays(comp, temp_c, time, diff):
    """Closing and opening of the switch on the comparator bench's wave, each from INP crossing INN, in s.

    The closing uses the open switch's offset and t_on_s, and the opening, counted from the closing on, the
    closed switch's offset and t_off_s. Returns a dict with net_on_s and net_off_s as the bench defines them.
    """
    rises = _crossings(time, diff, True)
    if rises.size == 0:
        raise ComparatorError("the wave never rises through zero")
    closing = switching_instant(time, diff - comp["vos_open_v"], comp, temp_c, comp["t_on_s"], +1)

    # follow the closed switch's input from the closing on
    after = time > closing
    t_closed = np.concatenate(([closing], time[after]))
    d_closed = np.concatenate(([np.interp(closing, time, diff)], diff[after]))
    opening = switching_instant(t_closed, d_closed - comp["vos_closed_v"], comp, temp_c, comp["t_off_s"], -1)
    falls = _crossings(time, diff, False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ComparatorError("the wave never falls back through zero after its rise")
    return {"net_on_s": float(closing - rises[0]), "net_off_s": float(opening - falls[0])}
