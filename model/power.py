"""Power path of violin-bridge and its integration over the input cycles

The circuit is the bench's: a receiver coil (series L and R at Q 30 with the EMF e(t) = E sin(w t)) and its
tuning capacitor C_tune = 1 / (w^2 L) - cin across ACP and ACN, the bridge, and the store C_store with the load
R_L and the control current across it. The EMF is set, as in the bench's coil, so that the open-circuit peak
across ACP and ACN is vcoil. The IP's terminal capacitance is modelled as cin / 2 = 1 pF from each of ACP and
ACN to ground.

- High side, on each terminal: a PMOS switch of resistance R_on (R_F || R_S in the fast range, R_S in the slow
  range) while its comparator holds it closed, and always its body diode from the terminal into VOUT,
  i = max(0, v - V_f) / R_d, a drop V_f and a series resistance R_d.
- Low side: MN1 from ACP to VSS gated by ACN and MN2 from ACN to VSS gated by ACP, each a square-law device in
  triode, I = beta (Vov Vds - Vds^2 / 2), saturating at beta Vov^2 / 2 for Vds > Vov, with Vov = max(0, Vgs - Vt)
  and the lower of drain and VSS as its source. Its small-signal resistance is
  R_low(Vg) = R_low0 (V_ref - Vt) / (Vg - Vt) above Vt and it is off below, with R_low0 at V_ref = 1.5 V.
- Both max(0, x) have their corner rounded by a cubic over the first 2 mV (diode) or 10 mV (low side) above
  it, so that Newton's method sees a continuous slope; each element stays off below its knee and passive, and
  follows its law exactly beyond it.
- Comparators: each state of a switch has its own offset and fixed delay, and the first stage's charge sets
  the decision (the comparator's own description).

The states are v(ACP), v(ACN), v(VOUT) and the coil current, with M dx/dt = f(x, t). TR-BDF2 (a trapezoidal
stage to t + (2 - sqrt 2) h, then BDF2 over the step) integrates them, with Newton's method on each stage. It
is L-stable, so the stiff terminal nodes do not ring, and of second order, so the tank keeps its amplitude.
Steps are fine while a switch conducts, a comparator integrates or a terminal nears VOUT, coarse otherwise,
and every switching lands on a step boundary. After a switching the steps start at 1e-8 of a period and
double, so that the terminal node's fast settling through the switch is followed and its charge is counted.
"""

import collections
import math

import numpy as np

from .comparator import FirstStage, law_function
from .params import LOW_SIDE_VGS_REF_V, check_params

BENCH = {
    "fast": {"freq_hz": 6.78e6, "l_coil_h": 12e-9, "q_coil": 30.0, "r_load_ohm": 1.5e3, "c_store_f": 1e-9},
    "slow": {"freq_hz": 125e3, "l_coil_h": 8.2e-6, "q_coil": 30.0, "r_load_ohm": 20e3, "c_store_f": 10e-9},
}
C_IN_F = 2e-12
C_TERMINAL_F = 1e-12
DIODE_KNEE_V = 2e-3
LOW_KNEE_V = 10e-3

# steps per cycle, and how far below its nearest threshold a terminal takes the fine step
FINE_STEPS = 1000
COARSE_STEPS = 200
FINE_WINDOW_V = 0.3

GAMMA = 2 - math.sqrt(2)
BDF_NEW = 1 / (GAMMA * (2 - GAMMA))
BDF_OLD = (1 - GAMMA) ** 2 / (GAMMA * (2 - GAMMA))
BDF_GAIN = (1 - GAMMA) / (2 - GAMMA)

NEWTON_ITERATIONS = 30
NEWTON_TOLERANCE = 1e-10


class ModelError(Exception):
    pass


def _solve4(a, b):
    """Solve a 4 x 4 system by Gaussian elimination with partial pivoting (a and b are overwritten)."""
    n = 4
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if a[pivot][col] == 0.0:
            raise ModelError("singular circuit matrix")
        if pivot != col:
            a[col], a[pivot] = a[pivot], a[col]
            b[col], b[pivot] = b[pivot], b[col]
        inv = 1.0 / a[col][col]
        row = a[col]
        for r in range(col + 1, n):
            factor = a[r][col] * inv
            if factor != 0.0:
                target = a[r]
                for c in range(col + 1, n):
                    target[c] -= factor * row[c]
                b[r] -= factor * b[col]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        s = b[r]
        for c in range(r + 1, n):
            s -= a[r][c] * x[c]
        x[r] = s / a[r][r]
    return x


def knee(x, width):
    """max(0, x) with its corner rounded by a cubic over 0 < x < width, and its slope.

    The cubic 2 x^2 / w - x^3 / w^2 meets zero and x with their slopes, so the element is off below its knee
    and exact beyond it.
    """
    if x <= 0:
        return 0.0, 0.0
    if x < width:
        u = x / width
        return x * u * (2 - u), u * (4 - 3 * u)
    return x, 1.0


class Circuit:
    """The coil, the bridge and the store of one range, with their equations."""

    def __init__(self, params, rng, vcoil=None, rload=None):
        if rng not in BENCH:
            raise ModelError(f"unknown range {rng!r}, expected fast or slow")
        params = check_params(params)
        bench = BENCH[rng]
        self.rng = rng
        self.temp_c = params["temp_c"]
        self.vcoil = params["vcoil_v"] if vcoil is None else float(vcoil)
        self.r_load = bench["r_load_ohm"] if rload is None else float(rload)
        if not self.vcoil > 0 or not self.r_load > 0:
            raise ModelError(f"the coil amplitude ({self.vcoil}) and the load ({self.r_load}) must be positive")

        # set the coil and its tuning as the bench's coil does
        self.freq = bench["freq_hz"]
        self.period = 1.0 / self.freq
        self.w = 2 * math.pi * self.freq
        self.l_coil = bench["l_coil_h"]
        self.r_coil = self.w * self.l_coil / bench["q_coil"]
        self.c_tune = 1 / (self.w ** 2 * self.l_coil) - C_IN_F
        c_total = self.c_tune + C_IN_F
        self.emf = self.vcoil * math.hypot(1 - self.w ** 2 * self.l_coil * c_total, self.w * self.r_coil * c_total)
        self.r_tank = bench["q_coil"] * self.w * self.l_coil
        self.c_term = C_TERMINAL_F
        self.c_store = bench["c_store_f"]

        # set the bridge and the control of the range
        sw = params[rng]["switches"]
        if rng == "fast":
            self.r_on = sw["r_f_ohm"] * sw["r_s_ohm"] / (sw["r_f_ohm"] + sw["r_s_ohm"])
        else:
            self.r_on = sw["r_s_ohm"]
        self.vf = sw["diode_vf_v"]
        self.r_d = sw["diode_r_ohm"]
        self.vt_low = sw["vt_low_v"]
        self.beta_low = 1 / (sw["r_low_ohm"] * (LOW_SIDE_VGS_REF_V - self.vt_low))
        self.ictl = params[rng]["control"]["ictl_a"]
        self.comp = params[rng]["comparator"]

        # keep the terminal block of the capacitance matrix and its determinant
        ct, cp = self.c_tune, self.c_term
        self.m_block = ((ct + cp, -ct), (-ct, ct + cp))
        self.det_block = (ct + cp) ** 2 - ct * ct

    def diode(self, v):
        excess, slope = knee(v - self.vf, DIODE_KNEE_V)
        return excess / self.r_d, slope / self.r_d

    def high_side(self, v, closed):
        """Current from a terminal into VOUT through the switch and its body diode, and its conductance."""
        i, g = self.diode(v)
        if closed:
            i += v / self.r_on
            g += 1 / self.r_on
        return i, g

    def low_side(self, vd, vg):
        """Current from a terminal into VSS through its low-side NMOS, and its derivatives by vd and vg."""
        if vd >= 0:
            vgs, vds = vg, vd
        else:
            vgs, vds = vg - vd, -vd
        vov, dvov = knee(vgs - self.vt_low, LOW_KNEE_V)
        beta = self.beta_low
        if vds < vov:
            i = beta * (vov * vds - 0.5 * vds * vds)
            g_ds = beta * (vov - vds)
            g_gs = beta * vds * dvov
        else:
            i = 0.5 * beta * vov * vov
            g_ds = 0.0
            g_gs = beta * vov * dvov
        if vd >= 0:
            return i, g_ds, g_gs
        return -i, g_gs + g_ds, -g_gs

    def mass(self, x):
        (a, b), (c, d) = self.m_block
        return [a * x[0] + b * x[1], c * x[0] + d * x[1], self.c_store * x[2], self.l_coil * x[3]]

    def rhs(self, x, t, closed):
        """f(x, t) of M dx/dt = f and its Jacobian."""
        vp, vn, vo, il = x
        hp, gp = self.high_side(vp - vo, closed[0])
        hn, gn = self.high_side(vn - vo, closed[1])
        lp, lp_d, lp_g = self.low_side(vp, vn)
        ln, ln_d, ln_g = self.low_side(vn, vp)
        f = [il - hp - lp,
             -il - hn - ln,
             hp + hn - vo / self.r_load - self.ictl,
             self.emf * math.sin(self.w * t) - self.r_coil * il - (vp - vn)]
        jac = [[-gp - lp_d, -lp_g, gp, 1.0],
               [-ln_g, -gn - ln_d, gn, -1.0],
               [gp, gn, -gp - gn - 1 / self.r_load, 0.0],
               [-1.0, 1.0, 0.0, -self.r_coil]]
        return f, jac

    def branches(self, x, closed):
        """High-side currents of ACP and ACN into VOUT and low-side currents of ACP and ACN into VSS."""
        vp, vn, vo, _ = x
        return (self.high_side(vp - vo, closed[0])[0], self.high_side(vn - vo, closed[1])[0],
                self.low_side(vp, vn)[0], self.low_side(vn, vp)[0])

    def derivative(self, f):
        """dx/dt from f, with the terminal block of M inverted."""
        (a, b), (c, d) = self.m_block
        det = self.det_block
        return [(d * f[0] - b * f[1]) / det, (a * f[1] - c * f[0]) / det, f[2] / self.c_store, f[3] / self.l_coil]

    def _stage(self, guess, target, gain, t, closed):
        """Solve M x - gain f(x, t) = target by Newton's method."""
        x = list(guess)
        for _ in range(NEWTON_ITERATIONS):
            f, jac = self.rhs(x, t, closed)
            mx = self.mass(x)
            residual = [mx[i] - gain * f[i] - target[i] for i in range(4)]
            (a, b), (c, d) = self.m_block
            matrix = [[a - gain * jac[0][0], b - gain * jac[0][1], -gain * jac[0][2], -gain * jac[0][3]],
                      [c - gain * jac[1][0], d - gain * jac[1][1], -gain * jac[1][2], -gain * jac[1][3]],
                      [-gain * jac[2][0], -gain * jac[2][1], self.c_store - gain * jac[2][2], 0.0],
                      [-gain * jac[3][0], -gain * jac[3][1], 0.0, self.l_coil - gain * jac[3][3]]]
            dx = _solve4(matrix, residual)
            for i in range(4):
                x[i] -= dx[i]
            if max(abs(dx[0]), abs(dx[1]), abs(dx[2])) < NEWTON_TOLERANCE and \
                    abs(dx[3]) < NEWTON_TOLERANCE * (1 + abs(x[3])):
                return x
        return None

    def step(self, x, f_start, t, h, closed):
        """One TR-BDF2 step of length h from x at t, with f_start = f(x, t). Returns the new x or None."""
        mx = self.mass(x)
        gain = 0.5 * GAMMA * h
        target = [mx[i] + gain * f_start[i] for i in range(4)]
        x_mid = self._stage(x, target, gain, t + GAMMA * h, closed)
        if x_mid is None:
            return None
        base = self.mass([BDF_NEW * x_mid[i] - BDF_OLD * x[i] for i in range(4)])
        guess = [x[i] + (x_mid[i] - x[i]) / GAMMA for i in range(4)]
        return self._stage(guess, base, BDF_GAIN * h, t + h, closed)

    def preset(self):
        """The bench's start: tank at its loaded amplitude where the coil current is zero, store at 0.9 vcoil."""
        vtank = self.vcoil * (0.5 * self.r_load) / (0.5 * self.r_load + self.r_tank)
        return [0.0, vtank, 0.9 * self.vcoil, 0.0]


class Record:
    """Samples of one cycle, and the switchings in it."""

    NAMES = ("t", "vp", "vn", "vo", "i_in", "i_p", "i_n", "i_lp", "i_ln", "on_p", "on_n")

    def __init__(self):
        for name in self.NAMES:
            setattr(self, name, [])
        self.closings = []
        self.openings = []

    def add(self, t, x, i_in, branches, closed):
        self.t.append(t)
        self.vp.append(x[0])
        self.vn.append(x[1])
        self.vo.append(x[2])
        self.i_in.append(i_in)
        self.i_p.append(branches[0])
        self.i_n.append(branches[1])
        self.i_lp.append(branches[2])
        self.i_ln.append(branches[3])
        self.on_p.append(closed[0])
        self.on_n.append(closed[1])


class Run:
    """Waveforms of the last cycles of a run to steady state, with its switchings, as numpy arrays.

    t, vp, vn, vo are time and the voltages of ACP, ACN and VOUT; i_in is the current into the IP at ACP, i_p
    and i_n the high-side currents (switch and body diode) from ACP and ACN into VOUT, i_lp and i_ln the
    low-side currents into VSS, on_p and on_n the switches' states. Each switching is sampled twice, before
    and after it. closings holds (time, side, v(terminal) - v(VOUT)) and openings (time, side, switch current
    just before, slope of v(terminal) - v(VOUT) in V/s over the step before), side 0 for ACP and 1 for ACN.
    """

    def __init__(self, circuit, records, cycles, cycle_means, state):
        self.circuit = circuit
        self.cycles = cycles
        self.cycle_means = cycle_means
        self.state = state
        for name in Record.NAMES:
            setattr(self, name, np.concatenate([np.array(getattr(r, name)) for r in records]))
        self.closings = [e for r in records for e in r.closings]
        self.openings = [e for r in records for e in r.openings]
        self.i_out = self.i_p + self.i_n


class Simulator:
    """Integrates one circuit cycle by cycle, with both comparators deciding the switchings."""

    def __init__(self, circuit, opening_shift=0.0):
        self.c = circuit
        comp = circuit.comp
        self.law = law_function(comp, circuit.temp_c)
        self.vos = {False: comp["vos_open_v"], True: comp["vos_closed_v"]}
        self.t_fixed = {False: comp["t_on_s"], True: comp["t_off_s"] + opening_shift}
        if self.t_fixed[True] < 0:
            raise ModelError(f"an opening shift of {opening_shift:.3g} s makes the opening's delay negative")
        self.h_fine = circuit.period / FINE_STEPS
        self.h_coarse = circuit.period / COARSE_STEPS
        self.h_min = circuit.period * 1e-9
        self.h_restart = circuit.period * 1e-8
        self.h_cap = math.inf
        self.threshold = min(comp["vos_open_v"], circuit.vf) - FINE_WINDOW_V

    def start(self, state=None):
        """Set the preset (or a state saved at a cycle boundary) as the start of cycle 0."""
        if state is None:
            self.x = self.c.preset()
            self.closed = [False, False]
            self.stages = [FirstStage(self.c.comp["q_trip_c"]) for _ in range(2)]
            self.pending = [None, None]
        else:
            self.x = list(state["x"])
            self.closed = list(state["closed"])
            self.stages = [FirstStage(self.c.comp["q_trip_c"]) for _ in range(2)]
            for stage, q in zip(self.stages, state["q"]):
                stage.q = q
            self.pending = list(state["pending"])
        self.f, _ = self.c.rhs(self.x, 0.0, self.closed)

    def state(self):
        return {"x": list(self.x), "closed": list(self.closed), "q": [s.q for s in self.stages],
                "pending": list(self.pending)}

    def toward_trip(self, x, side):
        """Comparator current of one side, positive towards the other state of its switch."""
        closed = self.closed[side]
        vdm = x[side] - x[2] - self.vos[closed]
        i = self.law(vdm)
        return -i if closed else i

    def i_in(self, x, f):
        """Current into the IP at ACP: terminal capacitance plus bridge."""
        dxdt = self.c.derivative(f)
        hp, _, lp, _ = self.c.branches(x, self.closed)
        return self.c.c_term * dxdt[0] + hp + lp

    def sample(self, record, t):
        record.add(t, self.x, self.i_in(self.x, self.f), self.c.branches(self.x, self.closed), self.closed)

    def cycle(self, offset, end):
        """Integrate one cycle of local time 0 to T; offset and end are the cycle's bounds in the run's time."""
        c = self.c
        period = c.period
        record = Record()
        t = 0.0
        self.sample(record, offset + t)
        while t < period * (1 - 1e-12):
            # take the fine step near the switchings, and land on pending switchings and the cycle's end
            x = self.x
            fine = (any(self.closed) or self.pending != [None, None] or self.stages[0].q > 0
                    or self.stages[1].q > 0 or max(x[0], x[1]) - x[2] > self.threshold)
            h = min(self.h_fine if fine else self.h_coarse, self.h_cap)
            self.h_cap *= 2
            h = min(h, period - t)
            for when in self.pending:
                if when is not None:
                    h = min(h, when - t)
            h = max(h, self.h_min) if period - t > self.h_min else period - t

            i_start = [self.toward_trip(x, side) for side in range(2)]
            forced = {}
            while True:
                x_new = self._step(x, t, h)
                decided = {}
                for side in range(2):
                    if self.pending[side] is not None:
                        continue
                    if side in forced:
                        decided[side] = forced[side]
                        continue
                    probe = FirstStage(self.stages[side].q_trip)
                    probe.q = self.stages[side].q
                    inside = probe.advance(i_start[side], self.toward_trip(x_new, side), h)
                    if inside is not None:
                        decided[side] = t + inside
                switch_at = {side: when + self.t_fixed[self.closed[side]] for side, when in decided.items()}
                early = [side for side, when in switch_at.items()
                         if when < t + h - self.h_min and side not in forced]
                if not early:
                    break

                # shorten the step to end at the earliest switching
                side = min(early, key=lambda s: switch_at[s])
                forced[side] = decided[side]
                h = max(switch_at[side] - t, self.h_min)

            # commit the step and the comparators' charges
            for side in range(2):
                if self.pending[side] is not None:
                    continue
                if side in decided:
                    self.pending[side] = max(decided[side] + self.t_fixed[self.closed[side]], t + h)
                else:
                    self.stages[side].advance(i_start[side], self.toward_trip(x_new, side), h)
            t += h
            self.x = x_new
            self.f, _ = c.rhs(self.x, t, self.closed)
            stamp = end if t >= period * (1 - 1e-12) else offset + t
            self.sample(record, stamp)

            # switch the sides whose time has come, and sample again after the switching
            flipped = False
            for side in range(2):
                when = self.pending[side]
                if when is None or when > t + self.h_min * 1e-3:
                    continue
                v_side = self.x[side] - self.x[2]
                if self.closed[side]:
                    dxdt = c.derivative(self.f)
                    slope = dxdt[side] - dxdt[2]
                    current = record.i_p[-1] if side == 0 else record.i_n[-1]
                    record.openings.append((stamp, side, current, slope))
                else:
                    record.closings.append((stamp, side, v_side))
                self.closed[side] = not self.closed[side]
                self.stages[side].reset()
                self.pending[side] = None
                flipped = True
            if flipped:
                self.h_cap = self.h_restart
                self.f, _ = c.rhs(self.x, t, self.closed)
                self.sample(record, stamp)

        # carry pending switchings over to the next cycle's local time
        self.pending = [None if when is None else when - period for when in self.pending]
        self.f, _ = c.rhs(self.x, 0.0, self.closed)
        return record

    def _step(self, x, t, h, depth=0):
        """One step, split in halves where Newton's method does not converge."""
        f = self.f if depth == 0 else self.c.rhs(x, t, self.closed)[0]
        x_new = self.c.step(x, f, t, h, self.closed)
        if x_new is not None:
            return x_new
        if depth >= 10:
            raise ModelError(f"Newton's method did not converge at t = {t:.6g} s, even with a {h:.3g} s step")
        x_half = self._step(x, t, 0.5 * h, depth + 1)
        return self._step(x_half, t + 0.5 * h, 0.5 * h, depth + 1)


def cycle_mean(record):
    t = np.array(record.t)
    v = np.array(record.vo)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def run_to_steady_state(params, rng="fast", vcoil=None, rload=None, measured=5, drift_limit=0.2e-3,
                        max_cycles=200, opening_shift=0.0, state=None, cycles=None):
    """Integrate cycle by cycle from the preset (or a saved state) until the store's cycle-mean drift over
    the last measured cycles is below drift_limit, and return the Run of those cycles and the one before.

    With cycles given, run exactly that many cycles and then require the drift to be below the limit.
    """
    circuit = Circuit(params, rng, vcoil, rload)
    sim = Simulator(circuit, opening_shift)
    sim.start(state)
    records = collections.deque(maxlen=measured + 1)
    means = []
    last = max_cycles if cycles is None else cycles
    if last <= measured:
        raise ModelError(f"{last} cycles do not hold the {measured} measured ones and one before")
    for k in range(last):
        records.append(sim.cycle(k * circuit.period, (k + 1) * circuit.period))
        means.append(cycle_mean(records[-1]))
        settled = len(means) > measured and abs(means[-1] - means[-measured]) < drift_limit
        if settled and (cycles is None or k + 1 == cycles):
            return Run(circuit, list(records), k + 1, means, sim.state())
    drift = 1e3 * abs(means[-1] - means[-measured])
    raise ModelError(f"the store still moved {drift:.3f} mV over the last {measured} of {last} cycles")
