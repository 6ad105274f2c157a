# Tests of the table of control current beside reverse charge

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spread  # noqa: E402


def write_run(folder, name, ictl, reverse, text=None):
    path = os.path.join(folder, name)
    os.makedirs(path)
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(text if text is not None else
                     f"steady state over the last 5 cycles\npce_pct = 80.5\nvcr = 0.88\nreverse_pct = {reverse}\n"
                     f"ictl_ua = {ictl}\ndelay_off_max_ns = 1.45\n")


def bench(tmp_path, samples, nominal=(100.0, 2.0)):
    folder = str(tmp_path / "pce_fast")
    write_run(folder, "ss_cold", *nominal)
    for number, (ictl, reverse) in samples.items():
        write_run(folder, f"ss_cold_sample_{number}", ictl, reverse)
    return folder


# known answers, with the unequal values in both orders

def test_lowest_current_and_worst_reverse(tmp_path):
    nominal, samples = spread.read_runs(bench(tmp_path, {1: (90.0, 12.0), 2: (60.0, 3.0)}), "ss_cold")
    figures = spread.summary(nominal, samples)
    assert figures["lowest_ictl_sample"] == 2
    assert figures["lowest_ictl_ua"] == 60.0
    assert figures["lowest_ictl_under_pct"] == pytest.approx(40.0)
    assert figures["worst_reverse_sample"] == 1
    assert figures["worst_reverse_pct"] == 12.0


def test_lowest_current_and_worst_reverse_swapped(tmp_path):
    nominal, samples = spread.read_runs(bench(tmp_path, {1: (60.0, 3.0), 2: (90.0, 12.0)}), "ss_cold")
    figures = spread.summary(nominal, samples)
    assert figures["lowest_ictl_sample"] == 1
    assert figures["worst_reverse_sample"] == 2


def test_share_under_nominal_has_its_sign(tmp_path):
    nominal, samples = spread.read_runs(bench(tmp_path, {1: (110.0, 1.0)}), "ss_cold")
    assert spread.summary(nominal, samples)["lowest_ictl_under_pct"] == pytest.approx(-10.0)


def test_table_lists_each_sample_in_order(tmp_path, capsys):
    folder = bench(tmp_path, {2: (60.0, 3.0), 1: (90.0, 12.0), 10: (95.0, 1.0)} | {k: (99.0, 1.0) for k in range(3, 10)})
    assert spread.main([folder, "--limit", "10"]) == 0
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [line.split("|")[1].strip() for line in lines] == [str(k) for k in range(1, 11)]
    assert "| 1 | 90.0 | 12.00 |" in out
    assert "lowest control current 60.0 uA in sample 2, 40.0% under" in out
    assert "over 10%: [1]" in out


# missing or garbled input fails

def test_missing_folder_fails(tmp_path, capsys):
    assert spread.main([str(tmp_path / "nothing")]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_nominal_run_fails(tmp_path):
    folder = str(tmp_path / "pce_fast")
    write_run(folder, "ss_cold_sample_1", 90.0, 1.0)
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.read_runs(folder, "ss_cold")


def test_no_sample_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="no mismatch sample"):
        spread.read_runs(bench(tmp_path, {}), "ss_cold")


def test_a_lost_sample_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match=r"lacks samples \[2\]"):
        spread.read_runs(bench(tmp_path, {1: (90.0, 1.0), 3: (80.0, 2.0)}), "ss_cold")


def test_run_without_a_figure_fails(tmp_path):
    folder = bench(tmp_path, {1: (90.0, 1.0)})
    write_run(folder, "ss_cold_sample_2", 0, 0, text="measure: the output moved 3.1 mV over the window\n")
    with pytest.raises(spread.SpreadError, match="no value for"):
        spread.read_runs(folder, "ss_cold")


def test_garbled_number_fails(tmp_path):
    folder = bench(tmp_path, {1: (90.0, 1.0)})
    write_run(folder, "ss_cold_sample_2", 0, 0, text="ictl_ua = 9x.1\nreverse_pct = 1\n")
    with pytest.raises(spread.SpreadError, match="cannot read the line"):
        spread.read_runs(folder, "ss_cold")
