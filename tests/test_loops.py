import math

import numpy as np
import pytest

from meas import post
from meas.waves import MeasureError


def second_order_step(time, damping, natural=2 * math.pi * 20e6, dip=-5e-3):
    """A dip that a second-order loop pulls back to zero, as the value after a disturbing step."""
    damped = natural * math.sqrt(1 - damping ** 2)
    return dip * np.exp(-damping * natural * time) * (np.cos(damped * time) + damping * natural / damped * np.sin(damped * time))


def margin_of(damping):
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_recovery_reads_the_damping(damping):
    # the first swing past zero is the overshoot of the same second-order step
    time = np.linspace(0, 400e-9, 4001)
    value = second_order_step(time, damping)
    dip, overshoot, margin = post.recovery(value, 1e-3)
    assert dip == pytest.approx(5e-3, rel=0.01)
    assert overshoot == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=0.03)
    assert margin == pytest.approx(margin_of(damping), abs=1.0)


def test_recovery_without_overshoot_and_small_dip():
    time = np.linspace(0, 400e-9, 4001)
    value = -5e-3 * np.exp(-time / 20e-9)
    assert post.recovery(value, 1e-3)[2] == pytest.approx(margin_of(1.0), abs=0.5)
    with pytest.raises(MeasureError):
        post.recovery(value / 100, 1e-3)
    with pytest.raises(MeasureError):
        post.recovery(value[:5], 1e-3)


def write_step(folder, damping_rep, damping_fix):
    time = np.linspace(0, 420e-9, 8401)
    rep = 0.4 + np.where(time > 20e-9, second_order_step(np.clip(time - 20e-9, 0, None), damping_rep), 0)
    fix = 0.5 + np.where(time > 220e-9, second_order_step(np.clip(time - 220e-9, 0, None), damping_fix), 0)
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, rep, fix))
    (folder / "followstep.txt").write_text(f"time v(vbr_load) v(vbq_load)\n{rows}\n")
    (folder / "followstep.stim").write_text("step_br 20e-9\nstop_br 220e-9\nstep_bq 220e-9\nstop_bq 420e-9\n")


def test_followstep_keeps_the_lines_apart(tmp_path):
    write_step(tmp_path, 0.3, 0.7)
    figures = post.followstep(tmp_path)
    assert figures["pm_step_rep_deg"] == pytest.approx(margin_of(0.3), abs=1.5)
    assert figures["pm_step_fix_deg"] == pytest.approx(margin_of(0.7), abs=1.5)
    write_step(tmp_path, 0.7, 0.3)
    figures = post.followstep(tmp_path)
    assert figures["pm_step_rep_deg"] > figures["pm_step_fix_deg"] + 20


def test_followstep_needs_its_files(tmp_path):
    with pytest.raises(MeasureError):
        post.followstep(tmp_path)
    write_step(tmp_path, 0.3, 0.7)
    (tmp_path / "followstep.stim").write_text("step_br 20e-9\n")
    with pytest.raises(KeyError):
        post.followstep(tmp_path)


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def write_tian(path_v, path_i, node, probe, loop, frequency):
    # Tian's formula gives back T for v1 = T / (T + 1) and the other three vectors at zero
    first = loop / (loop + 1)
    zero = np.zeros_like(first)
    for path, (node_value, probe_value) in ((path_v, (first, zero)), (path_i, (zero, zero))):
        rows = "\n".join(f"{f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}"
                         for f, a, b in zip(frequency, node_value, probe_value))
        path.write_text(f"frequency {node} {node} {probe} {probe}\n{rows}\n")


def test_follower_worst_over_extremes(tmp_path):
    frequency = np.logspace(3, 10, 141)
    two_pole = one_pole(frequency, 300.0, 1e5) / (1 + 1j * frequency / 20e6)
    single = one_pole(frequency, 1000.0, 1e4)
    for line, probe in (("br", "vbrprobe"), ("bq", "vbqprobe")):
        for control, loop in (("0.32", two_pole if line == "br" else single), ("0.02", single)):
            write_tian(tmp_path / f"follower_{line}_{control}_v.txt", tmp_path / f"follower_{line}_{control}_i.txt",
                       f"v(v{line}_drive)", f"i({probe})", loop, frequency)
    figures = post.follower(tmp_path)
    assert figures["pm_fix_deg"] == pytest.approx(90.0, abs=1.0)
    assert figures["pm_rep_deg"] < 60
    assert figures["loop_gain_rep_db"] == pytest.approx(20 * math.log10(300), abs=0.1)


def test_follower_missing_case_fails(tmp_path):
    frequency = np.logspace(3, 10, 141)
    loop = one_pole(frequency, 1000.0, 1e4)
    write_tian(tmp_path / "follower_br_0.32_v.txt", tmp_path / "follower_br_0.32_i.txt", "v(vbr_drive)", "i(vbrprobe)", loop, frequency)
    with pytest.raises(MeasureError):
        post.follower(tmp_path)


def two_pole(frequency, gain, second):
    return one_pole(frequency, gain, 1e5) / (1 + 1j * frequency / second)


def write_cmfb(folder, balanced, held):
    """Twelve loop cases: balanced[(mode, control)] and held[(mode, control, swing)] loop gains."""
    frequency = np.logspace(3, 10, 141)
    cases = {f"{mode}_{control}_lobuf": loop for (mode, control), loop in balanced.items()}
    cases |= {f"{mode}_{control}_{swing}": loop for (mode, control, swing), loop in held.items()}
    for case, loop in cases.items():
        write_tian(folder / f"cmfb_{case}_v.txt", folder / f"cmfb_{case}_i.txt", "v(vlg_drive)", "i(vprobe)",
                   loop(frequency), frequency)


def cmfb_cases(weak_balanced, weak_held):
    """Balanced and held cases that are all one-pole loops but for one weak case of each kind."""
    def single(frequency):
        return one_pole(frequency, 1000.0, 1e4)
    balanced = {(mode, control): single for mode in (1, 0) for control in ("0.42", "0.04")}
    held = {(mode, control, swing): single for mode in (1, 0) for control in ("0.42", "0.04") for swing in ("0.2", "-0.2")}
    balanced[weak_balanced[0]] = weak_balanced[1]
    held[weak_held[0]] = weak_held[1]
    return balanced, held


def test_cmfb_row_reads_the_balanced_cases(tmp_path):
    # a weak balanced case sets the row; a weaker held case is printed apart
    print("cmfb: weak balanced case in low mode, weaker held case")
    balanced, held = cmfb_cases(((0, "0.04"), lambda f: two_pole(f, 300.0, 20e6)),
                                ((1, "0.42", "0.2"), lambda f: two_pole(f, 300.0, 5e6)))
    write_cmfb(tmp_path, balanced, held)
    figures = post.cmfb(tmp_path)
    assert figures["pm_deg"] == pytest.approx(figures["pm_balanced_deg"])
    assert 25 < figures["pm_deg"] < 60
    assert figures["pm_held_deg"] < figures["pm_deg"] - 5
    assert figures["pm_low_mode_deg"] == pytest.approx(figures["pm_deg"])
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(300), abs=0.1)


def test_cmfb_picks_the_worst_in_both_orders(tmp_path):
    # the weak case moves from the held set to the balanced set and back
    print("cmfb: the weak loop in each set in turn")
    weak = lambda f: two_pole(f, 300.0, 5e6)
    fair = lambda f: two_pole(f, 300.0, 40e6)
    write_cmfb(tmp_path, *cmfb_cases(((1, "0.42"), weak), ((0, "0.04", "-0.2"), fair)))
    first = post.cmfb(tmp_path)
    write_cmfb(tmp_path, *cmfb_cases(((1, "0.42"), fair), ((0, "0.04", "-0.2"), weak)))
    second = post.cmfb(tmp_path)
    assert first["pm_deg"] < second["pm_deg"] - 5
    assert second["pm_held_deg"] < first["pm_held_deg"] - 5
    assert first["pm_deg"] == pytest.approx(second["pm_held_deg"], abs=0.01)
    assert first["pm_low_mode_deg"] > first["pm_deg"] + 5


def test_cmfb_missing_or_reversed_case_fails(tmp_path):
    print("cmfb: eleven cases, then a garbled one")
    balanced, held = cmfb_cases(((1, "0.42"), lambda f: one_pole(f, 1000.0, 1e4)),
                                ((1, "0.42", "0.2"), lambda f: one_pole(f, 1000.0, 1e4)))
    write_cmfb(tmp_path, balanced, held)
    (tmp_path / "cmfb_0_0.04_lobuf_v.txt").unlink()
    (tmp_path / "cmfb_0_0.04_lobuf_i.txt").unlink()
    with pytest.raises(MeasureError):
        post.cmfb(tmp_path)
    write_cmfb(tmp_path, balanced, held)
    (tmp_path / "cmfb_1_0.42_0.2_i.txt").write_text("frequency v(vlg_drive)\n1e3 garbled\n")
    with pytest.raises(MeasureError):
        post.cmfb(tmp_path)
