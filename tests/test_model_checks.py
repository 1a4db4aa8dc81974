"""Unfitted intercept checks and reused runs of the model bench"""

import pytest

from model import bench
from model.runs import RunError


def test_check_points():
    print("high mode at 0.14 V and low mode at the top of 0.04 to 0.42 V")
    checks = bench.check_cases((0.04, 0.42))
    assert checks["mid"] == [(True, 0.14, -22), (True, 0.14, -17)]
    assert checks["low_mode"] == [(False, 0.42, -27), (False, 0.42, -22)]


@pytest.mark.parametrize("extremes", [(0.15, 0.42), (0.04, 0.14)])
def test_check_point_outside_the_range_fails(extremes):
    print(f"range {extremes}")
    with pytest.raises(RunError):
        bench.check_cases(extremes)


def test_split_checks_keeps_the_order():
    print("four readings back to two points")
    checks = bench.check_cases((0.04, 0.42))
    found = bench.split_checks(checks, ["a", "b", "c", "d"])
    assert found == {"mid": ["a", "b"], "low_mode": ["c", "d"]}


def test_reused_runs(monkeypatch):
    print("two of four band cases already run at 1 GHz")
    asked = []

    def fake_runs(workspace, name, cases, dut, vdd, **options):
        asked.extend(cases)
        return [100 + index for index in range(len(cases))]

    monkeypatch.setattr(bench, "gain_runs", fake_runs)
    cases = [(True, 0.04, 0.5e9), (True, 0.04, 1.0e9), (True, 0.42, 1.0e9), (True, 0.42, 2.0e9)]
    done = {(True, 0.04, 1e9): 11.0, (False, 0.42, 1e9): 5.0, (True, 0.4200000001, 1e9): 16.0}
    assert bench.reuse_runs(None, "band", cases, done, 1.8) == [100, 11.0, 16.0, 101]
    assert asked == [cases[0], cases[3]]
