# Tests of the model's fits to the block benches

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import comparator as law  # noqa: E402
from model import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TEMP_C = 27.0


def case(name):
    return os.path.join(CASES, name)


def close_to(value, expected, share):
    return abs(value - expected) <= share * abs(expected)


# the pair's laws

def test_tanh_fit_recovers_its_law():
    print("fitting the tanh law to a synthetic weak-inversion pair")
    vdm = np.linspace(-0.25, 0.25, 251)
    di = law.tanh_current(vdm - 0.012, 0.52e-6, 0.59, law.thermal_voltage(TEMP_C))
    result = fit.fit_tanh(vdm, di, TEMP_C)
    assert close_to(result["ib_a"], 0.52e-6, 0.01)
    assert close_to(result["kappa"], 0.59, 0.01)
    assert close_to(result["vos_v"], 0.012, 0.02)
    assert result["residual"] < 1e-3


def test_square_root_fit_recovers_its_law():
    print("fitting the square-root law, with a negative offset, to a synthetic strong-inversion pair")
    vdm = np.linspace(-0.5, 0.5, 501)
    di = law.square_root_current(vdm + 0.018, 37e-6, 0.2)
    result = fit.fit_square_root(vdm, di)
    assert close_to(result["ib_a"], 37e-6, 0.01)
    assert close_to(result["vov_v"], 0.2, 0.01)
    assert close_to(result["vos_v"], -0.018, 0.02)
    assert result["residual"] < 1e-3


def test_pair_current_reversed_fails():
    print("fitting a pair whose current falls with its input")
    vdm = np.linspace(-0.25, 0.25, 101)
    di = -law.tanh_current(vdm, 0.5e-6, 0.6, law.thermal_voltage(TEMP_C))
    with pytest.raises(fit.FitError, match="does not rise through zero"):
        fit.fit_tanh(vdm, di, TEMP_C)


def test_empty_sweep_fails():
    print("fitting an empty sweep and one of three points")
    with pytest.raises(fit.FitError, match="the sweep is empty"):
        fit.fit_tanh([], [], TEMP_C)
    with pytest.raises(fit.FitError, match="3 points"):
        fit.fit_square_root([-0.1, 0.0, 0.1], [-1e-6, 0.0, 1e-6])


def test_pair_table_fitted():
    print("fitting the tanh law to a pair sweep as ngspice writes it")
    vectors = {"inp": ["@m.xslow.x1.msky130_fd_pr__nfet_01v8[id]", "@m.xslow.x2.msky130_fd_pr__nfet_01v8[id]"],
               "inn": ["@m.xslow.x3.msky130_fd_pr__nfet_01v8[id]", "@m.xslow.x4.msky130_fd_pr__nfet_01v8[id]"]}
    vdm, di, total = fit.pair_current(fit.read_table(case("model_fit_pair.txt")), vectors, "pair")
    assert vdm[0] == -0.5 and np.all(np.diff(vdm) > 0)
    grid, di_grid = fit.resample(vdm, di, 0.25)
    result = fit.fit_tanh(grid, di_grid, TEMP_C)
    assert close_to(result["kappa"], 0.6, 0.01)
    assert close_to(result["vos_v"], 0.012, 0.02)
    assert close_to(float(np.mean(total)), 0.5e-6, 0.01)


def test_pair_table_missing_finger_fails():
    print("reading a pair sweep without one finger's column")
    vectors = {"inp": ["@m.xslow.x1.msky130_fd_pr__nfet_01v8[id]", "@m.xslow.x9.msky130_fd_pr__nfet_01v8[id]"],
               "inn": ["@m.xslow.x3.msky130_fd_pr__nfet_01v8[id]"]}
    with pytest.raises(fit.FitError, match="no column @m.xslow.x9"):
        fit.pair_current(fit.read_table(case("model_fit_pair.txt")), vectors, "pair")


def test_pair_table_garbled_fails():
    print("reading a pair sweep with a garbled number")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_table(case("model_fit_pair_garbled.txt"))


def test_pair_table_empty_fails():
    print("reading a pair sweep that holds only its header")
    with pytest.raises(fit.FitError, match="no waveform"):
        fit.read_table(case("model_fit_pair_empty.txt"))


# the delay law

def switching(comp, q, vos, t_fixed, wave, direction):
    """The law's switching instant on a sampled wave."""
    time, diff = wave
    return law.decision_instant(time, diff - vos, dict(comp, q_trip_c=q), TEMP_C, direction) + t_fixed


def test_delay_law_recovered():
    print("fitting the delay law to switchings that the law itself gives on the bench's wave and two ramps")
    comp = {"law": "square_root", "ib_a": 37e-6, "vov_v": 0.2}
    q, vos_open, vos_closed, t_close, t_open = 1.0e-15, 0.0615, 0.0605, 5.0e-9, 3.4e-9
    time, diff, rise, fall = law.bench_wave_fast(1.45, points_per_ns=20)
    closing = switching(comp, q, vos_open, t_close, (time, diff), +1)
    after = time > closing
    closed = (np.concatenate(([closing], time[after])), np.concatenate(([np.interp(closing, time, diff)], diff[after])))
    opening = switching(comp, q, vos_closed, t_open, closed, -1)

    # place the ramps' trip points where the law switches on them
    trips = {}
    for name, slope in (("bench", 58.3e3), ("steep", 116.7e3)):
        lag = fit.ramp_lag(comp, TEMP_C, q, slope, +1)
        lag_down = fit.ramp_lag(comp, TEMP_C, q, slope, -1)
        trips[name] = {"close_v": vos_open + slope * (lag + t_close),
                       "open_v": vos_closed - slope * (lag_down + t_open), "slope": slope}
    result = fit.fit_delay_law(comp, TEMP_C, (time, diff, rise, fall), closing - rise, opening - fall,
                               trips["bench"], trips["steep"])
    assert close_to(result["q_trip_c"], q, 0.05)
    assert close_to(result["vos_open_v"], vos_open, 0.002)
    assert close_to(result["vos_closed_v"], vos_closed, 0.002)
    assert close_to(result["t_close_s"], t_close, 0.02)
    assert close_to(result["t_open_s"], t_open, 0.02)


def test_delay_law_out_of_order_fails():
    print("fitting the delay law to an opening before the closing")
    comp = {"law": "square_root", "ib_a": 37e-6, "vov_v": 0.2}
    time, diff, rise, fall = law.bench_wave_fast(1.45, points_per_ns=5)
    trips = {"close_v": 0.062, "open_v": 0.060, "slope": 58.3e3}
    with pytest.raises(fit.FitError, match="do not lie in order"):
        fit.fit_delay_law(comp, TEMP_C, (time, diff, rise, fall), fall - rise + 1e-9, -(fall - rise), trips, trips)


# the switches

def test_segments_split():
    print("splitting the high side into its segments")
    assert fit.high_side_segments(7.0, 200.0) == pytest.approx(1 / (1 / 7.0 - 1 / 200.0))
    with pytest.raises(fit.FitError, match="below R_S"):
        fit.high_side_segments(250.0, 200.0)


def test_diode_fit_recovers_its_line():
    print("fitting the open high side's drop to a straight line over the fast range's currents")
    current = np.linspace(0.0, 25e-3, 251)
    drop = 0.66 + 13.7 * current
    result = fit.fit_diode(current, drop, 2e-3, 20e-3)
    assert result["diode_vf_v"] == pytest.approx(0.66, rel=1e-6)
    assert result["diode_r_ohm"] == pytest.approx(13.7, rel=1e-6)
    with pytest.raises(fit.FitError, match="points between"):
        fit.fit_diode(current, drop, 30e-3, 40e-3)


def test_low_side_fit_recovers_its_law():
    print("fitting the low side's triode law to drain voltages at 10 mA against the gate")
    beta, vt = 0.30, 0.41
    vgs = np.linspace(1.2, 1.7, 51)
    vov = vgs - vt
    vds = vov - np.sqrt(vov * vov - 2 * 10e-3 / beta)
    result = fit.fit_low_side(vgs, vds, 10e-3)
    assert close_to(result["beta"], beta, 0.001)
    assert close_to(result["vt_low_v"], vt, 0.001)

    # take R_low at 1.5 V back from one point of the same device
    r_low = vds[25] / 10e-3
    assert fit.low_side_reference(r_low, vgs[25], vt) == pytest.approx(1 / (beta * (1.5 - vt)), rel=1e-6)


# noise

def test_noise_integrated_over_its_band():
    print("integrating a white and a flicker spectrum over a band")
    freq = np.geomspace(1e2, 1e10, 161)
    white = np.full_like(freq, 40e-9)
    assert fit.integrate_noise(freq, white, 1e6, 1e8) == pytest.approx(40e-9 * np.sqrt(99e6), rel=1e-3)
    flicker = 1e-6 / np.sqrt(freq)
    assert fit.integrate_noise(freq, flicker, 1e3, 1e5) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-3)
    with pytest.raises(fit.FitError, match="outside the spectrum"):
        fit.integrate_noise(freq, white, 10, 1e5)


# the simulator's output

def test_log_figures_read():
    print("reading the control deck's figures from its log")
    with open(case("model_fit_log.txt")) as handle:
        figures = fit.read_figures(handle.read(), fit.CONTROL_FIGURES, "control")
    assert figures["i_drivers_fast_ua"] == pytest.approx(30.4335)
    assert figures["wake_fast_v"] == pytest.approx(1.45)


def test_log_garbled_line_fails():
    print("reading a log whose figure is garbled")
    with open(case("model_fit_log_garbled.txt")) as handle:
        with pytest.raises(fit.FitError, match="cannot read the line 'i_reference_slow_ua = 0.63.2121'"):
            fit.read_figures(handle.read(), fit.CONTROL_FIGURES, "control")


def test_log_missing_line_fails():
    print("reading a log without one figure")
    with open(case("model_fit_log_missing.txt")) as handle:
        with pytest.raises(fit.FitError, match="no value for i_drivers_slow_ua"):
            fit.read_figures(handle.read(), fit.CONTROL_FIGURES, "control")


def test_log_error_fails():
    print("reading a log whose error follows a progress line")
    log = " Reference value :  1.00000e+02Error: no such vector inoise_spectrum\n"
    with pytest.raises(fit.FitError, match="ngspice reported .*no such vector inoise_spectrum"):
        fit.check_log(log, "noise", "run.log")
    fit.check_log("gf_error_mv         =  2.815301e+00 at=  6.889375e-07\n", "driver_sleep", "run.log")


def test_analysis_time_counts_each_reset():
    print("adding the analysis times of a log, which count up until a reset")
    deck = ("title\n.control\ntran 1n 1u\nrusage time\ntran 1n 2u\nrusage time\nreset\n"
            "tran 1n 1u\nrusage time\n.endc\n.end\n")
    log = "\n".join(f"Total analysis time (seconds) = {value}" for value in (2.0, 5.0, 1.5))
    assert fit.analysis_time(deck, log) == pytest.approx(6.5)
    assert fit.analysis_time(deck, "no time printed") is None


def test_deck_composed_with_header_and_netlist():
    print("composing a deck with the header and netlist, its own include taken from the project's root")
    deck = "title\n.include netlist/violin_bridge.spice\nvdd vdd 0 1\n.end\n"
    text = fit.compose(deck, "/h/header.spice", "/n/cells.spice", after_header=(".option sparse",))
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include /h/header.spice", ".option sparse", ".include /n/cells.spice"]
    assert lines[4] == f".include {os.path.join(ROOT, 'netlist/violin_bridge.spice')}"
    assert lines[-1] == ".end"
    with pytest.raises(fit.FitError, match="does not end with .end"):
        fit.compose("title\nvdd vdd 0 1\n", "/h", "/n")


def test_corner_without_netlist_fails():
    print("reading a corner whose netlist is not set")
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": ".", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.45",
               "SIGNOFF_VCOIL": "1.7"}
    with pytest.raises(fit.FitError, match="SIGNOFF_NETLIST is not set"):
        fit.Corner(environ)
