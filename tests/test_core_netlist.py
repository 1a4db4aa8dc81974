"""Core netlist against the top cell"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "wanvgm.spice"
CORE = ROOT / "benches" / "core.spice"

# probe splits of the core, each net to the top-cell net it was split from
SPLITS = {
    "vdd_ota": "vdd",
    "vdd_load": "vdd",
    "fold_p": "fp",
    "quad_p": "fp",
    "fold_n": "fn",
    "quad_n": "fn",
    "vlg_drive": "vlg",
    "vlg_load": "vlg",
    "vbr_drive": "vbr",
    "vbr_load": "vbr",
    "vbq_drive": "vbq",
    "vbq_load": "vbq",
    "vcg_drive": "vcg",
    "vcg_load": "vcg",
}

# top-cell instances that the core leaves to the bench
LEFT_OUT = {"xlobuf"}


def instances(text, name):
    """Instances of subcircuit NAME in a netlist: {instance: (cell, nets)}."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return found
        elif inside:
            if not words[0].startswith("x"):
                raise ValueError(f"{name}: {words[0]} is not a subcircuit instance")
            nodes = [word for word in words[1:] if "=" not in word]
            if words[0] in found:
                raise ValueError(f"{name}: {words[0]} is placed twice")
            found[words[0]] = (nodes[-1], nodes[:-1])
    raise ValueError(f"no complete subcircuit {name}")


def differences(top_text, core_text, splits=SPLITS, left_out=LEFT_OUT):
    """Each way in which the core is not the top cell with its splits mapped back."""
    top, core = instances(top_text, "wanvgm"), instances(core_text, "core")
    found = []
    for name in sorted(set(top) - left_out):
        if name not in core:
            found.append(f"{name} is missing from the core")
            continue
        cell, nets = core[name]
        joined = [splits.get(net, net) for net in nets]
        if cell != top[name][0]:
            found.append(f"{name} is a {cell} in the core and a {top[name][0]} in the top cell")
        elif joined != top[name][1]:
            found.append(f"{name} is on {' '.join(joined)} in the core and on {' '.join(top[name][1])} in the top cell")
    for name in sorted(set(core) - set(top)):
        found.append(f"{name} is in the core only")
    for name in sorted(left_out & set(core)):
        found.append(f"{name} should be left to the bench")
    return found


def test_core_matches_top_cell():
    print(f"comparing {CORE.name} with {TOP.name}")
    found = differences(TOP.read_text(), CORE.read_text())
    assert not found, "\n".join(found)


def mutate(instance, change):
    """The core's text with one instance line passed through change, which must alter it."""
    text = CORE.read_text()
    pattern = re.compile(rf"^{instance}\s.*$", re.MULTILINE)
    line = pattern.search(text)
    assert line, f"{instance} is not on a line of its own in {CORE.name}"
    changed = change(line.group(0))
    assert changed != line.group(0)
    return text[:line.start()] + changed + text[line.end():]


def swap_nets(line):
    words = line.split()
    words[1], words[2] = words[2], words[1]
    return " ".join(words)


def rename_cell(line):
    words = line.split()
    last = max(index for index, word in enumerate(words) if "=" not in word)
    words[last] += "_copy"
    return " ".join(words)


@pytest.mark.parametrize("instance, change, expected", [
    ("xsink", swap_nets, "xsink is on"),
    ("xquad", lambda line: "", "xquad is missing"),
    ("xload", rename_cell, "xload is a ifload_copy"),
    ("xota", lambda line: line.replace(" vcg_load ", " ctl "), "xota is on"),
])
def test_mutated_core_fails(instance, change, expected):
    print(f"mutating {instance}")
    found = differences(TOP.read_text(), mutate(instance, change))
    assert any(expected in line for line in found), found


def test_unmapped_split_fails():
    print("dropping the vdd_ota split")
    splits = {net: top for net, top in SPLITS.items() if net != "vdd_ota"}
    found = differences(TOP.read_text(), CORE.read_text(), splits=splits)
    assert any("xota is on" in line for line in found), found


def test_extra_instance_fails():
    print("adding an instance to the core")
    text = CORE.read_text().replace(".ends core", "xspare vdd vss ifp ifn cmfb_extra\n.ends core")
    found = differences(TOP.read_text(), text)
    assert "xspare is in the core only" in found


def test_lo_buffer_in_core_fails():
    print("placing the LO buffer in the core")
    text = CORE.read_text().replace(".ends core", "xlobuf vdd vss lop lon vbn vlob lp ln lobuf\n.ends core")
    found = differences(TOP.read_text(), text)
    assert "xlobuf should be left to the bench" in found
