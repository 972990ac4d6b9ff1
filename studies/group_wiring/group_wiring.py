import argparse
import re
from collections import Counter
from pathlib import Path

from mesabias import trim_report
from mesabias.benches import loop
from mesabias.sizing import devices

NETLIST = devices.ROOT / "cells" / "iref" / "iref.spice"
GROUPS = ("iref_mirror", "iref_ota", "iref_resistor", "iref_switches", "iref_capacitors", "pair_core")
NODES = ("y", "vg", "x")
CASES = (("ff", -40, 2.5), ("ff", -40, 3.6), ("tt", -40, 2.5), ("ss", -40, 2.5), ("fs", -40, 2.5))


def nets_of(text):
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            nets.update(word for word in words[1:] if "=" not in word and not word.startswith(("sg13", "rhigh", "cap")))
    return nets


def wiring(folder, nets):
    """The wiring capacitances of the extracted groups between nets of the reference, with the substrate taken as
    vss, and the sum of those on inner nets of a group that the reference does not name."""
    pairs = Counter()
    dropped = 0.0
    for group in GROUPS:
        path = Path(folder) / f"{group}.spice"
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) < 4 or not words[0].lower().startswith("cw"):
                continue
            ends = []
            for net in words[1:3]:
                name = re.sub(r"__.*", "", net)
                ends.append("vss" if name == "untied_substrate" else name)
            if not all(end in nets for end in ends):
                dropped += float(words[3])
                continue
            if ends[0] != ends[1]:
                pairs[tuple(sorted(ends))] += float(words[3])
    if not pairs:
        raise ValueError(f"no wiring capacitance found in {folder}")
    return pairs, dropped


def on_node(pairs, node):
    return sum(value for ends, value in pairs.items() if node in ends)


def loaded(text, pairs, scale):
    # ideal capacitors of the study only, placed before the end of the reference's subcircuit
    lines = [f"CSTUDY{index} {ends[0]} {ends[1]} {value * scale:.4g}" for index, (ends, value) in
             enumerate(sorted(pairs.items()))]
    return text.replace(".ends", "\n".join(lines) + "\n.ends", 1) if scale else text


def main():
    parser = argparse.ArgumentParser(description="phase margin with the groups' wiring capacitance on y, vg and x")
    parser.add_argument("netlists", help="folder of the groups' extracted netlists")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--only", choices=NODES, help="keep only the capacitances on this node")
    args = parser.parse_args()
    text = NETLIST.read_text()
    pairs, dropped = wiring(args.netlists, nets_of(text) | {"vdd", "vss"})
    if args.only:
        pairs = Counter({ends: value for ends, value in pairs.items() if args.only in ends})
    print(" ".join(f"{node} {on_node(pairs, node) * 1e15:.1f} fF" for node in NODES) +
          f", {len(pairs)} capacitors, {dropped * 1e15:.1f} fF on inner nets left out")
    corners = {corner.name: corner for corner in devices.corners()}
    for name, temp, vdd in CASES:
        margins = []
        for scale in (0, 1, 2):
            folder = Path(args.folder) / f"{name}_{temp}_{vdd}_{scale}"
            netlist = folder / "iref.spice"
            folder.mkdir(parents=True, exist_ok=True)
            netlist.write_text(loaded(text, pairs, scale))
            run = trim_report.make_run(folder, corners[name], netlist, temp, vdd=vdd)
            margins.append(loop.measure(run, codes=(2047,))[2047][1].phase_margin)
        print(f"{name} {temp} {vdd} " + " ".join(f"{margin:.2f}" for margin in margins))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
