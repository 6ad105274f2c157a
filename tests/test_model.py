# Tests of the violin-bridge model

import copy
import math
import os
import subprocess
import sys

# keep numpy on one thread
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from model import comparator as law  # noqa: E402
from model.power import BENCH, C_IN_F, Circuit, ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_typical.json")
IDEAL = os.path.join(CASES, "model_ideal.json")

# tolerances of the known answers on the whole circuit, in points of PCE and of reverse charge
PCE_TOL = 0.1
REVERSE_TOL = 0.05

FAST = {"law": "square_root", "ib_a": 40e-6, "vov_v": 0.12, "vos_open_v": 0.05, "vos_closed_v": 0.02,
        "q_trip_c": 35e-15, "t_on_s": 4e-9, "t_off_s": 0.5e-9}
SLOW = {"law": "tanh", "ib_a": 0.5e-6, "kappa": 0.7, "vos_open_v": 0.025, "vos_closed_v": 0.015,
        "q_trip_c": 1.3e-15, "t_on_s": 90e-9, "t_off_s": 50e-9}
TEMP = 27.0


@pytest.fixture(scope="module")
def typical():
    return model.load_params(TYPICAL)


@pytest.fixture(scope="module")
def ideal():
    return model.load_params(IDEAL)


@pytest.fixture(scope="module")
def typical_fast(typical):
    return model.simulate(typical, "fast", keep_run=True)


@pytest.fixture(scope="module")
def typical_slow(typical):
    return model.simulate(typical, "slow", keep_run=True)


@pytest.fixture(scope="module")
def ideal_fast(ideal):
    return model.simulate(ideal, "fast", keep_run=True)


def changed(params, rng, section, **values):
    other = copy.deepcopy(params)
    other[rng][section].update(values)
    return model.check_params(other)


# the comparator's laws

def test_tanh_law_zero_saturation_and_slope():
    ut = law.thermal_voltage(TEMP)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    ib, kappa = SLOW["ib_a"], SLOW["kappa"]
    assert law.tanh_current(0.0, ib, kappa, ut) == 0.0
    assert abs(law.tanh_current(1.0, ib, kappa, ut) - ib) < 1e-6 * ib
    assert abs(law.tanh_current(-1.0, ib, kappa, ut) + ib) < 1e-6 * ib
    step = 1e-7
    slope = (law.tanh_current(step, ib, kappa, ut) - law.tanh_current(-step, ib, kappa, ut)) / (2 * step)
    assert slope == pytest.approx(ib * kappa / (2 * ut), rel=1e-6)


def test_square_root_law_zero_clip_and_slope():
    ib, vov = FAST["ib_a"], FAST["vov_v"]
    edge = math.sqrt(2) * vov
    assert law.square_root_current(0.0, ib, vov) == 0.0
    assert law.square_root_current(edge, ib, vov) == pytest.approx(ib, rel=1e-12)
    assert law.square_root_current(-edge, ib, vov) == pytest.approx(-ib, rel=1e-12)
    for vdm in (1.01 * edge, 2 * vov, 2.5 * vov, 1.0):
        assert law.square_root_current(vdm, ib, vov) == ib
        assert law.square_root_current(-vdm, ib, vov) == -ib
    assert law.square_root_current(vov, ib, vov) == pytest.approx(ib * math.sqrt(0.75), rel=1e-12)
    step = 1e-7
    slope = (law.square_root_current(step, ib, vov) - law.square_root_current(-step, ib, vov)) / (2 * step)
    assert slope == pytest.approx(ib / vov, rel=1e-6)

    # rise monotonically up to the clip
    vdm = np.linspace(-2 * vov, 2 * vov, 4001)
    assert np.all(np.diff(law.square_root_current(vdm, ib, vov)) >= 0)


@pytest.mark.parametrize("comp", [FAST, SLOW])
def test_law_of_the_time_steps_is_the_same_law(comp):
    scalar = law.law_function(comp, TEMP)
    vdm = np.linspace(-0.4, 0.4, 801)
    assert np.allclose([scalar(v) for v in vdm], law.differential_current(vdm, comp, TEMP), rtol=1e-12, atol=0)


# the offsets

def test_offsets_vanish_at_equal_widths():
    assert law.offset_square_root(0.12, 1.0) == 0.0
    assert law.offset_tanh(0.7, TEMP, 1.0) == 0.0
    assert law.offset_square_root(0.12, 1.0, ib=40e-6, i_fold_inp=21e-6, i_fold_inn=21e-6) == 0.0


def test_offsets_known_values_and_sign():
    vov, kappa, ut = 0.12, 0.7, law.thermal_voltage(TEMP)
    assert law.offset_square_root(vov, 4 / 3) == pytest.approx(vov * (math.sqrt(4 / 3) - 1), rel=1e-12)
    assert law.offset_tanh(kappa, TEMP, 4 / 3) == pytest.approx(ut / kappa * math.log(4 / 3), rel=1e-12)

    # a wider INN device puts the trip point above INN, a wider INP device below it
    assert law.offset_square_root(vov, 4 / 3) > 0
    assert law.offset_square_root(vov, 3 / 4) < 0
    assert law.offset_tanh(kappa, TEMP, 3 / 4) == pytest.approx(-law.offset_tanh(kappa, TEMP, 4 / 3), rel=1e-12)

    # more folding current on the INP side raises the trip point
    more = law.offset_square_root(vov, 4 / 3, ib=38e-6, i_fold_inp=28e-6, i_fold_inn=21e-6)
    assert more > law.offset_square_root(vov, 4 / 3)
    with pytest.raises(law.ComparatorError):
        law.offset_tanh(kappa, TEMP, 4 / 3, ib=1e-6, i_fold_inp=2e-6, i_fold_inn=0.0)


def test_strong_inversion_offset_balances_the_square_law_pair():
    vov, ratio, ib, fold_p, fold_n = 0.12, 4 / 3, 38e-6, 28e-6, 21e-6
    vos = law.offset_square_root(vov, ratio, ib, fold_p, fold_n)

    # put INP at vos and INN at 0 on a square-law pair with the tail current ib
    beta_inn = ib / vov ** 2
    beta_inp = beta_inn / ratio

    def currents(vs):
        return 0.5 * beta_inp * max(vos - vs, 0) ** 2, 0.5 * beta_inn * max(-vs, 0) ** 2

    vs = brentq(lambda v: sum(currents(v)) - ib, -1.0, min(vos, 0.0))
    i1, i2 = currents(vs)
    assert i1 - i2 == pytest.approx(fold_p - fold_n, rel=1e-9)


def test_weak_inversion_offset_balances_the_exponential_pair():
    kappa, ratio, ib, fold_p, fold_n = 0.7, 4 / 3, 0.5e-6, 0.3e-6, 0.2e-6
    vos = law.offset_tanh(kappa, TEMP, ratio, ib, fold_p, fold_n)
    share = (1 / ratio) * math.exp(kappa * vos / law.thermal_voltage(TEMP))
    i1 = ib * share / (1 + share)
    assert i1 - (ib - i1) == pytest.approx(fold_p - fold_n, rel=1e-9)


# the delay law

def test_saturated_decision_time():
    time = np.linspace(0, 20e-9, 2001)
    for comp, vdm in ((FAST, 1.0), (SLOW, 1.0)):
        expected = comp["q_trip_c"] / comp["ib_a"] + comp["t_on_s"]
        assert law.saturated_delay(comp, comp["t_on_s"]) == pytest.approx(expected, rel=1e-12)
        wave_time = time * (50 if comp is SLOW else 1)
        found = law.switching_instant(wave_time, np.full_like(time, vdm), comp, TEMP, comp["t_on_s"], +1)
        assert found == pytest.approx(expected, rel=1e-9)
        falling = law.switching_instant(wave_time, np.full_like(time, -vdm), comp, TEMP, comp["t_off_s"], -1)
        assert falling == pytest.approx(comp["q_trip_c"] / comp["ib_a"] + comp["t_off_s"], rel=1e-9)


def test_decision_on_a_slow_ramp_follows_the_linear_law():
    # with Vdm = s t and I = g Vdm the charge is g s t^2 / 2, so the decision comes sqrt(2 Q / (g s)) after zero
    for comp, slope, q_trip in ((FAST, 30e6, 1e-15), (SLOW, 0.3e6, 1e-16)):
        gain = comp["ib_a"] / comp["vov_v"] if comp["law"] == "square_root" else \
            comp["ib_a"] * comp["kappa"] / (2 * law.thermal_voltage(TEMP))
        trial = dict(comp, q_trip_c=q_trip)
        expected = math.sqrt(2 * q_trip / (gain * slope))
        time, diff, crossing = law.bench_ramp(slope, 4 * slope * expected)
        found = law.decision_instant(time, diff, trial, TEMP, +1) - crossing
        assert found == pytest.approx(expected, rel=2e-3)


def test_node_rests_against_its_rail():
    # a short push that does not reach Q_trip, a long pull back, then a push: the charge starts again from zero
    comp = dict(FAST, q_trip_c=100e-15)
    time = np.linspace(0, 12e-9, 12001)
    vdm = np.where((time < 1e-9) | (time >= 6e-9), 1.0, -1.0)
    found = law.decision_instant(time, vdm, comp, TEMP, +1)
    assert found == pytest.approx(6e-9 + 100e-15 / comp["ib_a"], abs=2e-12)


def test_no_decision_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(law.ComparatorError):
        law.decision_instant(time, np.full_like(time, -0.1), FAST, TEMP, +1)


@pytest.mark.parametrize("comp,slopes", [(FAST, (30e6, 5e6)), (SLOW, (0.3e6, 0.05e6))])
def test_delay_fit_recovers_its_charge_and_fixed_delay(comp, slopes):
    q_trip, t_fixed = 2.5 * comp["q_trip_c"], 1.7 * comp["t_on_s"]
    truth = dict(comp, q_trip_c=q_trip)
    waves = []
    for slope in slopes:
        time, diff, _ = law.bench_ramp(slope, 0.3)
        waves.append((time, diff, law.switching_instant(time, diff, truth, TEMP, t_fixed, +1), +1))
    fitted_q, fitted_t = law.fit_delay(waves, comp, TEMP)
    assert fitted_q == pytest.approx(q_trip, rel=1e-6)
    assert fitted_t == pytest.approx(t_fixed, rel=1e-6)


def test_delay_fit_refuses_delays_that_no_charge_gives():
    waves = []
    for slope, instant_after in ((30e6, 3e-9), (5e6, 1e-9)):
        time, diff, crossing = law.bench_ramp(slope, 0.3)
        waves.append((time, diff, crossing + instant_after, +1))
    with pytest.raises(law.ComparatorError):
        law.fit_delay(waves, FAST, TEMP)


def test_bench_delays_with_a_saturating_pair():
    # a pair that saturates at once decides Q_trip / Ib after its input crosses the offset
    comp = dict(FAST, vov_v=1e-6)
    time, diff, rise, fall = law.bench_wave_fast(1.5, points_per_ns=200)
    delays = law.bench_delays(comp, TEMP, time, diff)
    charge_time = comp["q_trip_c"] / comp["ib_a"]
    assert delays["net_on_s"] == pytest.approx(comp["vos_open_v"] / 30e6 + charge_time + comp["t_on_s"], abs=5e-12)
    assert delays["net_off_s"] == pytest.approx(-comp["vos_closed_v"] / 16e6 + charge_time + comp["t_off_s"],
                                                abs=5e-12)
    assert rise == pytest.approx(1.5 / 30e6, rel=1e-12)


# the parameters

@pytest.mark.parametrize("name,key", [
    ("model_truncated.json", "not valid JSON"),
    ("model_garbled.json", "fast.switches.r_low_ohm"),
    ("model_nan.json", "fast.comparator.ib_a"),
    ("model_unknown_key.json", "fast.switches.r_g_ohm"),
    ("model_missing_key.json", "slow.comparator.vos_closed_v"),
    ("model_unknown_law.json", "slow.comparator.law"),
])
def test_bad_parameter_files_raise_naming_the_key(name, key):
    with pytest.raises(model.ParameterError, match=key.replace(".", r"\.")):
        model.load_params(os.path.join(CASES, name))


def test_missing_file_raises():
    with pytest.raises(model.ParameterError, match="no such file"):
        model.load_params(os.path.join(CASES, "model_no_such_file.json"))


@pytest.mark.parametrize("path,value,key", [
    (("fast", "switches", "r_f_ohm"), -8.0, "fast.switches.r_f_ohm"),
    (("slow", "switches", "diode_r_ohm"), 0.0, "slow.switches.diode_r_ohm"),
    (("fast", "comparator", "ib_a"), -40e-6, "fast.comparator.ib_a"),
    (("slow", "comparator", "q_trip_c"), -1e-15, "slow.comparator.q_trip_c"),
    (("fast", "control", "ictl_a"), -1e-6, "fast.control.ictl_a"),
    (("fast", "comparator", "t_off_s"), -1e-9, "fast.comparator.t_off_s"),
    (("fast", "comparator", "vov_v"), "0.12", "fast.comparator.vov_v"),
    (("fast", "comparator", "vov_v"), float("nan"), "fast.comparator.vov_v"),
    (("fast", "comparator", "vov_v"), float("inf"), "fast.comparator.vov_v"),
    (("slow", "comparator", "kappa"), True, "slow.comparator.kappa"),
    (("slow", "comparator", "kappa"), 1.4, "slow.comparator.kappa"),
    (("fast", "switches", "vt_low_v"), None, "fast.switches.vt_low_v"),
])
def test_bad_values_raise_naming_the_key(typical, path, value, key):
    d = copy.deepcopy(typical)
    d[path[0]][path[1]][path[2]] = value
    with pytest.raises(model.ParameterError, match=key.replace(".", r"\.")):
        model.check_params(d)


def test_a_law_takes_only_its_own_keys(typical):
    d = copy.deepcopy(typical)
    d["fast"]["comparator"]["kappa"] = 0.7
    with pytest.raises(model.ParameterError, match=r"fast\.comparator\.kappa: unknown"):
        model.check_params(d)
    d = copy.deepcopy(typical)
    del d["slow"]["comparator"]["kappa"]
    with pytest.raises(model.ParameterError, match=r"slow\.comparator\.kappa: missing"):
        model.check_params(d)
    d = copy.deepcopy(typical)
    del d["slow"]
    with pytest.raises(model.ParameterError, match="slow: missing"):
        model.check_params(d)
    d = copy.deepcopy(typical)
    d["corner"] = "tt"
    with pytest.raises(model.ParameterError, match="corner: unknown"):
        model.check_params(d)


def test_good_parameters_come_back_as_floats(typical):
    d = copy.deepcopy(typical)
    d["fast"]["switches"]["r_f_ohm"] = 8
    clean = model.check_params(d)
    assert clean["fast"]["switches"]["r_f_ohm"] == 8.0 and isinstance(clean["fast"]["switches"]["r_f_ohm"], float)


# the circuit's elements

def test_coil_is_tuned_as_the_bench_coil(typical):
    for rng in ("fast", "slow"):
        c = Circuit(typical, rng)
        w = 2 * math.pi * BENCH[rng]["freq_hz"]
        assert c.r_coil == pytest.approx(w * BENCH[rng]["l_coil_h"] / 30, rel=1e-12)
        assert (c.c_tune + C_IN_F) * w ** 2 * c.l_coil == pytest.approx(1.0, rel=1e-12)

        # tuned, the EMF is the open-circuit peak over Q
        assert c.emf == pytest.approx(typical["vcoil_v"] / 30, rel=1e-9)


def test_preset_is_the_benchs(typical):
    # tank at vcoil (R_L / 2) / (R_L / 2 + Q w L) with ACN high where the coil current is zero, store at 0.9 vcoil
    for rng in ("fast", "slow"):
        c = Circuit(typical, rng)
        q_w_l = 30 * 2 * math.pi * BENCH[rng]["freq_hz"] * BENCH[rng]["l_coil_h"]
        half = BENCH[rng]["r_load_ohm"] / 2
        vp, vn, vo, il = c.preset()
        assert vp - vn == pytest.approx(-typical["vcoil_v"] * half / (half + q_w_l), rel=1e-12)
        assert vo == pytest.approx(0.9 * typical["vcoil_v"], rel=1e-12)
        assert il == 0.0


def test_high_side_resistance_by_range(typical):
    sw = typical["fast"]["switches"]
    fast, slow = Circuit(typical, "fast"), Circuit(typical, "slow")
    assert fast.r_on == pytest.approx(sw["r_f_ohm"] * sw["r_s_ohm"] / (sw["r_f_ohm"] + sw["r_s_ohm"]), rel=1e-12)
    assert slow.r_on == typical["slow"]["switches"]["r_s_ohm"]
    assert fast.high_side(0.05, True)[0] == pytest.approx(0.05 / fast.r_on, rel=1e-12)
    assert fast.high_side(0.05, False)[0] == 0.0


def test_body_diode(typical):
    c = Circuit(typical, "fast")
    vf, r_d = c.vf, c.r_d
    assert c.diode(vf)[0] == 0.0 and c.diode(vf - 0.3)[0] == 0.0
    assert c.diode(vf + 0.2)[0] == pytest.approx(0.2 / r_d, rel=1e-12)
    assert c.high_side(vf + 0.2, True)[0] == pytest.approx(0.2 / r_d + (vf + 0.2) / c.r_on, rel=1e-12)


def test_low_side_resistance_follows_its_gate(typical):
    c = Circuit(typical, "fast")
    r_low, vt = typical["fast"]["switches"]["r_low_ohm"], typical["fast"]["switches"]["vt_low_v"]
    vds = 1e-6
    assert vds / c.low_side(vds, 1.5)[0] == pytest.approx(r_low, rel=1e-5)
    assert vds / c.low_side(vds, vt + 2 * (1.5 - vt))[0] == pytest.approx(r_low / 2, rel=1e-5)
    assert c.low_side(0.2, vt - 0.01)[0] == 0.0

    # conduct the other way below ground, with the terminal as the source
    assert c.low_side(-vds, 1.5)[0] == pytest.approx(-vds / r_low * (1.5 + vds - vt) / (1.5 - vt), rel=1e-5)

    # saturate beyond the overdrive
    vov = 1.0 - vt
    assert c.low_side(2 * vov, 1.0)[0] == pytest.approx(c.low_side(vov, 1.0)[0], rel=1e-12)


def test_bad_conditions_raise(typical):
    with pytest.raises(ModelError):
        model.simulate(typical, "medium")
    with pytest.raises(ModelError):
        model.simulate(typical, "fast", vcoil=-1.7)


# the whole circuit

def lossless_pce(figures, circuit):
    # every watt into a lossless bridge reaches the load or the control current
    v = figures["vcr"] * circuit.vcoil
    return 100 / (1 + circuit.ictl * circuit.r_load / v)


def peak_rectifier_vcr(circuit):
    # the tank's fundamental sees R_L / 2 from a source of Q w L (the loaded amplitude A), and the store then
    # falls by I T / (2 C_store) over each half cycle, so its mean sits half of that below A
    v = circuit.vcoil
    for _ in range(50):
        load = v / circuit.r_load + circuit.ictl
        amplitude = circuit.vcoil / (1 + 2 * circuit.r_tank * load / v)
        v = amplitude - load * circuit.period / (4 * circuit.c_store)
    return v / circuit.vcoil


def test_ideal_bridge_is_lossless_fast(ideal_fast):
    # The residual losses of the ideal bridge are its 0.015 ohm path (I_rms^2 R, about 0.01% of the input at
    # 14 mA over 6 ns of each half cycle) and the time steps (under 0.01 points when halved), so its PCE must
    # come within PCE_TOL of the lossless figure.
    figures = ideal_fast
    run = figures["run"]
    assert figures["pce_pct"] == pytest.approx(lossless_pce(figures, run.circuit), abs=PCE_TOL)
    assert figures["reverse_pct"] < 0.01
    assert figures["vcr"] == pytest.approx(peak_rectifier_vcr(run.circuit), abs=0.01)
    assert abs(figures["delay_off_ns"]) < 0.01
    assert abs(figures["overdrive_on_mv"]) < 1.0
    assert abs(figures["i_off_ma"]) < 0.01


def test_ideal_bridge_is_lossless_slow(ideal):
    figures = model.simulate(ideal, "slow", keep_run=True)
    run = figures["run"]
    assert figures["pce_pct"] == pytest.approx(lossless_pce(figures, run.circuit), abs=PCE_TOL)
    assert figures["reverse_pct"] < 0.01
    assert figures["vcr"] == pytest.approx(peak_rectifier_vcr(run.circuit), abs=0.01)


def test_ideal_bridge_follows_the_load(ideal):
    figures = model.simulate(ideal, "fast", rload=3e3, keep_run=True)
    run = figures["run"]
    assert run.circuit.r_load == 3e3
    assert figures["pce_pct"] == pytest.approx(lossless_pce(figures, run.circuit), abs=PCE_TOL)
    assert figures["vcr"] == pytest.approx(peak_rectifier_vcr(run.circuit), abs=0.01)


def power_balance(run):
    """Input, load, control, bridge losses and stored energy's change over the measured cycles, in W."""
    c = run.circuit
    stop = run.t[-1]
    inside = run.t >= stop - 5 * c.period - 1e-9 * c.period
    t = run.t[inside]
    span = t[-1] - t[0]
    vp, vn, vo = run.vp[inside], run.vn[inside], run.vo[inside]

    def mean(y):
        return np.trapezoid(y, t) / span

    p_in = mean((vp - vn) * run.i_in[inside])
    p_bridge = mean((vp - vo) * run.i_p[inside] + (vn - vo) * run.i_n[inside]
                    + vp * run.i_lp[inside] + vn * run.i_ln[inside])
    stored = (c.c_store * (vo[-1] ** 2 - vo[0] ** 2)
              + c.c_term * (vp[-1] ** 2 - vp[0] ** 2 + vn[-1] ** 2 - vn[0] ** 2)) / (2 * span)
    return p_in, mean(vo ** 2) / c.r_load, c.ictl * mean(vo), p_bridge, stored


@pytest.mark.parametrize("name", ["typical_fast", "typical_slow", "ideal_fast"])
def test_power_is_conserved(name, request):
    run = request.getfixturevalue(name)["run"]
    p_in, p_load, p_ctl, p_bridge, stored = power_balance(run)
    assert p_in == pytest.approx(p_load + p_ctl + p_bridge + stored, rel=2e-4)


@pytest.mark.parametrize("name", ["typical_fast", "typical_slow"])
def test_closed_switch_is_its_resistance(name, request, typical):
    run = request.getfixturevalue(name)["run"]
    sw = typical[run.circuit.rng]["switches"]
    r_on = 1 / (1 / sw["r_f_ohm"] + 1 / sw["r_s_ohm"]) if run.circuit.rng == "fast" else sw["r_s_ohm"]
    for on, terminal, current in ((run.on_p, run.vp, run.i_p), (run.on_n, run.vn, run.i_n)):
        drop = terminal[on] - run.vo[on]
        assert np.all(drop < sw["diode_vf_v"])
        assert np.allclose(current[on], drop / r_on, rtol=1e-12, atol=1e-15)
        assert np.all(current[~on] == 0.0)


@pytest.mark.parametrize("name", ["typical_fast", "typical_slow"])
def test_switchings_follow_the_comparator(name, request, typical):
    # each switching comes t_fixed after the delay law decides on the input since the side's last switching
    run = request.getfixturevalue(name)["run"]
    comp = typical[run.circuit.rng]["comparator"]
    events = sorted([(e[0], e[1], "close") for e in run.closings] + [(e[0], e[1], "open") for e in run.openings])
    checked = 0
    for side, terminal in ((0, run.vp), (1, run.vn)):
        mine = [e for e in events if e[1] == side]
        for before, (when, _, kind) in zip(mine, mine[1:]):
            # start from the sample just after the last switching
            first = np.nonzero(run.t >= before[0])[0][1]
            last = np.nonzero(run.t <= when)[0][-1]
            segment = slice(first, last + 1)
            if kind == "close":
                vdm, direction, t_fixed = terminal - run.vo - comp["vos_open_v"], +1, comp["t_on_s"]
            else:
                vdm, direction, t_fixed = terminal - run.vo - comp["vos_closed_v"], -1, comp["t_off_s"]
            found = law.switching_instant(run.t[segment], vdm[segment], comp, TEMP, t_fixed, direction)
            assert found == pytest.approx(when, abs=1e-6 * run.circuit.period)
            checked += 1
    assert checked >= 16

    # the current and the slope at each opening are the switch's and the terminal's just before it
    for when, side, current, slope in run.openings:
        terminal, switch = (run.vp, run.i_p) if side == 0 else (run.vn, run.i_n)
        k = np.nonzero(run.t <= when)[0]
        k = k[-2] if run.t[k[-1]] == run.t[k[-2]] else k[-1]
        d = terminal - run.vo
        assert current == switch[k]
        assert slope == pytest.approx((d[k] - d[k - 1]) / (run.t[k] - run.t[k - 1]), rel=0.02)


@pytest.mark.parametrize("name", ["typical_fast", "typical_slow"])
def test_figures_are_the_measurement_scripts(name, request):
    figures = request.getfixturevalue(name)
    run = figures["run"]
    c = run.circuit
    waves = {"time": run.t, "v(acp)": run.vp, "v(acn)": run.vn, "v(store)": run.vo, "i(vin)": run.i_in,
             "i(vmout)": run.i_out, "i(vctl)": np.full_like(run.t, c.ictl)}
    params = {"freq_hz": c.freq, "rload_ohm": c.r_load, "cstore_f": c.c_store, "vcoil_v": c.vcoil}
    assert np.all(np.diff(run.t) >= 0)
    steady = measure.steady_state(waves, params, 5)
    for key in ("pce_pct", "vcr", "reverse_pct", "ictl_ua", "drift_mv"):
        assert figures[key] == pytest.approx(steady[key], rel=1e-6, abs=1e-9)

    # time the closings and openings from gate waves that sit at VOUT while open and at 0 V while closed
    start, stop = measure.last_cycles(run.t, c.period, 5)
    overdrive, delay_on, conduction, delay_off = [], [], [], []
    for on, terminal in ((run.on_p, run.vp), (run.on_n, run.vn)):
        gate = np.where(on, 0.0, run.vo)
        a, b, d = measure.closing_figures(run.t, terminal, run.vo, gate, start, stop, c.period)
        overdrive.append(np.mean(a))
        delay_on.append(np.mean(b))
        conduction.append(np.mean(d))
        offs, _ = measure.opening_figures(run.t, terminal, run.vo, gate, run.i_out, start, stop, c.period)
        delay_off.append(np.mean(offs))
    assert figures["overdrive_on_mv"] == pytest.approx(1e3 * np.mean(overdrive), rel=1e-6)
    assert figures["delay_on_ns"] == pytest.approx(1e9 * np.mean(delay_on), rel=1e-6)
    assert figures["conduction_ns"] == pytest.approx(1e9 * np.mean(conduction), rel=1e-6)
    assert figures["delay_off_ns"] == pytest.approx(1e9 * np.mean(delay_off), rel=1e-6, abs=1e-6)


def test_typical_fast_is_near_the_circuit(typical_fast):
    # the transistors at tt: PCE 82.3%, VCR 0.900, reverse charge 0.62%, one closing per cycle
    f = typical_fast
    assert 78 < f["pce_pct"] < 86

    # near the opening the switch carries (v(terminal) - v(VOUT)) / R_on, which falls at the slope S
    r_on = f["run"].circuit.r_on
    volts = f["slope_off_v_per_us"] * 1e-3 * f["delay_off_ns"]
    assert f["i_off_ma"] == pytest.approx(1e3 * volts / r_on, rel=0.05)
    assert 0.87 < f["vcr"] < 0.93
    assert f["reverse_pct"] < 2
    assert f["closings_max"] == 1
    assert f["drift_mv"] < 0.2
    assert f["ictl_ua"] == pytest.approx(128, rel=1e-12)


def test_typical_slow_is_near_the_circuit(typical_slow):
    # the transistors at tt: PCE 90.4%, reverse charge 1.04%
    f = typical_slow
    assert 86 < f["pce_pct"] < 94
    assert f["reverse_pct"] < 3
    assert f["closings_max"] == 1


# the known answers catch a wrong resistance or a wrong sign

@pytest.mark.parametrize("rng,key", [("fast", "r_f_ohm"), ("fast", "r_low_ohm"), ("slow", "r_s_ohm")])
def test_a_doubled_resistance_moves_pce_beyond_the_tolerance(typical, typical_fast, typical_slow, rng, key):
    nominal = typical_fast if rng == "fast" else typical_slow
    value = typical[rng]["switches"][key]
    doubled = model.simulate(changed(typical, rng, "switches", **{key: 2 * value}), rng)
    assert nominal["pce_pct"] - doubled["pce_pct"] > PCE_TOL


@pytest.mark.parametrize("key", ["vos_open_v", "vos_closed_v"])
def test_a_swapped_offset_moves_pce_or_reverse_charge_beyond_the_tolerance(typical, typical_fast, key):
    value = typical["fast"]["comparator"][key]
    swapped = model.simulate(changed(typical, "fast", "comparator", **{key: -value}), "fast")
    moved_pce = abs(swapped["pce_pct"] - typical_fast["pce_pct"])
    moved_reverse = abs(swapped["reverse_pct"] - typical_fast["reverse_pct"])
    assert moved_pce > PCE_TOL or moved_reverse > REVERSE_TOL

    # an opening threshold below VOUT lets the current reverse before the switch opens
    if key == "vos_closed_v":
        assert swapped["reverse_pct"] - typical_fast["reverse_pct"] > REVERSE_TOL


# the noise

def test_edge_jitter_known_answer():
    assert model.edge_jitter(1e-3, -17e6) == pytest.approx(1e-3 / 17e6, rel=1e-12)
    for v_n, slope in ((-1e-3, 17e6), (1e-3, 0.0), (float("nan"), 17e6), ("1 mV", 17e6), (1e-3, None)):
        with pytest.raises(ModelError):
            model.edge_jitter(v_n, slope)


def test_jitter_spreads_from_the_opening(typical, typical_fast):
    v_n = 2e-3
    result = model.jitter(typical, v_n, "fast")
    slope = typical_fast["slope_off_v_per_us"]
    assert result["slope_v_per_us"] == pytest.approx(slope, rel=1e-9)
    assert result["sigma_t_ps"] == pytest.approx(1e12 * v_n / abs(1e6 * slope), rel=1e-9)

    # a later opening carries more reverse charge and costs PCE
    assert result["dreverse_pct_per_ns"] > 0
    assert result["dpce_pct_per_ns"] < 0
    assert result["reverse_spread_pct"] == pytest.approx(
        result["dreverse_pct_per_ns"] * result["sigma_t_ps"] * 1e-3, rel=1e-9)
    assert result["pce_spread_pct"] == pytest.approx(-result["dpce_pct_per_ns"] * result["sigma_t_ps"] * 1e-3,
                                                     rel=1e-9)

    # a difference over half the shift, from the same steady state, gives the same slope
    state = typical_fast["run"].state
    shift = 0.5e-9 * result["shift_ns"]
    later = model.simulate(typical, "fast", opening_shift=shift, state=state, cycles=12)
    earlier = model.simulate(typical, "fast", opening_shift=-shift, state=state, cycles=12)
    slope_reverse = (later["reverse_pct"] - earlier["reverse_pct"]) / (2e9 * shift)
    assert slope_reverse == pytest.approx(result["dreverse_pct_per_ns"], rel=0.05)


# the command line

def test_command_line_prints_the_figures():
    done = subprocess.run([sys.executable, "-m", "model", TYPICAL, "--range", "fast"], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    for name in ("pce_pct", "vcr", "reverse_pct", "ictl_ua", "conduction_ns", "overdrive_on_mv", "delay_on_ns",
                 "delay_off_ns", "i_off_ma"):
        assert name in figures


def test_command_line_fails_on_a_bad_file():
    done = subprocess.run([sys.executable, "-m", "model", os.path.join(CASES, "model_nan.json")], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 1
    assert "fast.comparator.ib_a" in done.stderr
    assert done.stdout == ""
