import math

import numpy as np
import pytest

from meas import post
from meas.waves import MeasureError

BOLTZMANN = 1.380649e-23
SOURCE = 4 * BOLTZMANN * 100.0
F_RF, F_IF = 1.0e9, 110e6


def write_run(folder, held_gain, conversion, held_factors, celsius=16.85):
    """A noise run whose held noise factors and conversion gain are known."""
    # output noise of each held state, the source at the run's temperature
    lines = []
    for swing, factor in held_factors:
        added = (factor - 1) * SOURCE * 290
        input_density = math.sqrt(SOURCE * (celsius + 273.15) + added)
        lines.append(f"held {swing} inoise {input_density:.9e} onoise {held_gain * input_density:.9e}")
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")

    # conversion run, balanced EMF of 2 mV and the IF at the given gain
    time = np.linspace(0, 60e-9, 6001)
    emf = 2e-3 * np.sin(2 * math.pi * F_RF * time)
    intermediate = conversion * 2e-3 * np.cos(2 * math.pi * F_IF * time)
    rows = "\n".join(f"{t:.12e} {v / 2:.9e} {-v / 2:.9e} {e / 2:.9e} {-e / 2:.9e}"
                     for t, v, e in zip(time, intermediate, emf))
    (folder / "noise_conv.txt").write_text(f"time v(ifp) v(ifn) v(rf_emf_p) v(rf_emf_n)\n{rows}\n")
    (folder / "noise.stim").write_text(f"f_rf {F_RF:g}\nf_lo {F_RF + F_IF:g}\nf_if {F_IF:g}\nr_source 50\n")
    return folder


def expected_db(held_factor, held_gain, conversion):
    return 10 * math.log10(held_factor * held_gain ** 2 / (2 * conversion ** 2))


@pytest.fixture
def room(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")


def test_ideal_commutation_gives_pi_squared_over_eight(tmp_path, room):
    print("checking the DSB figure of an ideal switching quad")
    write_run(tmp_path, 10.0, 10.0 * 2 / math.pi, [(0.2, 4.0), (-0.2, 4.0)])
    figures = post.noise(tmp_path)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(4.0 * math.pi ** 2 / 8), abs=0.02)
    assert figures["conv_db"] == pytest.approx(20 * math.log10(20 / math.pi), abs=0.02)
    assert figures["held_gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_commutation_loss_raises_the_figure(tmp_path, room):
    print("checking that 1 dB of commutation loss adds 1 dB")
    conversion = 10.0 * 2 / math.pi * 10 ** (-1 / 20)
    write_run(tmp_path, 10.0, conversion, [(0.2, 4.0), (-0.2, 4.0)])
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(expected_db(4.0, 10.0, conversion), abs=0.02)
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(4.0 * math.pi ** 2 / 8) + 1, abs=0.02)


def test_worst_held_state_in_both_orders(tmp_path, room):
    print("checking that the noisier held state is taken, whichever comes first")
    conversion = 5.0
    for states in ([(0.2, 3.0), (-0.2, 5.0)], [(0.2, 5.0), (-0.2, 3.0)]):
        write_run(tmp_path, 10.0, conversion, states)
        figures = post.noise(tmp_path)
        assert figures["nf_dsb_db"] == pytest.approx(expected_db(5.0, 10.0, conversion), abs=0.02)
        assert min(figures["nf_held_up_db"], figures["nf_held_down_db"]) == pytest.approx(
            expected_db(3.0, 10.0, conversion), abs=0.02)


def test_source_noise_moves_to_290_kelvin(tmp_path, monkeypatch):
    print("checking a hot run against the same added noise at room temperature")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path, 10.0, 5.0, [(0.2, 4.0), (-0.2, 4.0)], celsius=85)
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(expected_db(4.0, 10.0, 5.0), abs=0.02)


def test_missing_and_garbled_runs_fail(tmp_path, room, monkeypatch):
    print("checking that missing or unreadable inputs fail")
    write_run(tmp_path, 10.0, 5.0, [(0.2, 4.0), (-0.2, 4.0)])
    text = (tmp_path / "noise.txt").read_text()

    (tmp_path / "noise.txt").write_text(text.replace("onoise", "output"))
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    (tmp_path / "noise.txt").write_text(text.splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    (tmp_path / "noise.txt").write_text(text + text.splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    (tmp_path / "noise.txt").write_text(text)
    (tmp_path / "noise.stim").write_text(f"f_rf {F_RF:g}\nf_lo {F_RF + F_IF:g}\nf_if {F_IF:g}\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    write_run(tmp_path, 10.0, 5.0, [(0.2, 4.0), (-0.2, 4.0)])
    (tmp_path / "noise_conv.txt").unlink()
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    write_run(tmp_path, 10.0, 0.0, [(0.2, 4.0), (-0.2, 4.0)])
    with pytest.raises(MeasureError):
        post.noise(tmp_path)

    monkeypatch.delenv("SIGNOFF_TEMP")
    write_run(tmp_path, 10.0, 5.0, [(0.2, 4.0), (-0.2, 4.0)])
    with pytest.raises(MeasureError):
        post.noise(tmp_path)
