import importlib.util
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
