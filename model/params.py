"""Parameters of the violin-bridge model

The parameter set is a plain dict read from JSON: the corner's temperature and coil amplitude at the top level,
and for each range ("fast" at 6.78 MHz, "slow" at 125 kHz) the comparator's law, bias, offsets and delays, the
bridge's resistances and body diode, and the control current. Every key must be present and known, every value
a finite number of the right sign, so that a model run never starts from a guessed value.

    temp_c, vcoil_v
    fast, slow:
        comparator: law ("square_root" with vov_v, or "tanh" with kappa), ib_a, vos_open_v, vos_closed_v,
                    q_trip_c, t_on_s, t_off_s
        switches:   r_f_ohm, r_s_ohm, r_low_ohm (at a gate-source voltage of 1.5 V), vt_low_v, diode_vf_v,
                    diode_r_ohm
        control:    ictl_a

The comparator's offsets are trip points in v(terminal) - v(VOUT): a positive offset means that the terminal
must be above VOUT for the comparator to see zero input. vos_open_v applies while the switch is open (it sets
the closing) and vos_closed_v while the switch is closed (it sets the opening).
"""

import json
import math
import os

RANGES = ("fast", "slow")
LAWS = ("square_root", "tanh")

# the low side's on-resistance is given at this gate-source voltage, about its gate drive at the typical corner
LOW_SIDE_VGS_REF_V = 1.5

# sign rule of each key: "positive" (> 0), "nonnegative" (>= 0) or "any"
COMPARATOR_KEYS = {
    "law": None,
    "ib_a": "positive",
    "vos_open_v": "any",
    "vos_closed_v": "any",
    "q_trip_c": "nonnegative",
    "t_on_s": "nonnegative",
    "t_off_s": "nonnegative",
}
LAW_KEYS = {"square_root": {"vov_v": "positive"}, "tanh": {"kappa": "positive"}}
SWITCH_KEYS = {
    "r_f_ohm": "positive",
    "r_s_ohm": "positive",
    "r_low_ohm": "positive",
    "vt_low_v": "any",
    "diode_vf_v": "nonnegative",
    "diode_r_ohm": "positive",
}
CONTROL_KEYS = {"ictl_a": "nonnegative"}
TOP_KEYS = {"temp_c": "any", "vcoil_v": "positive"}

# what a value of each unit is called in a message
KINDS = {"_ohm": "resistance", "_f": "capacitance", "_a": "current", "_c": "charge", "_s": "time",
         "_v": "voltage", "kappa": "slope factor"}


class ParameterError(Exception):
    pass


def _kind(key):
    for suffix, name in KINDS.items():
        if key.endswith(suffix):
            return name
    return "value"


def _number(d, key, rule, where):
    path = f"{where}.{key}" if where else key
    if key not in d:
        raise ParameterError(f"{path}: missing")
    value = d[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: {value!r} is not a number")
    if math.isnan(value):
        raise ParameterError(f"{path}: NaN is not a number")
    if math.isinf(value):
        raise ParameterError(f"{path}: {value} is not finite")
    if rule == "positive" and value <= 0:
        raise ParameterError(f"{path}: {value} is not positive, a {_kind(key)} here must be above zero")
    if rule == "nonnegative" and value < 0:
        raise ParameterError(f"{path}: {value} is negative, a {_kind(key)} can not be negative")
    return float(value)


def _table(parent, key, where):
    path = f"{where}.{key}" if where else key
    if key not in parent:
        raise ParameterError(f"{path}: missing")
    value = parent[key]
    if not isinstance(value, dict):
        raise ParameterError(f"{path}: {value!r} is not a table of parameters")
    return value, path


def _no_unknown(d, known, where):
    for key in d:
        if key not in known:
            path = f"{where}.{key}" if where else key
            raise ParameterError(f"{path}: unknown parameter")


def check_params(d):
    """Check a parameter dict and return a clean copy with every number as a float.

    Raises ParameterError naming the key for a missing key, a value that is not a finite number, a resistance,
    capacitance, current, charge or time of the wrong sign, an unknown law or an unknown key.
    """
    if not isinstance(d, dict):
        raise ParameterError(f"the parameter set is {type(d).__name__}, not a table of parameters")
    _no_unknown(d, set(TOP_KEYS) | set(RANGES), "")
    clean = {key: _number(d, key, rule, "") for key, rule in TOP_KEYS.items()}
    if clean["temp_c"] <= -273.15:
        raise ParameterError(f"temp_c: {clean['temp_c']} is below absolute zero")
    for rng in RANGES:
        section, where = _table(d, rng, "")
        _no_unknown(section, {"comparator", "switches", "control"}, where)

        # check the comparator, whose keys depend on its law
        comp, path = _table(section, "comparator", where)
        if "law" not in comp:
            raise ParameterError(f"{path}.law: missing")
        law = comp["law"]
        if law not in LAWS:
            raise ParameterError(f"{path}.law: unknown law {law!r}, expected one of {', '.join(LAWS)}")
        rules = {key: rule for key, rule in COMPARATOR_KEYS.items() if rule is not None}
        rules.update(LAW_KEYS[law])
        _no_unknown(comp, set(rules) | {"law"}, path)
        checked = {"law": law}
        checked.update({key: _number(comp, key, rule, path) for key, rule in rules.items()})
        if law == "tanh" and checked["kappa"] > 1:
            raise ParameterError(f"{path}.kappa: {checked['kappa']} is above 1, a slope factor 1/n is at most 1")

        # check the bridge and the control
        switches, path = _table(section, "switches", where)
        _no_unknown(switches, set(SWITCH_KEYS), path)
        bridge = {key: _number(switches, key, rule, path) for key, rule in SWITCH_KEYS.items()}
        if bridge["vt_low_v"] >= LOW_SIDE_VGS_REF_V:
            raise ParameterError(f"{path}.vt_low_v: {bridge['vt_low_v']} V is not below the "
                                 f"{LOW_SIDE_VGS_REF_V} V at which r_low_ohm is given")
        control, path = _table(section, "control", where)
        _no_unknown(control, set(CONTROL_KEYS), path)
        clean[rng] = {
            "comparator": checked,
            "switches": bridge,
            "control": {key: _number(control, key, rule, path) for key, rule in CONTROL_KEYS.items()},
        }
    return clean


def load_params(path):
    """Read a parameter set from a JSON file and check it."""
    if not os.path.exists(path):
        raise ParameterError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    try:
        d = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error.msg} at line {error.lineno}, "
                             f"column {error.colno})") from None
    try:
        return check_params(d)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
