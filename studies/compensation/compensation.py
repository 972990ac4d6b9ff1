import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mesabias import loop_probe, trim_report
from mesabias.benches import iref, loop

CAP = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+l=([\d.]+)u\s+w=([\d.]+)u\s*$")


def scaled(text, top, bottom, factor):
    """Every cap_cmim from top to bottom with its area times factor; factor 0 removes them."""
    lines, found = [], 0
    for line in text.splitlines():
        match = CAP.match(line)
        if match and {match.group(2), match.group(3)} == {top, bottom}:
            found += 1
            if factor == 0:
                continue
            side = float(match.group(4)) * math.sqrt(factor)
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} cap_cmim l={side:.3f}u w={side:.3f}u"
        lines.append(line)
    if not found:
        raise ValueError(f"no cap_cmim from {top} to {bottom}")
    return "\n".join(lines) + "\n"


def nulled(text, ohms=0.0, length=0.0):
    """Cc's plates on y moved to a node of their own, which an ideal resistor of the study, or an rhigh of 0.5 um
    by length um, joins to y."""
    if not ohms and not length:
        return text
    lines, found = [], 0
    for line in text.splitlines():
        match = CAP.match(line)
        if match and {match.group(2), match.group(3)} == {"vg", "y"}:
            found += 1
            line = line.replace(" y ", " ynull ", 1)
        lines.append(line)
    if not found:
        raise ValueError("no cap_cmim from vg to y")
    text = "\n".join(lines) + "\n"
    start, end = iref.subcircuit(text.splitlines())
    lines = text.splitlines()
    lines[end:end] = [f"Rnull ynull y {ohms:g}" if ohms else f"Xnull ynull y vss rhigh w=0.5u l={length:g}u m=1 b=0"]
    return "\n".join(lines) + "\n"


def variant(text, cc=1.0, cx=1.0, c1=1.0, rz=0.0, rzl=0.0):
    text = scaled(text, "vg", "y", cc)
    text = scaled(text, "x", "vdd", cx)
    text = scaled(text, "vg", "vss", c1)
    return nulled(text, rz, rzl)


def parse(words):
    found = {"cc": 1.0, "cx": 1.0, "c1": 1.0, "rz": 0.0, "rzl": 0.0}
    for word in words.split(","):
        key, _, value = word.partition("=")
        if key not in found:
            raise ValueError(f"unknown knob {key}")
        found[key] = iref.quantity(value, key)
    return found


def margins(folder, netlist, knobs, case):
    corner, temp, vdd = case
    where = Path(folder) / f"{corner.name}_{temp:g}_{vdd:g}"
    where.mkdir(parents=True, exist_ok=True)
    path = where / "iref.spice"
    path.write_text(variant(Path(netlist).read_text(), **knobs))
    run = trim_report.make_run(where, corner, path, temp, vdd=vdd)
    return {code: (margin.phase_margin, margin.crossover) for code, (_, margin) in loop.measure(run).items()}


def main():
    parser = argparse.ArgumentParser(description="loop margin of an extracted netlist with Cc, Cx and C1 scaled "
                                                 "and an ideal nulling resistor in series with Cc")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("variants", nargs="+", help="such as cc=1.5,c1=0,rz=300k")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temps", nargs="+", type=float, default=[-40, 125])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    cases = loop_probe.cases(args.corners, args.temps)
    for words in args.variants:
        knobs = parse(words)
        folder = Path(args.folder) / words.replace(",", "_").replace("=", "")
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda case: margins(folder, args.netlist, knobs, case), cases))
        worst = min((margin, case, code) for case, row in zip(cases, found) for code, (margin, _) in row.items())
        margin, (corner, temp, vdd), code = worst
        crossover = min(row[code][1] for row in found for code in row)
        print(f"{words}: least {margin:.2f} degrees at {corner.name} {temp:g} C {vdd:g} V code {code}, "
              f"crossover from {crossover / 1e3:.1f} kHz", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
