import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mesabias import trim_report
from mesabias.benches import iref, loop
from mesabias.sizing import devices

TEMPS = (-40, 125)
SUPPLIES = (2.5, 3.6)


class ProbeError(RuntimeError):
    pass


def nets(text):
    """The nets of the iref subcircuit: its ports and every node that an element of it names."""
    lines = text.splitlines()
    start, end = iref.subcircuit(lines)
    found = set(lines[start].split()[2:])
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        found.update(word for word in fields[1:] if "=" not in word)
    return found


def with_capacitor(text, net, farads, other="vss"):
    """The netlist with an ideal capacitor of the probe from net to other inside the iref subcircuit."""
    if farads < 0:
        raise ProbeError(f"a probe capacitor of {farads:g} F is negative")
    known = nets(text)
    for name in (net, other):
        if name not in known:
            raise ProbeError(f"the iref subcircuit has no net {name}")
    if farads == 0:
        return text
    lines = text.splitlines()
    _, end = iref.subcircuit(lines)
    lines[end:end] = [f"Cprobe {net} {other} {farads:g}"]
    return "\n".join(lines) + "\n"


def farads(text):
    try:
        return iref.quantity(text, "the probe capacitance")
    except iref.BenchError as error:
        raise ProbeError(str(error)) from error


def cases(names, temps=TEMPS, supplies=SUPPLIES):
    corners = {corner.name: corner for corner in devices.corners()}
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ProbeError(f"no corner {', '.join(unknown)} in the specification")
    return [(corners[name], temp, vdd) for name in names for temp in temps for vdd in supplies]


def probe(folder, netlist, net, added, case, other="vss"):
    """Phase margin at codes 0 and 2047 with each added capacitance: {farads: {code: degrees}}."""
    corner, temp, vdd = case
    text = Path(netlist).read_text()
    found = {}
    for value in added:
        where = Path(folder) / f"{corner.name}_{temp:g}_{vdd:g}_{net}_{value * 1e15:g}f"
        where.mkdir(parents=True, exist_ok=True)
        loaded = where / "iref.spice"
        loaded.write_text(with_capacitor(text, net, value, other))
        run = trim_report.make_run(where, corner, loaded, temp, vdd=vdd)
        found[value] = {code: margin.phase_margin for code, (_, margin) in loop.measure(run).items()}
    return found


def table(rows, added):
    """One line a case: the least margin of both codes for each added capacitance."""
    head = "corner  temp  vdd  " + "  ".join(f"{value * 1e15:>7g} fF" for value in added)
    lines = [head]
    for (corner, temp, vdd), found in rows:
        lines.append(f"{corner.name:<6} {temp:>5g} {vdd:>4g}  " +
                     "  ".join(f"{min(found[value].values()):10.2f}" for value in added))
    worst = [min(min(found[value].values()) for _, found in rows) for value in added]
    lines.append("least" + " " * 17 + "  ".join(f"{value:10.2f}" for value in worst))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the loop bench with a capacitor added from a "
                                                 "named net of an extracted netlist")
    parser.add_argument("netlist", help="extracted netlist of iref")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--net", default="y")
    parser.add_argument("--to", default="vss", help="the capacitor's other net")
    parser.add_argument("--add", nargs="+", default=["0", "150f", "400f"], help="capacitances, such as 150f")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in devices.corners()])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        added = [farads(value) for value in args.add]
        chosen = cases(args.corners)
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda case: probe(args.folder, args.netlist, args.net, added, case, args.to),
                                  chosen))
    except (ProbeError, *iref.spice_errors()) as error:
        print(f"loop probe: {error}", file=sys.stderr)
        return 1
    print(f"least phase margin (degrees) of codes 0 and 2047 with a capacitor from {args.net} to {args.to}")
    print(table(list(zip(chosen, found)), added))
    return 0


if __name__ == "__main__":
    sys.exit(main())
