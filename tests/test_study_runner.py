import importlib.util
import subprocess
import time

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("runner", ROOT / "benches" / "study" / "runner.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def test_results_keep_the_order_of_the_keys():
    # the first key finishes last
    def slow_first(key):
        time.sleep(0.05 if key == "a" else 0)
        return key.upper()

    assert list(runner.run_parallel(slow_first, ["a", "b", "c"], 2).items()) == [("a", "A"), ("b", "B"), ("c", "C")]


def test_a_failed_run_is_kept_as_its_error():
    def function(key):
        if key == 2:
            raise runner.RunError("seed 2: no value printed")
        return key

    results = runner.run_parallel(function, [1, 2, 3], 2)
    assert results[1] == 1 and results[3] == 3
    assert isinstance(results[2], runner.RunError)
    with pytest.raises(runner.RunError, match="seed 2"):
        runner.raise_failures(results)


def test_every_failure_is_listed():
    def function(key):
        raise runner.RunError(f"run {key} failed")

    with pytest.raises(runner.RunError) as caught:
        runner.raise_failures(runner.run_parallel(function, ["x", "y"], 1))
    assert "run x failed" in str(caught.value) and "run y failed" in str(caught.value)


def test_no_failure_raises_nothing():
    runner.raise_failures(runner.run_parallel(lambda key: key, [1, 2], 2))


def test_another_exception_stops_the_run():
    def function(key):
        raise ZeroDivisionError

    with pytest.raises(ZeroDivisionError):
        runner.run_parallel(function, [1], 1)


def test_sixth_corner_header():
    lines = runner.header("ss_cold_slowpassives")
    assert lines[0].endswith("cornerMOSlv.lib mos_ss") and lines[2].endswith("cornerRES.lib res_wcs")
    assert lines[5].endswith("cornerDIO.lib dio_ss") and lines[6:] == [".temp -40", ".param vdd=1.08"]


def test_a_named_corner_and_its_conditions_give_one_header():
    for corner, conditions in runner.CORNERS.items():
        assert runner.header(corner, seed=7) == runner.model_header(*conditions, seed=7)


@pytest.mark.parametrize("process, passives", [("st", "typ"), ("ss", "slow")])
def test_an_unknown_process_or_passives_fails(process, passives):
    with pytest.raises(runner.RunError, match="unknown"):
        runner.model_header(process, 1.08, -40, passives)


def test_a_netlist_without_the_bandgap_subckt_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt bandgap_copy A B\n.ends\n")
    with pytest.raises(runner.RunError, match="no bandgap subckt"):
        runner.read_netlist(path)
    with pytest.raises(runner.RunError, match="missing"):
        runner.read_netlist(tmp_path / "none.spice")


def test_a_commit_outside_a_checkout(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bandgap VDD VSS VBG PBIAS\n.ends\n")
    assert runner.checkout_commit(path).startswith("none")


def test_a_changed_netlist_is_dirty(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *words], cwd=tmp_path,
                       check=True, capture_output=True)

    path = tmp_path / "cells.spice"
    path.write_text(".subckt bandgap VDD VSS VBG PBIAS\n.ends\n")
    (tmp_path / "other.txt").write_text("a\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "netlist")
    assert not runner.checkout_commit(path).endswith("-dirty")
    (tmp_path / "other.txt").write_text("b\n")
    assert not runner.checkout_commit(path).endswith("-dirty")
    path.write_text(".subckt bandgap VDD VSS VBG PBIAS\n* changed\n.ends\n")
    assert runner.checkout_commit(path).endswith("-dirty")


def test_table_columns_as_wide_as_their_widest_cell():
    text = runner.table(["Corner", "VBG"], [["tt", "0.59992 V"], ["ss_cold_slowpassives", "0.6 V"]])
    assert text.splitlines() == [
        "====================  =========",
        "Corner                VBG",
        "====================  =========",
        "tt                    0.59992 V",
        "ss_cold_slowpassives  0.6 V",
        "====================  =========",
    ]


@pytest.mark.parametrize("status", [0, 1])
def test_script_leaves_with_the_status_of_main(status):
    with pytest.raises(SystemExit) as ended:
        runner.script("study", lambda: status)
    assert ended.value.code == status


def test_script_ends_a_run_error_with_status_1_and_its_message(capsys):
    def main():
        raise runner.RunError("seed 3 failed")

    with pytest.raises(SystemExit) as ended:
        runner.script("study", main)
    assert ended.value.code == 1
    assert capsys.readouterr().err == "study: seed 3 failed\n"


def test_script_lets_other_errors_through():
    def main():
        raise ValueError("not a run error")

    with pytest.raises(ValueError):
        runner.script("study", main)
