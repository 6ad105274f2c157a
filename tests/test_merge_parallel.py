# Tests of the parallel-device merge

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from merge_parallel import MergeError, main, merge  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def instances(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(item.split("=") for item in fields[6:])
            rows[fields[0]] = (fields[1:5], {key: float(value) for key, value in params.items()})
    return rows


def test_fingers_merge_into_one_device_with_their_junctions():
    text, before, after = merge(case("merge_fingers.spice"))
    assert (before, after) == (5, 2)
    rows = instances(text)
    nets, params = rows["X0"]
    assert nets == ["D", "G", "S", "B"]
    assert params["m"] == 4 and params["mult"] == 4
    # the drain node D carries 0.145 + 0.145 (X1 swapped) + 0.145 + 0.145 um2, the source 0.29 + 0.29 + 0.145 + 0.145
    assert params["m"] * params["ad"] == pytest.approx(0.58)
    assert params["m"] * params["as"] == pytest.approx(0.87)
    assert params["m"] * params["pd"] == pytest.approx(5.16)
    assert params["m"] * params["ps"] == pytest.approx(7.74)


def test_a_wider_device_and_a_capacitor_stay_as_they_are():
    text, _, _ = merge(case("merge_fingers.spice"))
    nets, params = instances(text)["X4"]
    assert params["w"] == 2 and "m" not in params
    assert "C0 D S 1.5f" in text.splitlines()


def test_a_parameter_that_the_merge_does_not_handle_fails():
    with pytest.raises(MergeError, match="sa"):
        merge(case("merge_unknown_parameter.spice"))


def test_a_missing_ends_fails():
    with pytest.raises(MergeError, match="no .ends"):
        merge(case("merge_no_ends.spice"))


def test_a_garbled_number_fails():
    with pytest.raises(MergeError, match="not a number"):
        merge(case("merge_garbled_number.spice"))


def test_a_netlist_with_no_transistor_fails():
    with pytest.raises(MergeError, match="no transistor"):
        merge("* empty\n.subckt cell A B\nC0 A B 1f\n.ends cell\n")


def test_a_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
