#!/usr/bin/env python3
"""Joins the parallel MOS fingers of an extracted netlist into one instance each, with ng.

Magic writes every finger as its own device, about 520 in int1 against 60 in its schematic, and
the channel transient spends most of its time evaluating devices. A group of fingers with the same
gate, bulk, length, width and the same two S/D nets becomes one device written as the schematic
writes it (w the total, ng the count), with the junction areas and perimeters summed on the side
each finger has on each net. Every other line, the wiring capacitance too, is copied unchanged.

    python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    words = line.split()
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(word.split("=", 1) for word in words[6:])
    return name, drain, gate, source, bulk, model, params


def main(source_path, out_path):
    lines = open(source_path).read().splitlines()
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[5] in MOS:
            name, drain, gate, source, bulk, model, params = parse(line)
            if set(params) - {"ad", "as", "pd", "ps", "w", "l", "pre_layout"}:
                raise ValueError(f"unexpected parameters in {line!r}")
            key = (model, gate, bulk, params["l"], params["w"], frozenset((drain, source)))
            groups.setdefault(key, []).append((name, drain, source, params))
            if len(groups[key]) == 1:
                kept.append(key)
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, length, width, _ = item
        fingers = groups[item]
        name, drain, source, _ = fingers[0]
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, finger_drain, _, params in fingers:
            same = finger_drain == drain
            sums["ad"] += value(params["ad" if same else "as"])
            sums["pd"] += value(params["pd" if same else "ps"])
            sums["as"] += value(params["as" if same else "ad"])
            sums["ps"] += value(params["ps" if same else "pd"])
        total = value(width) * len(fingers)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total * 1e6:.6g}u l={length} "
                   f"ng={len(fingers)} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                   f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} pre_layout=0")
    out.insert(1, f"* fingers joined by layout/merge_fingers.py: {sum(map(len, groups.values()))}"
                  f" MOS fingers as {len(groups)} devices")
    open(out_path, "w").write("\n".join(out) + "\n")
    print(f"{out_path}: {sum(map(len, groups.values()))} fingers as {len(groups)} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
