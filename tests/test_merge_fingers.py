import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=0.75 ps=5 w=4.5 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.75 pd=5 as=1.5 ps=10 w=4.5 l=0.15
X2 a vdd b vdd sky130_fd_pr__pfet_01v8 ad=0.75 pd=5 as=0.75 ps=5 w=4.5 l=0.15
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.75 pd=5 as=2
+ ps=9 w=4.5 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=25.6 w=25.6
X5 a b sky130_fd_pr__cap_mim_m3_1 l=25.6 w=25.6
X6 g vss vss sky130_fd_pr__res_high_po_0p69 l=37.9
C0 a vss 1.5e-15
.ends
"""


def lines_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_mirrored_fingers_merge():
    text, fingers, count = merge_fingers.merge(EXTRACTED)
    assert (fingers, count) == (4, 2)
    devices = [words for words in lines_of(text) if words[0].startswith("XM")]
    first = dict(word.split("=") for word in devices[0][6:])
    assert devices[0][1:5] == ["a", "g", "b", "vdd"]
    # both fingers carry 1.5 um2 on a once the second one is turned round
    assert float(first["w"]) == pytest.approx(9.0)
    assert first["nf"] == "2"
    assert float(first["ad"]) == pytest.approx(3.0)
    assert float(first["as"]) == pytest.approx(1.5)
    assert float(first["pd"]) == pytest.approx(20.0)
    assert devices[1][2] == "vdd"


def test_units_shorts_and_wires():
    text = merge_fingers.merge(EXTRACTED)[0]
    words = lines_of(text)
    assert ["X4", "a", "b", "sky130_fd_pr__cap_mim_m3_1", "l=25.6", "w=25.6"] in words
    assert ["C0", "a", "vss", "1.5e-15"] in words
    assert any(line[0] == "X6" for line in words)
    assert not any("vdd vdd vdd vdd" in line for line in text.splitlines())
    assert words[0][:2] == [".subckt", "cell"] and words[-1] == [".ends"]


def test_mim_units_stay_apart():
    print("checking that each MIM unit keeps its own instance and mismatch draw")
    six = "".join(f"X{10 + index} a b sky130_fd_pr__cap_mim_m3_1 l=25.6 w=25.6\n" for index in range(6))
    text = merge_fingers.merge(EXTRACTED.replace("C0 a vss", six + "C0 a vss"))[0]
    units = [words for words in lines_of(text) if "sky130_fd_pr__cap_mim_m3_1" in words]
    assert sorted(words[0] for words in units) == sorted(["X4", "X5"] + [f"X{10 + index}" for index in range(6)])
    assert not any(word.startswith("m=") for words in lines_of(text) for word in words)
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("X5 a b sky130_fd_pr__cap_mim_m3_1 l=25.6 w=25.6",
                                              "X5 a b sky130_fd_pr__cap_mim_m3_1 l=25.6 w=25.6 m=6"))


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("w=4.5 l=0.15\nX1", "w=4.5 l\nX1"))
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace(".subckt cell a b g vdd vss\n", ""))
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("C0 a vss", "L0 a vss"))
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
