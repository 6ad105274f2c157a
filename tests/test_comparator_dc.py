# Tests of the comparator operating point

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comparator_dc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def roles_of(case):
    devices = comparator_dc.transistors(comparator_dc.read_netlist(os.path.join(CASES, case)), "comparator")
    return comparator_dc.find_roles(devices)


def names(roles, side):
    return sorted(finger.transistor.probe.split(".")[0] for finger in roles.sides[side])


def signs(roles, side):
    return {finger.transistor.probe.split(".")[0]: finger.sign for finger in roles.sides[side]}


def operating_values(roles, slow_id=(1e-7, 1e-7, 1e-7), margins_inp=(0.40, 0.35, 0.30)):
    """Every probe of the extracted case, with currents and voltages whose figures are known in closed form."""
    values = {"utv": 0.025}
    for copy, side, parameters in comparator_dc.PROBES:
        for index, finger in enumerate(roles.sides[side]):
            listed = {
                "id": 1e-7,
                "gm": 1e-10 / (1.25 * 0.025),
                "vds": finger.sign * 0.5,
                "vdsat": 0.05,
                "w": 0.93e-6 if side in ("inp", "inn") else 1e-6,
                "l": 0.5e-6 if side in ("inp", "inn") else 1e-6,
                "m": 1.0,
            }
            if copy == "weak":
                listed["id"] = 1e-10
            if copy == "slow" and side == "inp":
                listed["id"] = slow_id[index]
                listed["vds"] = finger.sign * (margins_inp[index] + 0.05)
            for parameter in parameters:
                values[comparator_dc.measure_name(copy, side, index, parameter)] = listed[parameter]
    return values


# find the devices by their connections

def test_extracted_fingers_found():
    print("reading the extracted case")
    roles = roles_of("comparator_extracted.spice")
    assert roles.tail == "tail"
    assert names(roles, "inp") == ["x4", "x6", "x8"]
    assert names(roles, "inn") == ["x10", "x5", "x7", "x9"]
    assert names(roles, "tail_slow") == ["x13", "x14"]
    assert names(roles, "tail_fast") == ["x0", "x1", "x2", "x3"]


def test_extracted_fingers_oriented():
    print("checking the orientation of reversed fingers")
    roles = roles_of("comparator_extracted.spice")
    assert signs(roles, "inp") == {"x4": 1, "x6": 1, "x8": -1}
    assert signs(roles, "inn") == {"x5": -1, "x7": 1, "x9": 1, "x10": 1}
    assert signs(roles, "tail_slow") == {"x13": 1, "x14": -1}
    assert signs(roles, "tail_fast") == {"x0": 1, "x1": -1, "x2": 1, "x3": -1}


def test_schematic_devices_found():
    print("reading the schematic case")
    roles = roles_of("comparator_schematic.spice")
    assert roles.tail == "tail"
    assert names(roles, "inp") == ["xm1"]
    assert names(roles, "inn") == ["xm2"]
    assert names(roles, "tail_slow") == ["xmts"]
    assert names(roles, "tail_fast") == ["xmtf"]
    assert roles.sides["inp"][0].transistor.probe == "xm1.msky130_fd_pr__nfet_01v8"
    assert roles.sides["tail_fast"][0].transistor.probe == "xmtf.msky130_fd_pr__nfet_01v8_lvt"


def test_nested_pair_found():
    print("reading the case with a pair subcircuit")
    roles = roles_of("comparator_nested.spice")
    assert roles.tail == "tail"
    assert sorted((finger.transistor.probe, finger.sign) for finger in roles.sides["inp"]) == [
        ("xpair.xa.msky130_fd_pr__nfet_01v8", 1), ("xpair.xb.msky130_fd_pr__nfet_01v8", -1)]
    assert [finger.transistor.probe for finger in roles.sides["tail_slow"]] == ["mts"]


@pytest.mark.parametrize("case, message", [
    ("comparator_no_slow_tail.spice", "gate on NB"),
    ("comparator_short_line.spice", "x2 has 2 nodes, not 4"),
    ("comparator_lost_node.spice", "neither a subcircuit"),
    ("comparator_no_ends.spice", "has no .ends"),
    ("no_such_netlist.spice", "no such file"),
])
def test_broken_netlist_fails(case, message):
    print(f"reading {case}, which must fail with '{message}'")
    with pytest.raises(comparator_dc.NetlistError, match=message):
        roles_of(case)


def test_missing_cell_fails():
    print("asking for a cell that the netlist lacks")
    subcircuits = comparator_dc.read_netlist(os.path.join(CASES, "comparator_extracted.spice"))
    with pytest.raises(comparator_dc.NetlistError, match="no subcircuit driver"):
        comparator_dc.transistors(subcircuits, "driver")


# figures from the probes

def test_fingers_summed_into_inversion():
    print("computing IC from three fingers of known current")
    roles = roles_of("comparator_extracted.spice")
    figures = comparator_dc.pair_figures(operating_values(roles), roles)
    assert figures["slope_factor"] == pytest.approx(1.25, rel=1e-9)
    assert figures["id1s"] == pytest.approx(3e-7, rel=1e-9)
    assert figures["w1"] == pytest.approx(3 * 0.93e-6, rel=1e-9)
    assert figures["w2"] == pytest.approx(4 * 0.93e-6, rel=1e-9)
    ispec = 2 * 1.25 * 230e-6 * 0.025 ** 2
    assert figures["ic_inp_slow"] == pytest.approx(3e-7 / (ispec * 3 * 0.93 / 0.5), rel=1e-6)
    assert figures["ic_inn_fast"] == pytest.approx(4e-7 / (ispec * 4 * 0.93 / 0.5), rel=1e-6)
    assert figures["tail_slow_ua"] == pytest.approx(0.7, rel=1e-9)
    assert figures["fingers_inp"] == 3
    assert figures["fingers_tail_fast"] == 4


def test_unequal_fingers_summed():
    print("summing fingers of unequal current")
    roles = roles_of("comparator_extracted.spice")
    figures = comparator_dc.pair_figures(operating_values(roles, slow_id=(1e-7, 2e-7, 4e-7)), roles)
    assert figures["id1s"] == pytest.approx(7e-7, rel=1e-9)


@pytest.mark.parametrize("margins", [(0.40, 0.35, 0.30), (0.30, 0.35, 0.40)])
def test_worst_finger_margin(margins):
    print(f"taking the worst of margins {margins}")
    roles = roles_of("comparator_extracted.spice")
    figures = comparator_dc.pair_figures(operating_values(roles, margins_inp=margins), roles)
    assert figures["margin_inp_slow_mv"] == pytest.approx(300, rel=1e-9)
    assert figures["margin_tail_fast_mv"] == pytest.approx(450, rel=1e-9)


def test_reversed_finger_margin():
    print("reading the margin of a finger drawn with drain and source swapped")
    roles = roles_of("comparator_extracted.spice")
    values = operating_values(roles)
    reversed_index = [finger.sign for finger in roles.sides["inp"]].index(-1)
    values[comparator_dc.measure_name("slow", "inp", reversed_index, "vds")] = -0.1
    assert comparator_dc.pair_figures(values, roles)["margin_inp_slow_mv"] == pytest.approx(50, rel=1e-9)
    values[comparator_dc.measure_name("slow", "inp", reversed_index, "vds")] = 0.1
    assert comparator_dc.pair_figures(values, roles)["margin_inp_slow_mv"] == pytest.approx(-150, rel=1e-9)


def test_missing_probe_fails():
    print("dropping one finger's probe")
    roles = roles_of("comparator_extracted.spice")
    values = operating_values(roles)
    del values[comparator_dc.measure_name("fast", "inn", 2, "id")]
    with pytest.raises(comparator_dc.MeasureError, match="fast_inn2_id"):
        comparator_dc.pair_figures(values, roles)


def test_mixed_lengths_fail():
    print("giving one finger another length")
    roles = roles_of("comparator_extracted.spice")
    values = operating_values(roles)
    values[comparator_dc.measure_name("slow", "inn", 1, "l")] = 1e-6
    with pytest.raises(comparator_dc.MeasureError, match="differ in length"):
        comparator_dc.pair_figures(values, roles)


# the simulator's log and the deck

def test_log_read():
    print("reading an ngspice log with a failed measure")
    with open(os.path.join(CASES, "comparator_dc_log.txt")) as handle:
        values = comparator_dc.read_measures(handle.read())
    assert values["utv"] == pytest.approx(0.02586492)
    assert values["out_nobias_slow_v"] == pytest.approx(1.497256e-07)
    assert values["slow_inp2_id"] == pytest.approx(-3.5e-08)
    assert "slow_inp1_id" not in values
    assert "total" not in values
    with pytest.raises(comparator_dc.MeasureError, match="slow_inp1_id"):
        comparator_dc.value(values, "slow_inp1_id")


def test_nobias_needs_both_outputs():
    print("reading the no-bias figures with one missing")
    with pytest.raises(comparator_dc.MeasureError, match="out_nobias_fast_v"):
        comparator_dc.nobias_figures({"out_nobias_slow_v": 0.0})


def test_deck_probes():
    print("writing the probes of the extracted case into the bench deck")
    roles = roles_of("comparator_extracted.spice")
    with open(os.path.join(ROOT, "benches", "comparator_dc.sp")) as handle:
        deck = comparator_dc.compose_deck(handle.read(), "header.spice", "cells.spice", roles)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[-1] == ".end"
    assert ".meas tran slow_inp2_id find @m.xslow.x8.msky130_fd_pr__nfet_01v8[id] at = 20u" in lines
    assert ".meas tran fast_tail_fast1_vdsat find @m.xfast.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at = 20u" in lines
    assert sum(line.startswith(".meas") for line in lines) == 90


def test_deck_without_end_fails():
    print("writing a deck from a template with no .end")
    roles = roles_of("comparator_extracted.spice")
    with pytest.raises(comparator_dc.MeasureError, match=".end"):
        comparator_dc.compose_deck("title\n.tran 10n 20u\n", "header.spice", "cells.spice", roles)
