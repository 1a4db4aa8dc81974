import math

import numpy as np
import pytest

from meas import post
from meas.waves import MeasureError

F_RF, F_LO, F_IF = 1.0e9, 1.11e9, 110e6


def write_run(folder, rf_p, rf_n, depth=1.0, stop=60e-9, step=2e-12):
    """An ideal commutating quad fed with the given RF current amplitudes into its folding nodes."""
    time = np.arange(0, stop + step / 2, step)
    sink = 2.5e-3
    fold_p = rf_p * np.sin(2 * math.pi * F_RF * time)
    fold_n = rf_n * np.sin(2 * math.pi * F_RF * time)
    state = depth * np.sign(np.sin(2 * math.pi * F_LO * time + 0.3))
    into_p = sink - fold_p
    into_n = sink - fold_n
    if_p = -(into_p * (1 + state) + into_n * (1 - state)) / 2
    if_n = -(into_p * (1 - state) + into_n * (1 + state)) / 2
    rows = np.column_stack([time, if_p, if_n, fold_p, fold_n])
    np.savetxt(folder / "quad_conv.txt", rows, header="time i(vifp) i(vifn) i(vrfp) i(vrfn)", comments="")
    (folder / "quad_conv.stim").write_text(f"f_rf {F_RF:g}\nf_lo {F_LO:g}\nf_if {F_IF:g}\n")
    return folder


def test_ideal_commutation_gives_one(tmp_path):
    eta = post.quad_conv(write_run(tmp_path, 0.2e-3, -0.2e-3))["eta"]
    assert eta == pytest.approx(1.0, abs=0.01)


def test_one_sided_drive_is_not_doubled(tmp_path):
    # the ratio uses the differential RF current, so a drive on one side only still gives one
    eta = post.quad_conv(write_run(tmp_path, 0.4e-3, 0.0))["eta"]
    assert eta == pytest.approx(1.0, abs=0.01)


def test_half_commutation_gives_half(tmp_path):
    eta = post.quad_conv(write_run(tmp_path, 0.2e-3, -0.2e-3, depth=0.5))["eta"]
    assert eta == pytest.approx(0.5, abs=0.005)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "quad_conv.stim").write_text(f"f_rf {F_RF:g}\nf_lo {F_LO:g}\nf_if {F_IF:g}\n")
    with pytest.raises(MeasureError):
        post.quad_conv(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "quad_conv"]) == 1
