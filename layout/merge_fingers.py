#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted cell into multi-finger devices.

Magic extracts one device a finger, about 480 in the OTA, which makes the whole-mixer transients
about ten times slower than the schematic. Fingers that share their gate, body and the pair of
source and drain nets are one device with nf fingers, so they are written as one instance with the
summed width and junction areas, and fully shorted dummies are dropped. MIM units, resistors and
every wiring capacitor of the extraction are kept as they are. A MIM array must stay one instance a
unit, because copies made with m share one mismatch draw and m on a subcircuit can be dropped.

    python3 layout/merge_fingers.py build/extracted/ota.spice build/reduced/ota.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE_KEYS = ("w", "ad", "as", "pd", "ps")


def parameters(words):
    found = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(f"unreadable parameter {word!r}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def merge(text):
    """The merged netlist text and a count of (fingers, devices) for the report."""
    header, tail, kept = None, None, []
    devices = OrderedDict()
    fingers = 0
    for line in join_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise ValueError("more than one subcircuit")
            header = line
        elif head == ".ends":
            tail = line
        elif head.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, body, model = words[1:6]
            sizes = parameters(words[6:])
            fingers += 1
            if drain == source == gate:
                continue
            # put the nets of each channel in one order, so mirrored fingers meet
            if source < drain:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes.get("as", "0"), sizes.get("ad", "0")
                sizes["pd"], sizes["ps"] = sizes.get("ps", "0"), sizes.get("pd", "0")
            key = (drain, gate, source, body, model, sizes["l"])
            entry = devices.setdefault(key, {name: 0.0 for name in SIZE_KEYS} | {"nf": 0})
            for name in SIZE_KEYS:
                entry[name] += number(sizes.get(name, "0"))
            entry["nf"] += 1
        elif head.startswith(("x", "c", "r")):
            if any(word.lower().startswith("m=") for word in words[1:]):
                raise ValueError(f"{words[0]} carries m=, which would give its copies one mismatch draw")
            kept.append(line)
        else:
            raise ValueError(f"unexpected line {line!r}")
    if header is None or tail is None:
        raise ValueError("no subcircuit in the netlist")

    out = [header]
    for index, ((drain, gate, source, body, model, length), entry) in enumerate(devices.items()):
        sizes = " ".join(f"{name}={entry[name]:.6g}" for name in SIZE_KEYS)
        out.append(f"XM{index} {drain} {gate} {source} {body} {model} l={length} nf={entry['nf']} {sizes}")
    out += kept
    out.append(tail)
    return "\n".join(out) + "\n", fingers, len(devices)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"error: {source}: no such file", file=sys.stderr)
        return 1
    try:
        text, fingers, count = merge(source.read_text())
    except ValueError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.stem}, Magic's extraction with parallel fingers merged by layout/merge_fingers.py\n" + text)
    print(f"merged {fingers} fingers of {source} into {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
