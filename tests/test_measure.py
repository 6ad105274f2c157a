# Tests of the testbench measurements

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FREQ = 6.78e6
PERIOD = 1 / FREQ


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def write_params(path, **values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")


def rectifier_run(cycles=20, vout=1.5, rload=1.5e3, amplitude=1.6, current=2.0e-3, reverse_share=0.0, points=400):
    """A run whose input power, output power and charges are known in closed form."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = 2 * np.pi * FREQ * time
    vac = amplitude * np.sin(phase)
    iin = current * np.sin(phase)
    iout = np.where(np.sin(phase) > 0, 1e-3, -reverse_share * 1e-3)
    return {
        "time": time,
        "v(acp)": 0.5 * vac,
        "v(acn)": -0.5 * vac,
        "v(store)": np.full_like(time, vout),
        "i(vin)": iin,
        "i(vmout)": iout,
        "i(vctl)": np.full_like(time, 120e-6),
    }


PARAMS = {"freq_hz": FREQ, "rload_ohm": 1.5e3, "cstore_f": 1e-9, "vcoil_v": 1.7}


# steady-state figures

def test_pce_known_answer():
    figures = measure.steady_state(rectifier_run(), PARAMS, 10)
    expected = 100 * (1.5 ** 2 / 1.5e3) / (1.6 * 2.0e-3 / 2)
    assert figures["pce_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["vcr"] == pytest.approx(1.5 / 1.7, rel=1e-6)
    assert figures["ictl_ua"] == pytest.approx(120, rel=1e-6)


def test_pce_counts_the_store_charging():
    waves = rectifier_run()
    waves["v(store)"] = 1.5 + 1e-3 * waves["time"] / waves["time"][-1]
    figures = measure.steady_state(waves, PARAMS, 10)
    start, stop = 10 * PERIOD, 20 * PERIOD
    v_start, v_stop = 1.5 + 0.5e-3, 1.5 + 1e-3
    stored = 1e-9 * (v_stop ** 2 - v_start ** 2) / (2 * (stop - start))
    resistive = np.mean(np.linspace(v_start, v_stop, 1001) ** 2) / 1.5e3
    assert figures["pout_mw"] == pytest.approx(1e3 * (resistive + stored), rel=1e-4)
    assert figures["drift_mv"] == pytest.approx(0.45, rel=0.02)


def test_reverse_charge_ratio_and_sign():
    figures = measure.steady_state(rectifier_run(reverse_share=0.25), PARAMS, 10)
    assert figures["reverse_pct"] == pytest.approx(25, rel=1e-2)
    waves = rectifier_run(reverse_share=0.25)
    waves["i(vmout)"] = -waves["i(vmout)"]
    flipped = measure.steady_state(waves, PARAMS, 10)
    assert flipped["reverse_pct"] == pytest.approx(400, rel=1e-2)


def test_input_power_with_sign_flipped_fails():
    waves = rectifier_run()
    waves["i(vin)"] = -waves["i(vin)"]
    with pytest.raises(measure.MeasureError):
        measure.steady_state(waves, PARAMS, 10)


def test_pce_bench_refuses_unsettled_output(tmp_path, capsys):
    waves = rectifier_run()
    waves["v(store)"] = 1.4 + 0.1 * waves["time"] / waves["time"][-1]
    write_waves(tmp_path / "pce.txt", waves)
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path)]) == 1
    assert "pce_pct" not in capsys.readouterr().out


def switch_gate(time, closes, opens, rail):
    """A gate at the rail that falls to 0 V over 0.2 ns centred on each closing and rises back likewise."""
    knots, levels = [time[0]], [rail]
    for close, open_ in zip(closes, opens):
        knots += [close - 0.1e-9, close + 0.1e-9, open_ - 0.1e-9, open_ + 0.1e-9]
        levels += [rail, 0.0, 0.0, rail]
    knots.append(time[-1])
    levels.append(rail)
    return np.interp(time, knots, levels)


def switched_run(delays=(5e-9, 5e-9), conduction=(25e-9, 25e-9), cycles=20):
    """rectifier_run with both terminals crossing the 1.5 V rail and both gates closing a known time later.

    ACP is 1.0 V + 0.8 V sin, so it rises through 1.5 V at sin = 0.625 and ACN does so half a cycle later.
    """
    waves = rectifier_run(cycles=cycles, points=4000)
    time = waves["time"]
    waves["v(acp)"] = 1.0 + waves["v(acp)"]
    waves["v(acn)"] = 1.0 + waves["v(acn)"]
    rise = math.asin(0.625) / (2 * math.pi * FREQ)
    for index, (gate, shift) in enumerate((("v(xdut.gp1f)", 0.0), ("v(xdut.gp2f)", 0.5 * PERIOD))):
        crossings = rise + shift + PERIOD * np.arange(cycles)
        closes = crossings + delays[index]
        waves[gate] = switch_gate(time, closes, closes + conduction[index], 1.5)
    return waves


def overdrive_after(delay):
    """Terminal above the 1.5 V rail a given time after it rose through it."""
    rise = math.asin(0.625) / (2 * math.pi * FREQ)
    return 1.0 + 0.8 * math.sin(2 * math.pi * FREQ * (rise + delay)) - 1.5


def test_pce_bench_prints_figures(tmp_path, capsys):
    write_waves(tmp_path / "pce.txt", switched_run())
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f,gp2f"]) == 0
    out = capsys.readouterr().out
    assert "pce_pct = 93.75" in out
    assert "reverse_pct = 0" in out
    assert printed(out, "delay_on_ns") == pytest.approx(5, abs=0.01)
    assert printed(out, "conduction_ns") == pytest.approx(25, abs=0.01)
    assert printed(out, "overdrive_on_mv") == pytest.approx(1e3 * overdrive_after(5e-9), abs=0.2)


def printed(out, name):
    values = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


# closing figures

def closing_run(delays, conduction, cycles=20):
    waves = switched_run(delays, conduction, cycles)
    time = waves["time"]
    start, stop = measure.last_cycles(time, PERIOD, 10)
    return waves, time, start, stop


def test_closing_figures_known_answer():
    waves, time, start, stop = closing_run((5e-9, 5e-9), (25e-9, 25e-9))
    overdrive, delay, conduction = measure.closing_figures(
        time, waves["v(acp)"], waves["v(store)"], waves["v(xdut.gp1f)"], start, stop, PERIOD)
    assert overdrive == pytest.approx(overdrive_after(5e-9), abs=2e-4)
    assert overdrive_after(5e-9) == pytest.approx(0.1207, abs=1e-4)
    assert delay == pytest.approx(5e-9, abs=0.01e-9)
    assert conduction == pytest.approx(25e-9, abs=0.01e-9)
    assert overdrive.size == 10


def test_closing_figures_ignore_a_kick_of_the_terminal_after_the_closing():
    waves, time, start, stop = closing_run((5e-9, 5e-9), (25e-9, 25e-9))
    rise = math.asin(0.625) / (2 * math.pi * FREQ)
    kicked = waves["v(acp)"].copy()
    for closing in rise + 5e-9 + PERIOD * np.arange(20):
        kicked[(time > closing + 1e-9) & (time < closing + 3.5e-9)] = 1.4
    _, delay, _ = measure.closing_figures(time, kicked, waves["v(store)"], waves["v(xdut.gp1f)"], start, stop, PERIOD)
    assert delay == pytest.approx(5e-9, abs=0.01e-9)


def test_closing_figures_of_the_wrong_terminal_fail():
    waves, time, start, stop = closing_run((5e-9, 5e-9), (25e-9, 25e-9))
    with pytest.raises(measure.MeasureError):
        measure.closing_figures(time, waves["v(acn)"], waves["v(store)"], waves["v(xdut.gp1f)"], start, stop, PERIOD)


def test_closing_figures_of_an_inverted_gate_differ():
    waves, time, start, stop = closing_run((5e-9, 5e-9), (25e-9, 25e-9))
    inverted = 1.5 - waves["v(xdut.gp1f)"]
    _, delay, conduction = measure.closing_figures(
        time, waves["v(acp)"], waves["v(store)"], inverted, start, stop, PERIOD)
    assert conduction == pytest.approx(PERIOD - 25e-9, abs=0.01e-9)
    assert delay == pytest.approx(30e-9, abs=0.01e-9)


@pytest.mark.parametrize("delays", [(3e-9, 9e-9), (9e-9, 3e-9)])
def test_pce_bench_worst_overdrive_in_both_orders(tmp_path, capsys, delays):
    write_waves(tmp_path / "pce.txt", switched_run(delays=delays))
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f,gp2f"]) == 0
    out = capsys.readouterr().out
    assert printed(out, "overdrive_on_max_mv") == pytest.approx(1e3 * overdrive_after(9e-9), abs=0.2)
    assert printed(out, "overdrive_on_mv") == pytest.approx(
        500 * (overdrive_after(3e-9) + overdrive_after(9e-9)), abs=0.2)
    assert printed(out, "delay_on_ns") == pytest.approx(6, abs=0.01)


def test_closing_figures_fail_without_closings_or_openings():
    waves, time, start, stop = closing_run((5e-9, 5e-9), (25e-9, 25e-9))
    with pytest.raises(measure.MeasureError):
        measure.closing_figures(time, waves["v(acp)"], waves["v(store)"], waves["v(store)"], start, stop, PERIOD)
    stuck = waves["v(xdut.gp1f)"].copy()
    stuck[time > start + 0.5 * PERIOD] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.closing_figures(time, waves["v(acp)"], waves["v(store)"], stuck, start, stop, PERIOD)


def test_pce_bench_fails_without_a_gate_vector(tmp_path):
    waves = switched_run()
    del waves["v(xdut.gp2f)"]
    write_waves(tmp_path / "pce.txt", waves)
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f,gp2f"]) == 1
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f"]) == 1


# gate openings

def terminal_fall():
    """ACP of switched_run falls through the 1.5 V rail here, and ACN half a period later."""
    return (math.pi - math.asin(0.625)) / (2 * math.pi * FREQ)


def opening_run(delays=(5e-9, 5e-9), conduction=(45e-9, 45e-9)):
    """switched_run whose pin current falls through zero at 1 mA/ns as either terminal falls through the rail."""
    waves = switched_run(delays, conduction)
    since_fall = (waves["time"] - terminal_fall() + 0.25 * PERIOD) % (0.5 * PERIOD) - 0.25 * PERIOD
    waves["i(vmout)"] = -1e6 * since_fall
    return waves


def test_opening_current_is_read_ahead_of_the_gate_edge():
    waves = opening_run()
    time = waves["time"]
    openings = math.asin(0.625) / (2 * math.pi * FREQ) + 50e-9 + PERIOD * np.arange(20)
    for opening in openings:
        waves["i(vmout)"][(time > opening - 0.1e-9) & (time < opening + 0.1e-9)] = 10e-3
    start, stop = measure.last_cycles(time, PERIOD, 10)
    _, currents = measure.opening_figures(
        time, waves["v(acp)"], waves["v(store)"], waves["v(xdut.gp1f)"], waves["i(vmout)"], start, stop, PERIOD)
    assert currents == pytest.approx(-7.75e-3, abs=0.01e-3)


def opening_after_fall(delay, conduction):
    return math.asin(0.625) / (2 * math.pi * FREQ) + delay + conduction - terminal_fall()


def test_opening_figures_known_answer():
    waves = opening_run()
    time = waves["time"]
    start, stop = measure.last_cycles(time, PERIOD, 10)
    delays, currents = measure.opening_figures(
        time, waves["v(acp)"], waves["v(store)"], waves["v(xdut.gp1f)"], waves["i(vmout)"], start, stop, PERIOD)
    assert opening_after_fall(5e-9, 45e-9) == pytest.approx(7.95e-9, abs=0.01e-9)
    assert delays == pytest.approx(7.95e-9, abs=0.01e-9)
    assert currents == pytest.approx(-7.75e-3, abs=0.01e-3)
    assert delays.size == 10


def test_opening_before_the_fall_is_negative_with_forward_current():
    waves = opening_run(conduction=(35e-9, 35e-9))
    time = waves["time"]
    start, stop = measure.last_cycles(time, PERIOD, 10)
    delays, currents = measure.opening_figures(
        time, waves["v(acn)"], waves["v(store)"], waves["v(xdut.gp2f)"], waves["i(vmout)"], start, stop, PERIOD)
    assert delays == pytest.approx(opening_after_fall(5e-9, 35e-9), abs=0.01e-9)
    assert delays == pytest.approx(-2.05e-9, abs=0.01e-9)
    assert currents == pytest.approx(2.25e-3, abs=0.01e-3)


@pytest.mark.parametrize("conduction", [(44e-9, 46e-9), (46e-9, 44e-9)])
def test_pce_bench_latest_opening_in_both_orders(tmp_path, capsys, conduction):
    write_waves(tmp_path / "pce.txt", opening_run(conduction=conduction))
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f,gp2f"]) == 0
    out = capsys.readouterr().out
    assert printed(out, "delay_off_ns") == pytest.approx(7.95, abs=0.01)
    assert printed(out, "delay_off_max_ns") == pytest.approx(8.95, abs=0.01)
    assert printed(out, "i_off_ma") == pytest.approx(-7.75, abs=0.01)
    assert printed(out, "i_off_min_ma") == pytest.approx(-8.75, abs=0.01)


@pytest.mark.parametrize("late_cycle", [12, 18])
def test_pce_bench_one_late_opening_in_either_place(tmp_path, capsys, late_cycle):
    waves = opening_run()
    crossings = math.asin(0.625) / (2 * math.pi * FREQ) + PERIOD * np.arange(20)
    conduction = np.full(20, 45e-9)
    conduction[late_cycle] = 47e-9
    waves["v(xdut.gp1f)"] = switch_gate(waves["time"], crossings + 5e-9, crossings + 5e-9 + conduction, 1.5)
    write_waves(tmp_path / "pce.txt", waves)
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["pce", "--dir", str(tmp_path), "--gates", "gp1f,gp2f"]) == 0
    out = capsys.readouterr().out
    assert printed(out, "delay_off_ns") == pytest.approx(8.05, abs=0.01)
    assert printed(out, "delay_off_max_ns") == pytest.approx(9.95, abs=0.01)
    assert printed(out, "i_off_ma") == pytest.approx(-7.85, abs=0.01)
    assert printed(out, "i_off_min_ma") == pytest.approx(-9.75, abs=0.01)


def test_opening_figures_fail_without_falls_or_openings():
    waves = opening_run()
    time = waves["time"]
    start, stop = measure.last_cycles(time, PERIOD, 10)
    arguments = (waves["v(store)"], waves["v(xdut.gp1f)"], waves["i(vmout)"], start, stop, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.opening_figures(time, waves["v(store)"] + 0.1, *arguments)
    stuck = waves["v(xdut.gp1f)"].copy()
    stuck[time > start + 0.2 * PERIOD] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.opening_figures(time, waves["v(acp)"], waves["v(store)"], stuck, *arguments[2:])


# gate closings

def test_falling_edges_finds_only_falling_crossings():
    time = np.linspace(0, 2e-6, 20001)
    values = np.sin(2 * np.pi * 1e6 * time)
    edges = measure.falling_edges(time, values, 0.0)
    assert edges == pytest.approx([0.5e-6, 1.5e-6], abs=1e-10)


def test_falling_edges_with_moving_threshold():
    time = np.linspace(0, 1e-6, 10001)
    values = 1.0 - time / 1e-6
    threshold = 0.25 + 0.5 * time / 1e-6
    assert measure.falling_edges(time, values, threshold) == pytest.approx([0.5e-6], abs=1e-10)


def closing_times(counts, offset=0.3):
    edges = []
    for cycle, count in enumerate(counts):
        for k in range(count):
            edges.append((cycle + offset + 0.05 * k) * PERIOD)
    return np.array(edges)


def test_one_closing_per_cycle():
    edges = closing_times([1] * 12)
    assert measure.closings_per_cycle(edges, 0.0, PERIOD, 12) == (1, 1)


@pytest.mark.parametrize("counts, expected", [
    ([1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1], (0, 1)),
    ([1, 1, 1, 1, 1, 2, 1, 1, 1, 1, 1, 1], (1, 2)),
    ([1, 0, 1, 1, 1, 1, 1, 2, 1, 1, 1, 1], (0, 2)),
    ([1, 2, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1], (0, 2)),
])
def test_skipped_and_doubled_closings_in_both_orders(counts, expected):
    edges = closing_times(counts)
    assert measure.closings_per_cycle(edges, 0.0, PERIOD, 12) == expected


def test_one_skipped_and_one_doubled_do_not_average_out():
    edges = closing_times([1, 1, 2, 1, 1, 0, 1, 1, 1, 1, 1, 1])
    fewest, most = measure.closings_per_cycle(edges, 0.0, PERIOD, 12)
    assert (fewest, most) == (0, 2)
    assert len(edges) == 12


def test_closings_near_the_cycle_grid_are_not_split():
    edges = closing_times([1] * 12, offset=0.999)
    edges[::2] -= 0.002 * PERIOD
    assert measure.closings_per_cycle(edges, 0.0, PERIOD, 12) == (1, 1)


def test_no_closings_gives_zero():
    assert measure.closings_per_cycle(np.array([]), 0.0, PERIOD, 12) == (0, 0)


# start-up

def startup_run(final, tau, cycles=85):
    time = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    vout = final * (1 - np.exp(-time / tau))
    gates = [closing_times([1] * cycles) for _ in range(4)]
    return time, vout, gates


def test_t90_known_answer():
    tau = 1e-6
    time, vout, gates = startup_run(1.55, tau)
    rise, final = measure.t90(time, vout, PERIOD, 20, 1.7, gates)
    assert final == pytest.approx(1.55, rel=1e-3)
    # the cycle mean lags the output by half a period
    assert rise == pytest.approx(tau * np.log(10) + PERIOD / 2, rel=0.02)


def test_t90_refuses_a_passive_plateau():
    time, vout, gates = startup_run(0.77 * 1.7, 1e-6)
    rise, final = measure.t90(time, vout, PERIOD, 20, 1.7, gates)
    assert rise is None
    assert final == pytest.approx(0.77 * 1.7, rel=1e-3)


def test_t90_refuses_a_gate_that_stopped_closing():
    time, vout, gates = startup_run(1.55, 1e-6)
    gates[2] = gates[2][gates[2] < 70 * PERIOD]
    rise, _ = measure.t90(time, vout, PERIOD, 20, 1.7, gates)
    assert rise is None



def write_startup_run(folder, vout, cycles=70, t_wake=2e-6):
    time = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    store = vout(time)
    edges = closing_times([1] * cycles)
    columns = {"time": time, "v(store)": store, "v(vddc)": store}
    for gate in measure.GATES_FAST:
        columns[f"v(xdut.{gate})"] = gate_wave(time, edges, store)
    columns["v(xdut.wake)"] = np.where(time >= t_wake, store, 0.0)
    write_waves(str(folder / "startup.txt"), columns)
    write_params(str(folder / "params.txt"), freq_hz=FREQ, vcoil_v=1.7)


def test_startup_bench_known_answer(tmp_path, capsys):
    tau = 1e-6
    write_startup_run(tmp_path, lambda t: 1.55 * (1 - np.exp(-t / tau)))
    assert measure.main(["startup", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "t90_us") == pytest.approx(1e6 * (tau * np.log(10) + PERIOD / 2), rel=0.02)
    assert printed(out, "final_v") == pytest.approx(1.55, rel=2e-3)


# a rise of 0.6% over the final window is settled and one of 1.3% is not, so a factor of 2 in the share shows
@pytest.mark.parametrize("tau, settled", [(1.5e-6, True), (1.8e-6, False)])
def test_startup_bench_refuses_an_unfinished_rise(tmp_path, capsys, tau, settled):
    write_startup_run(tmp_path, lambda t: 1.55 * (1 - np.exp(-t / tau)))
    assert measure.main(["startup", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "final_drift_mv") > 0
    assert ("t90_us = " in out) == settled
    if not settled:
        assert "has not ended" in out


def test_startup_bench_refuses_an_unfinished_fall(tmp_path, capsys):
    write_startup_run(tmp_path, lambda t: 1.55 * (1 + np.exp(-t / 1.8e-6)))
    assert measure.main(["startup", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "final_drift_mv") < 0
    assert "t90_us = " not in out

def test_settle_time_known_answer():
    time = np.linspace(0, 20e-6, 2001)
    current = 0.25e-6 * (1 - np.exp(-time / 1e-6))
    assert measure.settle_time(time, current, 0.25e-6) == pytest.approx(1e-6 * np.log(10), abs=2e-8)


def test_settle_time_of_a_dead_reference():
    time = np.linspace(0, 20e-6, 2001)
    assert measure.settle_time(time, np.zeros_like(time), 0.25e-6) is None


def test_settle_time_of_a_late_excursion():
    time = np.linspace(0, 20e-6, 2001)
    current = np.full_like(time, 0.25e-6)
    current[(time > 12e-6) & (time < 13e-6)] = 0.1e-6
    assert measure.settle_time(time, current, 0.25e-6) == pytest.approx(13e-6, abs=2e-8)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "absent.txt"))
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 1
    assert measure.main(["function", "--dir", str(tmp_path)]) == 1
    assert measure.main(["ref_startup", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["garbled_waves.txt", "truncated_waves.txt"])
def test_garbled_waves_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(os.path.join(CASES, name))


def test_garbled_params_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_params(os.path.join(CASES, "garbled_params.txt"))


def test_missing_vector_fails():
    waves = rectifier_run()
    del waves["i(vctl)"]
    with pytest.raises(measure.MeasureError):
        measure.steady_state(waves, PARAMS, 10)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.steady_state(rectifier_run(cycles=5), PARAMS, 10)


# whole benches on synthetic runs

def gate_wave(time, edges, supply, period=PERIOD):
    """A gate that falls at each edge and rises again a tenth of a period later."""
    closed = np.zeros_like(time, dtype=bool)
    for edge in edges:
        closed |= (time >= edge) & (time < edge + 0.1 * period)
    return np.where(closed, 0.0, supply)


def test_control_wake_counts_closings_after_wake(tmp_path, capsys):
    time = np.linspace(0, 30 * PERIOD, 30 * 400 + 1)
    supply = np.full_like(time, 1.0)
    wake = np.where(time > 5 * PERIOD, 1.0, 0.0)
    edges = closing_times([1] * 30)
    acp = 0.5 + 0.7 * np.sin(2 * np.pi * FREQ * time)
    write_waves(tmp_path / "control_wake.txt", {
        "time": time, "v(vddc)": supply, "v(wake)": wake,
        "v(gp1f)": gate_wave(time, edges, supply), "v(gp1s)": gate_wave(time, edges, supply),
        "i(vrep)": np.full_like(time, 0.2e-6), "v(acp)": acp})
    write_params(tmp_path / "params.txt", freq_hz=FREQ)
    assert measure.main(["control_wake", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wake_v = 1" in out
    assert "iu_at_wake_ua = 0.2" in out
    assert out.count("closings_at_wake = 1") == 4
    assert "net_off_at_wake_ns" in out


def test_control_wake_without_wake_fails(tmp_path):
    time = np.linspace(0, 30 * PERIOD, 30 * 400 + 1)
    zeros = np.zeros_like(time)
    write_waves(tmp_path / "control_wake.txt", {
        "time": time, "v(vddc)": zeros + 1.0, "v(wake)": zeros, "v(gp1f)": zeros, "v(gp1s)": zeros,
        "i(vrep)": zeros, "v(acp)": zeros})
    write_params(tmp_path / "params.txt", freq_hz=FREQ)
    assert measure.main(["control_wake", "--dir", str(tmp_path)]) == 1


def function_files(folder, wake_from, skip_cycle=None):
    for name, freq in (("fast", FREQ), ("slow", 125e3)):
        period = 1 / freq
        time = np.linspace(0, 30 * period, 30 * 400 + 1)
        supply = np.full_like(time, 1.45)
        counts = [1] * 30
        if skip_cycle is not None:
            counts[skip_cycle] = 0
        edges = np.array([(c + 0.3) * period for c in range(30) if counts[c]])
        columns = {"time": time, "v(vddc)": supply,
                   "v(xdut.wake)": np.where(time > wake_from * period, 1.45, 0.0),
                   "v(store)": supply}
        for gate in ("gp1f", "gp1s", "gp2f", "gp2s"):
            held = name == "slow" and gate.endswith("f")
            columns[f"v(xdut.{gate})"] = supply if held else gate_wave(time, edges, supply, period)
        write_waves(folder / f"function_{name}.txt", columns)
        write_params(folder / f"params_{name}.txt", freq_hz=freq, vcoil_v=1.7)


def test_function_prints_fewest_and_most(tmp_path, capsys):
    function_files(tmp_path, wake_from=2)
    assert measure.main(["function", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("pulses_per_cycle = 1") == 12
    assert "gf_closings_slow = 0" in out


def test_function_catches_a_skipped_closing(tmp_path, capsys):
    function_files(tmp_path, wake_from=2, skip_cycle=25)
    assert measure.main(["function", "--dir", str(tmp_path)]) == 0
    assert "pulses_per_cycle = 0" in capsys.readouterr().out


def test_function_prints_nothing_before_wake(tmp_path, capsys):
    function_files(tmp_path, wake_from=25)
    assert measure.main(["function", "--dir", str(tmp_path)]) == 0
    assert "pulses_per_cycle" not in capsys.readouterr().out


def test_wake_time_skips_a_glitch_on_a_low_rail():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.clip(time / 4e-6, 0, 1.4)
    wake = np.where(time < 0.5e-6, 0.8 * supply, 0.0)
    wake[time > 5e-6] = supply[time > 5e-6]
    assert measure.wake_time(time, wake, supply) == pytest.approx(5e-6, abs=2e-8)


def test_wake_time_of_a_wake_that_falls_again():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.full_like(time, 1.4)
    wake = np.where((time > 2e-6) & (time < 9e-6), 1.4, 0.0)
    assert measure.wake_time(time, wake, supply) is None


def test_net_turn_off_known_delays_and_signs():
    crossings = np.array([1.0, 2.0, 3.0]) * PERIOD
    rises = crossings + np.array([1e-9, -0.5e-9, 2e-9])
    assert measure.net_turn_off(crossings, rises, PERIOD) == pytest.approx([1e-9, -0.5e-9, 2e-9], abs=1e-15)


def test_net_turn_off_ignores_far_edges_and_fails_without_one():
    crossings = np.array([1.0, 2.0]) * PERIOD
    rises = np.array([1.0 * PERIOD + 3e-9, 1.5 * PERIOD])
    with pytest.raises(measure.MeasureError):
        measure.net_turn_off(crossings, rises, PERIOD)


def test_rising_edges_find_only_rising_crossings():
    time = np.linspace(0.1e-6, 2.2e-6, 21001)
    values = np.sin(2 * np.pi * 1e6 * time)
    assert measure.rising_edges(time, values, 0.0) == pytest.approx([1e-6, 2e-6], abs=1e-10)


# special cases

def field_run(reverse_share=0.0, closing_at=None, cycles=40, tcut_cycles=10):
    """A 1.5 V store on 1.5 kohm whose pin current turns negative by a known share of the load's after the cut."""
    time = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    tcut = tcut_cycles * PERIOD
    load = 1.5 / 1.5e3
    waves = {
        "time": time,
        "v(store)": np.full_like(time, 1.5),
        "i(vmout)": np.where(time < tcut, 2 * load, -reverse_share * load),
    }
    for gate in measure.GATES_FAST:
        waves[f"v(xdut.{gate})"] = np.full_like(time, 1.5)
    if closing_at is not None:
        waves["v(xdut.gp2s)"] = np.where(time > closing_at, 0.0, 1.5)
    params = {"freq_hz": FREQ, "rload_ohm": 1.5e3, "tcut_s": tcut}
    return waves, params


def test_after_field_known_share_and_sign():
    waves, params = field_run(reverse_share=0.1)
    reverse_pct, closings = measure.after_field(waves, params, 20)
    assert reverse_pct == pytest.approx(10, rel=1e-3)
    assert closings == 0
    waves["i(vmout)"] = -waves["i(vmout)"]
    assert measure.after_field(waves, params, 20)[0] == pytest.approx(0, abs=1e-9)


def test_after_field_counts_late_closings_only():
    waves, params = field_run(closing_at=35 * PERIOD)
    assert measure.after_field(waves, params, 20)[1] == 1
    waves, params = field_run(closing_at=25 * PERIOD)
    assert measure.after_field(waves, params, 20)[1] == 0


def test_after_field_needs_a_cycle_after_the_tank_died():
    waves, params = field_run()
    with pytest.raises(measure.MeasureError):
        measure.after_field(waves, params, 30)


def voltage_run(vout=1.9, swing=1.0, gate=0.0):
    time = np.linspace(0, 4 * PERIOD, 801)
    phase = 2 * np.pi * FREQ * time
    waves = {"time": time, "v(acp)": 1.0 + swing * np.sin(phase), "v(acn)": 1.0 - swing * np.sin(phase),
             "v(vout)": np.full_like(time, vout)}
    for name in measure.GATES_FAST:
        waves[f"v(xdut.{name})"] = np.full_like(time, gate)
    return waves


def test_device_voltages_known_answer():
    largest = measure.device_voltages(voltage_run())
    assert largest["mp1f"] == pytest.approx(2.0, abs=1e-3)
    assert largest["mn1"] == pytest.approx(2.0, abs=1e-3)
    largest = measure.device_voltages(voltage_run(vout=2.5, swing=0.5))
    assert largest["mp2s"] == pytest.approx(2.5, abs=1e-3)
    assert largest["mn2"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("fast_vout, slow_vout", [(2.2, 1.9), (1.9, 2.2)])
def test_device_voltages_worst_in_both_orders(tmp_path, capsys, fast_vout, slow_vout):
    write_waves(tmp_path / "voltages_fast.txt", voltage_run(vout=fast_vout))
    write_waves(tmp_path / "voltages_slow.txt", voltage_run(vout=slow_vout))
    assert measure.main(["device_voltages", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "v_device_max_v") == pytest.approx(2.2, abs=1e-3)
    assert printed(out, "v_device_max_run_v") == pytest.approx(2.2, abs=1e-3)


def test_device_voltages_from_a_start_time():
    waves = voltage_run()
    waves["v(acp)"] = np.where(waves["time"] < PERIOD, -0.5, waves["v(acp)"])
    assert measure.device_voltages(waves)["mp1f"] == pytest.approx(2.4, abs=1e-3)
    assert measure.device_voltages(waves, 2 * PERIOD)["mp1f"] == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.device_voltages(waves, 5 * PERIOD)


def test_device_voltages_missing_run_fails(tmp_path):
    write_waves(tmp_path / "voltages_fast.txt", voltage_run())
    assert measure.main(["device_voltages", "--dir", str(tmp_path)]) == 1


def test_wrong_range_counts_repeated_closings(tmp_path, capsys):
    waves = switched_run(delays=(5e-9, 5e-9), conduction=(20e-9, 20e-9))
    time = waves["time"]
    waves["v(xdut.gp1s)"] = waves["v(xdut.gp1f)"].copy()
    waves["v(xdut.gp2s)"] = waves["v(xdut.gp2f)"].copy()
    rise = math.asin(0.625) / (2 * math.pi * FREQ)
    again = 17 * PERIOD + rise + 40e-9
    waves["v(xdut.gp1f)"] = np.minimum(waves["v(xdut.gp1f)"], switch_gate(time, [again], [again + 10e-9], 1.5))
    waves["v(vddc)"] = waves["v(store)"]
    write_waves(tmp_path / "pce.txt", waves)
    write_params(tmp_path / "params.txt", **PARAMS)
    assert measure.main(["wrong_range", "--dir", str(tmp_path), "--cycles", "8"]) == 0
    out = capsys.readouterr().out
    assert printed(out, "closings_max_gp1f") == 2
    assert printed(out, "closings_min_gp1f") == 1
    assert printed(out, "closings_max_gp2f") == 1
    assert printed(out, "pce_pct") == pytest.approx(93.75, rel=1e-3)
    assert printed(out, "both_closed_ns") == pytest.approx(0, abs=1e-6)
# WAKE held through start-up

def wake_files(folder, falls_at=(), skip_cycle=None, wake_rail=1.0, cycles=60):
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    supply = np.clip(time / (20 * PERIOD), 0, 1) * 1.2
    wake = np.where(supply >= wake_rail, supply, 0.0)
    wake[(time > 2 * PERIOD) & (time < 4 * PERIOD)] = supply[(time > 2 * PERIOD) & (time < 4 * PERIOD)]
    for fall in falls_at:
        wake[(time > fall * PERIOD) & (time < (fall + 2) * PERIOD)] = 0.0
    counts = [1] * cycles
    if skip_cycle is not None:
        counts[skip_cycle] = 0
    edges = np.array([(c + 0.3) * PERIOD for c in range(cycles) if counts[c]])
    columns = {"time": time, "v(store)": supply, "v(vddc)": supply, "v(xdut.wake)": wake}
    for gate in ("gp1f", "gp1s", "gp2f", "gp2s"):
        columns[f"v(xdut.{gate})"] = gate_wave(time, edges, supply)
    write_waves(folder / "wake.txt", columns)
    write_params(folder / "params.txt", freq_hz=FREQ, vcoil_v=1.5)


def test_wake_rise_skips_a_low_rail_and_counts_falls():
    time = np.linspace(0, 10e-6, 10001)
    supply = np.clip(time / 4e-6, 0, 1.2)
    wake = np.where(time < 0.5e-6, 0.9 * supply, 0.0)
    wake[time > 5e-6] = supply[time > 5e-6]
    wake[(time > 6e-6) & (time < 6.5e-6)] = 0.0
    wake[(time > 8e-6) & (time < 8.2e-6)] = 0.0
    rise, falls = measure.wake_rise_and_falls(time, wake, supply, 0.8)
    assert rise == pytest.approx(5e-6, abs=2e-9)
    assert falls == 2


def test_wake_rise_absent():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.full_like(time, 1.2)
    assert measure.wake_rise_and_falls(time, np.zeros_like(time), supply, 0.8) == (None, 0)


def test_wake_hold_clean_start(tmp_path, capsys):
    wake_files(tmp_path)
    assert measure.main(["wake_hold", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wake_falls = 0" in out
    assert out.count("closings_after_wake = 1") == 8
    assert "wake_rail_v = 1" in out
    assert "t_wake_us = 2.458" in out


def test_wake_hold_counts_a_hiccup(tmp_path, capsys):
    wake_files(tmp_path, falls_at=(30,))
    assert measure.main(["wake_hold", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    assert "wake_falls = 1" in capsys.readouterr().out


def test_wake_hold_catches_a_skipped_closing(tmp_path, capsys):
    wake_files(tmp_path, skip_cycle=40)
    assert measure.main(["wake_hold", "--cycles", "20", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("closings_after_wake = 0") == 4
    assert out.count("closings_after_wake = 1") == 4


def test_wake_hold_without_wake_fails(tmp_path):
    wake_files(tmp_path, wake_rail=2.0)
    assert measure.main(["wake_hold", "--cycles", "20", "--dir", str(tmp_path)]) == 1


def test_wake_hold_with_too_few_cycles_fails(tmp_path):
    wake_files(tmp_path)
    assert measure.main(["wake_hold", "--cycles", "50", "--dir", str(tmp_path)]) == 1


# RANGE changed while running

def overlap_square(start, width):
    return lambda grid: ((grid / PERIOD) % 1.0 >= start) & ((grid / PERIOD) % 1.0 < start + width)


def test_overlap_time_known_answer():
    first = overlap_square(0.1, 0.3)
    second = overlap_square(0.35, 0.3)
    both = measure.overlap_time(first, second, 0.0, 10 * PERIOD, PERIOD / 2000)
    assert both == pytest.approx(10 * 0.05 * PERIOD, rel=0.01)
    apart = measure.overlap_time(first, overlap_square(0.5, 0.3), 0.0, 10 * PERIOD, PERIOD / 2000)
    assert apart == 0.0


def range_files(folder, overlap_in=None, double_in=None, wake_fall_in=None):
    for name in ("switch", "low"):
        cycles = 45 if name == "switch" else 30
        time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
        supply = np.full_like(time, 1.5)
        side1 = np.array([(c + 0.2) * PERIOD for c in range(cycles)])
        side2 = np.array([(c + 0.7) * PERIOD for c in range(cycles)])
        width2 = np.full(cycles, 0.1)
        if overlap_in == name:
            width2[20] = 0.55
        columns = {"time": time, "v(vddc)": supply, "v(range)": supply,
                   "v(xdut.wake)": supply.copy()}
        if wake_fall_in == name:
            columns["v(xdut.wake)"][time > 25 * PERIOD] = 0.0
        gate1 = gate_wave(time, side1, supply)
        if double_in == name:
            gate1 = np.minimum(gate1, gate_wave(time, np.array([10.45 * PERIOD]), supply))
        closed2 = np.zeros_like(time, dtype=bool)
        for edge, width in zip(side2, width2):
            closed2 |= (time >= edge) & (time < edge + width * PERIOD)
        columns["v(xdut.gp1f)"] = gate1
        columns["v(xdut.gp1s)"] = gate1
        columns["v(xdut.gp2f)"] = np.where(closed2, 0.0, supply)
        columns["v(xdut.gp2s)"] = columns["v(xdut.gp2f)"]
        write_waves(folder / f"range_{name}.txt", columns)
        write_params(folder / f"params_{name}.txt", freq_hz=FREQ, vcoil_v=1.7)


def test_range_switch_clean(tmp_path, capsys):
    range_files(tmp_path)
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "both_closed_ns = 0\n" in out
    assert "both_closed_low_ns = 0\n" in out
    assert "closings_max = 1\n" in out
    assert "closings_max_low = 1\n" in out


@pytest.mark.parametrize("run, figure, other", [
    ("switch", "both_closed_ns", "both_closed_low_ns"),
    ("low", "both_closed_low_ns", "both_closed_ns"),
])
def test_range_switch_overlap_in_either_run(tmp_path, capsys, run, figure, other):
    range_files(tmp_path, overlap_in=run)
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    line = next(text for text in out.splitlines() if text.startswith(figure + " ="))
    assert float(line.split("=")[1]) == pytest.approx(1e9 * 0.05 * PERIOD, rel=0.02)
    assert f"{other} = 0\n" in out


@pytest.mark.parametrize("run, figure, other", [
    ("switch", "closings_max", "closings_max_low"),
    ("low", "closings_max_low", "closings_max"),
])
def test_range_switch_double_closing_in_either_run(tmp_path, capsys, run, figure, other):
    range_files(tmp_path, double_in=run)
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"{figure} = 2\n" in out
    assert f"{other} = 1\n" in out


@pytest.mark.parametrize("run, figure, other", [
    ("switch", "wake_falls", "wake_falls_low"),
    ("low", "wake_falls_low", "wake_falls"),
])
def test_range_switch_counts_wake_falls(tmp_path, capsys, run, figure, other):
    range_files(tmp_path, wake_fall_in=run)
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"{figure} = 1\n" in out
    assert f"{other} = 0\n" in out


def test_range_switch_without_wake_fails(tmp_path):
    range_files(tmp_path)
    waves = measure.read_waves(str(tmp_path / "range_low.txt"))
    del waves["v(xdut.wake)"]
    write_waves(tmp_path / "range_low.txt", waves)
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 1


def test_range_switch_missing_run_fails(tmp_path):
    range_files(tmp_path)
    os.remove(tmp_path / "range_low.txt")
    assert measure.main(["range_switch", "--dir", str(tmp_path)]) == 1


# charged store with the coil at rest

def store_run(folder, duration=5e-6, control=50e-6, spike=10e-3, pin_share=0.5):
    time = np.linspace(1e-12, duration, 50001)
    vstore = 1.66 * np.exp(-time / 1.5e-6)
    ip = np.full_like(time, control)
    ip[(time >= 1e-6) & (time < 1e-6 + 1e-9)] += spike
    write_waves(folder / "charged_store.txt", {
        "time": time, "v(store)": vstore, "i(vcap)": vstore / 1.5e3 + ip,
        "i(vmout)": -pin_share * ip, "i(vctl)": (1 - pin_share) * ip})
    write_params(folder / "params.txt", rload_ohm=1.5e3, vstore_v=1.66)


def figures_of(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_charged_store_known_answer(tmp_path, capsys):
    store_run(tmp_path)
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    spike_share = 10e-3 * 1e-9 / 5e-6
    assert figures["i_ip_mean_ua"] == pytest.approx(1e6 * (50e-6 + spike_share), rel=0.01)
    assert figures["i_ip_peak_ua"] == pytest.approx(10050, rel=1e-3)
    assert figures["i_ip_peak_10ns_ua"] == pytest.approx(1e6 * (50e-6 + 10e-3 * 1e-9 / 10e-9), rel=0.02)
    load = 1.66 * 1.5e-6 * (1 - np.exp(-5e-6 / 1.5e-6)) / 5e-6 / 1.5e3
    assert figures["i_load_mean_ma"] == pytest.approx(1e3 * load, rel=1e-3)
    assert figures["i_store_mean_ma"] == pytest.approx(1e3 * (load + 50e-6 + spike_share), rel=1e-3)


def test_charged_store_counts_both_pins(tmp_path, capsys):
    store_run(tmp_path, pin_share=1.0, spike=0.0)
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["i_ip_mean_ua"] == pytest.approx(50, rel=1e-3)
    store_run(tmp_path, pin_share=0.0, spike=0.0)
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["i_ip_mean_ua"] == pytest.approx(50, rel=1e-3)


def test_charged_store_short_run_fails(tmp_path):
    store_run(tmp_path, duration=4e-6)
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 1


def test_charged_store_missing_and_garbled_fail(tmp_path):
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 1
    store_run(tmp_path)
    with open(tmp_path / "charged_store.txt", "a") as handle:
        handle.write("5.1e-06 1.0 abc 0 0\n")
    assert measure.main(["charged_store", "--dir", str(tmp_path)]) == 1


# comparator testbench

VDD = 1.5
SLOW_PERIOD = 8e-6
T_UP = VDD / 30e6
T_DOWN = (VDD + 0.18) / 30e6 + 0.5e-9 + 0.13 / 16e6
T_LOW = (VDD + 0.18) / 30e6 + 0.5e-9 + 0.18 / 16e6 + (VDD - 0.05) / 60e6


def toggled(time, edges, first, second, width=0.2e-9):
    """A level that starts at first and swaps between first and second over width centred on each edge."""
    knots, levels = [time[0]], [first]
    for edge in edges:
        knots += [edge - 0.5 * width, edge + 0.5 * width]
        levels += [levels[-1], second if levels[-1] == first else first]
    knots.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, knots, levels)


def fast_input(time):
    phase = time % PERIOD
    knots = [0, (VDD + 0.18) / 30e6, (VDD + 0.18) / 30e6 + 0.5e-9, T_LOW - (VDD - 0.05) / 60e6, T_LOW, PERIOD]
    return np.interp(phase, knots, [0, VDD + 0.18, VDD + 0.13, VDD - 0.05, 0, 0])


def comparator_files(folder, fast=(3e-9, 6e-9, 1e-9, 1.5e-9), first_cycle=(4e-9, 8e-9, 2e-9, 3e-9),
                     slow=(150e-9, 160e-9, 30e-9, 35e-9), trips=((0.06, 0.02), (0.03, 0.01)), toggles=1):
    """A run of each comparator whose OUT and gate move a known time after each crossing of INP through INN.

    Each tuple of delays holds OUT rising, the gate falling, OUT falling and the gate rising.
    """
    time = np.linspace(0, PERIOD + T_LOW, 24000)
    up = T_UP + PERIOD * np.arange(2)
    down = T_DOWN + PERIOD * np.arange(2)
    outs, gates = [], []
    for cycle, (on, on_gate, off, off_gate) in enumerate((first_cycle, fast)):
        outs += [up[cycle] + on, down[cycle] + off]
        gates += [up[cycle] + on_gate, down[cycle] + off_gate]
    write_waves(folder / "delay_fast.txt", {
        "time": time, "v(inpf)": fast_input(time), "v(innf)": np.full_like(time, VDD),
        "v(outf)": toggled(time, outs, 0.0, VDD), "v(gff)": toggled(time, gates, VDD, 0.0),
        "i(vddf)": np.full_like(time, -50e-6), "i(vunit)": np.full_like(time, 0.2e-6)})

    # a sine from -0.1 V to VDD + 0.1 V, measured from its trough at 0.75 of its period
    time = np.linspace(0, 1.75 * SLOW_PERIOD, 14001)
    inp = 0.5 * VDD + 0.85 * np.sin(2 * np.pi * time / SLOW_PERIOD)
    rise = (1 + math.asin(0.75 / 0.85) / (2 * np.pi)) * SLOW_PERIOD
    fall = (1.5 - math.asin(0.75 / 0.85) / (2 * np.pi)) * SLOW_PERIOD
    on, on_gate, off, off_gate = slow
    write_waves(folder / "delay_slow.txt", {
        "time": time, "v(inps)": inp, "v(inns)": np.full_like(time, VDD),
        "v(outs)": toggled(time, [rise + on, fall + off], 0.0, VDD, 4e-9),
        "v(gss)": toggled(time, [rise + on_gate, fall + off_gate], VDD, 0.0, 4e-9),
        "i(vdds)": np.where(time > SLOW_PERIOD, -1e-6, -3e-6), "i(vunit)": np.full_like(time, 0.2e-6)})

    # ramp both inputs up over 6 us and back down, the slow one 1 us later
    time = np.linspace(0, 13.5e-6, 6751)
    columns = {"time": time}
    for name, start, low, high, (close, open_) in (("f", 0.5e-6, -0.1, 0.25, trips[0]),
                                                   ("s", 1.5e-6, -0.05, 0.1, trips[1])):
        diff = np.interp(time, [start, start + 6e-6, start + 12e-6], [low, high, low])
        edges = [start + 6e-6 * (close - low) / (high - low), start + 6e-6 + 6e-6 * (high - open_) / (high - low)]
        edges = [edge + 20e-9 * k for edge in edges for k in range(2 * toggles - 1)]
        columns.update({f"v(inp{name})": VDD + diff, f"v(inn{name})": np.full_like(time, VDD),
                        f"v(out{name})": toggled(time, edges, 0.0, VDD, 8e-9)})
    write_waves(folder / "trip.txt", columns)
    write_params(folder / "params.txt", vdd_v=VDD, period_fast_s=PERIOD, cycles_fast=2,
                 start_slow_s=0.75 * SLOW_PERIOD, period_slow_s=SLOW_PERIOD, ramp_time_s=6e-6, fast_from_s=0.5e-6,
                 slow_from_s=1.5e-6)


def comparator_figures(folder, capsys):
    assert measure.main(["comparator_delay", "--dir", str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_comparator_delay_known_answer(tmp_path, capsys):
    comparator_files(tmp_path)
    figures = comparator_figures(tmp_path, capsys)
    assert figures["net_on_fast_ns"] == pytest.approx(3, abs=0.005)
    assert figures["net_on_gate_fast_ns"] == pytest.approx(6, abs=0.005)
    assert figures["net_off_fast_ns"] == pytest.approx(1, abs=0.005)
    assert figures["net_off_gate_fast_ns"] == pytest.approx(1.5, abs=0.005)
    assert figures["net_on_gate_slow_ns"] == pytest.approx(160, abs=0.05)
    assert figures["net_off_gate_slow_ns"] == pytest.approx(35, abs=0.05)
    assert figures["net_off_slow_ns"] == pytest.approx(30, abs=0.05)
    assert figures["vos_close_fast_mv"] == pytest.approx(60, abs=0.1)
    assert figures["vos_open_fast_mv"] == pytest.approx(20, abs=0.1)
    assert figures["vos_close_slow_mv"] == pytest.approx(30, abs=0.1)
    assert figures["vos_open_slow_mv"] == pytest.approx(10, abs=0.1)
    assert figures["i_fast_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["iu_ua"] == pytest.approx(0.2, rel=1e-6)
    assert figures["i_slow_ua"] == pytest.approx(0.25 * 3 + 0.75 * 1, rel=1e-4)


def test_comparator_delay_early_opening_is_negative(tmp_path, capsys):
    comparator_files(tmp_path, fast=(3e-9, 6e-9, -2e-9, -1.2e-9), slow=(150e-9, 160e-9, -40e-9, -30e-9))
    figures = comparator_figures(tmp_path, capsys)
    assert figures["net_off_fast_ns"] == pytest.approx(-2, abs=0.005)
    assert figures["net_off_gate_fast_ns"] == pytest.approx(-1.2, abs=0.005)
    assert figures["net_off_gate_slow_ns"] == pytest.approx(-30, abs=0.05)


@pytest.mark.parametrize("fast, first_cycle", [
    ((3e-9, 6e-9, 1e-9, 1.5e-9), (3e-9, 6e-9, 1e-9, 40e-9)),
    ((3e-9, 6e-9, 1e-9, 40e-9), (3e-9, 6e-9, 1e-9, 1.5e-9)),
    ((3e-9, 16e-9, 1e-9, 20e-9), (3e-9, 6e-9, 1e-9, 1.5e-9)),
])
def test_comparator_delay_times_the_last_cycle_only(tmp_path, capsys, fast, first_cycle):
    comparator_files(tmp_path, fast=fast, first_cycle=first_cycle)
    if fast[3] > 30e-9 or fast[1] > T_DOWN - T_UP:
        # the gate opens after the run ends, or closes after INP has fallen back through INN
        assert measure.main(["comparator_delay", "--dir", str(tmp_path)]) == 1
        out = capsys.readouterr().out
        assert "net_off_gate_fast_ns" not in out
        return
    assert comparator_figures(tmp_path, capsys)["net_off_gate_fast_ns"] == pytest.approx(1.5, abs=0.005)


def test_comparator_delay_takes_the_first_edge_of_a_toggling_out(tmp_path, capsys):
    comparator_files(tmp_path, trips=((0.06, 0.02), (0.03, 0.01)), toggles=3)
    figures = comparator_figures(tmp_path, capsys)
    assert figures["vos_close_slow_mv"] == pytest.approx(30, abs=0.1)
    assert figures["vos_open_slow_mv"] == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("trips", [((0.06, 0.3), (0.03, 0.01)), ((0.06, 0.02), (0.15, 0.01))])
def test_comparator_delay_fails_when_out_never_moves_on_the_ramp(tmp_path, trips):
    comparator_files(tmp_path, trips=trips)
    assert measure.main(["comparator_delay", "--dir", str(tmp_path)]) == 1


def test_comparator_delay_fails_on_missing_or_garbled_runs(tmp_path):
    for name in ("trip.txt", "delay_slow.txt", "params.txt"):
        comparator_files(tmp_path)
        os.remove(tmp_path / name)
        assert measure.main(["comparator_delay", "--dir", str(tmp_path)]) == 1
    comparator_files(tmp_path)
    with open(tmp_path / "delay_fast.txt", "a") as handle:
        handle.write("1e-6 1.0 1.5 x 0 0\n")
    assert measure.main(["comparator_delay", "--dir", str(tmp_path)]) == 1
    comparator_files(tmp_path)
    write_params(tmp_path / "params.txt", vdd_v=VDD, period_fast_s=PERIOD)
    assert measure.main(["comparator_delay", "--dir", str(tmp_path)]) == 1
