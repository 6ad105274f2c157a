# Command testbench of the model against the transistors at one corner

"""The command testbench model: fits the model at the corner that signoff gives and compares it with the
whole circuit

It runs the block decks and their fits (model/fit.py) on the header and netlist that signoff hands over,
writes the parameter set into $SIGNOFF_DIR as model_params.json (with every fitted figure in model_fit.json),
runs the whole circuit's PCE in both ranges on the same header and netlist (benches/pce_fast.sp and
benches/pce_slow.sp, measured as the benches pce_fast and pce_slow measure them), runs the model in both
ranges, and prints "name = number" lines: error_fast_pp and error_slow_pp, the model's and the transistors'
figures, the fitted parameters, the fits' residuals and each run's analysis and CPU time. It exits with 1
on any failed simulation, missing figure or failed fit.
"""

import contextlib
import io
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for _folder in (ROOT, os.path.join(ROOT, "benches")):
    if _folder not in sys.path:
        sys.path.insert(0, _folder)

import measure  # noqa: E402
from model import fit  # noqa: E402
from model.comparator import ComparatorError  # noqa: E402
from model.params import ParameterError, check_params  # noqa: E402
from model.power import ModelError  # noqa: E402
from model.rectifier import edge_jitter, simulate  # noqa: E402

# the whole circuit's benches, as the configuration runs them
PCE_BENCHES = {"fast": ("pce_fast.sp", ("gp1f", "gp2f")), "slow": ("pce_slow.sp", ("gp1s", "gp2s"))}
PCE_CYCLES = 5
PCE_FIGURES = ["pce_pct", "vcr", "reverse_pct", "ictl_ua", "overdrive_on_mv", "delay_on_ns", "conduction_ns",
               "delay_off_ns", "i_off_ma"]

# figures printed for the model and the transistors side by side, with their names' units
COMPARED = [("pce_pct", "pce_{rng}_pct"), ("vcr", "vcr_{rng}"), ("reverse_pct", "reverse_{rng}_pct"),
            ("ictl_ua", "ictl_{rng}_ua"), ("overdrive_on_mv", "overdrive_on_{rng}_mv"),
            ("delay_on_ns", "delay_on_{rng}_ns"), ("conduction_ns", "conduction_{rng}_ns"),
            ("delay_off_ns", "delay_off_{rng}_ns"), ("i_off_ma", "i_off_{rng}_ma")]


def report(name, value):
    print(f"{name} = {value:.6g}")


def say(text):
    print(f"model: {text}")


def transistor_pce(corner, rng):
    """The whole circuit's figures in one range, from its deck on the corner's header and netlist."""
    deck, gates = PCE_BENCHES[rng]
    run = fit.run_deck(f"pce_{rng}", deck, corner.header, corner.netlist, corner.folder)
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            measure.bench_pce(run.folder, PCE_CYCLES, list(gates))
    except measure.MeasureError as error:
        raise fit.FitError(f"pce_{rng}: {error}") from None
    finally:
        with open(os.path.join(run.folder, "measure.txt"), "w") as handle:
            handle.write(printed.getvalue())
    return fit.read_figures(printed.getvalue(), PCE_FIGURES, f"pce_{rng}"), run


def print_parameters(params, fits):
    """Each fitted parameter and each fit's residual, in the units of its name."""
    for rng in ("fast", "slow"):
        comp = params[rng]["comparator"]
        pair = fits[rng]["pair"]
        report(f"ib_{rng}_ua", 1e6 * comp["ib_a"])
        if comp["law"] == "square_root":
            report(f"vov_{rng}_mv", 1e3 * comp["vov_v"])
        else:
            report(f"kappa_{rng}", comp["kappa"])
        report(f"pair_offset_{rng}_mv", 1e3 * pair["vos_v"])
        report(f"pair_residual_{rng}_pct", 100 * pair["residual"])
        report(f"tail_{rng}_ua", 1e6 * pair["tail_a"])
        report(f"trip_close_{rng}_mv", 1e3 * fits[rng]["trip_close_v"])
        report(f"trip_open_{rng}_mv", 1e3 * fits[rng]["trip_open_v"])
        report(f"trip_close_steep_{rng}_mv", 1e3 * fits[rng]["trip_close_steep_v"])
        report(f"trip_open_steep_{rng}_mv", 1e3 * fits[rng]["trip_open_steep_v"])
        report(f"trip_static_{rng}_mv", 1e3 * fits[rng]["noise"]["trip_v"])
        report(f"vos_open_{rng}_mv", 1e3 * comp["vos_open_v"])
        report(f"vos_closed_{rng}_mv", 1e3 * comp["vos_closed_v"])
        law_fit = fits[rng]["delay_law"]
        report(f"q_trip_{rng}_fc", 1e15 * comp["q_trip_c"])
        report(f"q_close_{rng}_fc", 1e15 * law_fit["q_close_c"])
        report(f"q_open_{rng}_fc", 1e15 * law_fit["q_open_c"])
        report(f"t_close_out_{rng}_ns", 1e9 * law_fit["t_close_s"])
        report(f"t_open_out_{rng}_ns", 1e9 * law_fit["t_open_s"])
        report(f"t_on_{rng}_ns", 1e9 * comp["t_on_s"])
        report(f"t_off_{rng}_ns", 1e9 * comp["t_off_s"])
        switches = params[rng]["switches"]
        report(f"diode_vf_{rng}_v", switches["diode_vf_v"])
        report(f"diode_r_{rng}_ohm", switches["diode_r_ohm"])
        report(f"diode_residual_{rng}_mv", 1e3 * fits[rng]["diode"]["residual_v"])
        report(f"ictl_model_{rng}_ua", 1e6 * params[rng]["control"]["ictl_a"])
        report(f"i_comparator_{rng}_ua", 1e6 * fits[rng]["i_comparator_a"])
        report(f"i_reference_{rng}_ua", 1e6 * fits[rng]["i_reference_a"])
        report(f"i_drivers_{rng}_ua", 1e6 * fits[rng]["i_drivers_a"])
        noise = fits[rng]["noise"]
        report(f"noise_{rng}_uv", 1e6 * noise["v_n_v"])
        report(f"noise_density_{rng}_nv", 1e9 * noise["density_v"])
    switches = params["fast"]["switches"]
    report("r_f_ohm", switches["r_f_ohm"])
    report("r_s_ohm", switches["r_s_ohm"])
    report("r_high_ohm", fits["switches"]["r_high_ohm"])
    report("r_low_ohm", switches["r_low_ohm"])
    report("r_low_bench_ohm", fits["switches"]["r_low_bench_ohm"])
    report("vt_low_v", switches["vt_low_v"])
    report("low_side_residual_pct", 100 * fits["switches"]["low_side"]["residual"])


def write_json(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle, indent=2, sort_keys=True)
        handle.write("\n")


def main():
    began = time.monotonic()
    try:
        corner = fit.Corner()
    except fit.FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    say(f"corner {corner.name or '(unnamed)'}, vdd {corner.vdd:g} V, {corner.temp_c:g} C, coil {corner.vcoil:g} V")
    runs = []
    failures = []

    # fit the model at the corner
    try:
        params, fits, fit_runs = fit.fit_corner(corner, report=say)
        runs += fit_runs
        params = check_params(params)
    except (fit.FitError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    write_json(os.path.join(corner.folder, "model_params.json"), params)
    write_json(os.path.join(corner.folder, "model_fit.json"),
               {key: value for key, value in fits.items() if key != "comparator_delay_text"})
    say(f"parameters written to {os.path.join(corner.folder, 'model_params.json')}")
    print_parameters(params, fits)

    # run the model in both ranges
    model = {}
    for rng in ("fast", "slow"):
        try:
            start = time.process_time()
            model[rng] = simulate(params, rng)
            report(f"cpu_model_{rng}_s", time.process_time() - start)
            report(f"model_cycles_{rng}", model[rng]["cycles"])
            noise = fits[rng]["noise"]["v_n_v"]
            report(f"jitter_off_{rng}_ps", 1e12 * edge_jitter(noise, 1e6 * model[rng]["slope_off_v_per_us"]))
        except (ModelError, ComparatorError) as error:
            failures.append(f"model, {rng} range: {error}")

    # run the transistors in both ranges
    spice = {}
    for rng in ("fast", "slow"):
        try:
            spice[rng], run = transistor_pce(corner, rng)
            runs.append(run)
        except fit.FitError as error:
            failures.append(str(error))

    # compare the model with the transistors
    for rng in ("fast", "slow"):
        if rng in model and rng in spice:
            report(f"error_{rng}_pp", abs(model[rng]["pce_pct"] - spice[rng]["pce_pct"]))
        for key, name in COMPARED:
            if rng in spice:
                report(name.format(rng=rng), spice[rng][key])
            if rng in model:
                report("model_" + name.format(rng=rng), model[rng][key])

    # print the time of each run
    cpu = 0.0
    for run in runs:
        if run.analysis_s is not None:
            report(f"time_{run.name}_s", run.analysis_s)
        report(f"cpu_{run.name}_s", run.cpu_s)
        cpu += run.cpu_s
    report("cpu_ngspice_s", cpu)
    report("wall_s", time.monotonic() - began)

    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
