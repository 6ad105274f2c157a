"""Error-and-noise model of violin-bridge

A Python model of the active full-wave rectifier: the receiver coil and its tuning, the bridge's switches,
body diodes and cross-coupled low side, the comparators' laws, offsets and delays, and the store. It gives the
figures of the bench pce in either range, and the spread that the comparator's noise gives them.
"""

from .comparator import (ComparatorError, bench_delays, bench_ramp, bench_wave_fast, decision_instant,
                         differential_current, fit_delay, offset_square_root, offset_tanh, saturated_delay,
                         square_root_current, switching_instant, tanh_current, thermal_voltage)
from .params import ParameterError, check_params, load_params
from .power import BENCH, ModelError, run_to_steady_state
from .rectifier import edge_jitter, jitter, simulate

__all__ = [
    "BENCH", "ComparatorError", "ModelError", "ParameterError", "bench_delays", "bench_ramp", "bench_wave_fast",
    "check_params", "decision_instant", "differential_current", "edge_jitter", "fit_delay", "jitter",
    "load_params", "offset_square_root", "offset_tanh", "run_to_steady_state", "saturated_delay", "simulate",
    "square_root_current", "switching_instant", "tanh_current", "thermal_voltage",
]
