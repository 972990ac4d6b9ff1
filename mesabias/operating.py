import argparse
import json
import math
import sys

from mesabias import pdk
from mesabias.benches import iref
from mesabias.sizing import devices
from mesabias.spice import Runner, SpiceError, values

ROOT = devices.ROOT
NETLIST = ROOT / "cells" / "iref" / "iref.spice"
NODES = ("x", "y", "vg", "src", "su", "a", "b", "c", "tail")
PARAMETERS = ("ids", "vds", "vgs", "vsb", "vth", "vgt", "vdss", "sdint")
STRESS_VDD = 3.6
QUANTITIES = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")
# safe-operating-area figures of the kit's thick-oxide PSP card, which the card ships switched off (SWSOA = 0)
CARD = {"vgs": 3.0, "vgd": 3.0, "vgb": 3.0, "vds": 3.0, "vdb": 1.6, "vsb": 1.6}
# the 3.3 V supply that the kit's README gives the thick oxide is taken as the rating, because the card's 1.6 V
# across a junction would already forbid an off NMOS with its drain at a 3.3 V supply
RATING = 3.3
# equation 7 is held to this fraction of the simulated drop across R1
EQUATION_LIMIT = 0.10


def deck(corner, vdd, code=iref.POWER_ON, temp=27):
    lines = [f"* iref operating point, {corner.name}", *devices.header(corner), f".lib cornerCAP.lib cap_{corner.res}",
             f".include {NETLIST}", *iref.cell_lines(vdd, code), iref.nodeset(vdd), ".control", f"option temp = {temp:g}",
             "op", "let iout = i(vload)", "let idd = -i(vdd) - i(vload)", "print iout idd",
             *(f"let v_{node} = v(xdut.{node})" for node in NODES), "print " + " ".join(f"v_{node}" for node in NODES),
             "show all : " + " ".join(PARAMETERS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_table(log, where):
    """{device: {parameter: value}} of every PSP instance inside xdut, from the columns of show."""
    table = {}
    names = []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            # the MOS instances are named M in the schematic, so X M after flattening
            names = [name[len("n.xdut."):].split(".")[0] if name.startswith("n.xdut.xm") else None
                     for name in fields[1:]]
            continue
        if fields[0] in PARAMETERS and names and any(names):
            if len(fields) != len(names) + 1:
                raise SpiceError(f"{where}: unparsed line {line.strip()!r}")
            for name, text in zip(names, fields[1:]):
                if name is None:
                    continue
                try:
                    value = float(text)
                except ValueError as error:
                    raise SpiceError(f"{where}: unparsed value in {line.strip()!r}") from error
                table.setdefault(name, {})[fields[0]] = value
    incomplete = [name for name, row in table.items() if set(row) != set(PARAMETERS)]
    if not table or incomplete:
        raise SpiceError(f"{where}: no complete device values ({', '.join(incomplete) or 'none printed'})")
    return table


def region(row):
    """Inversion and channel state from the PSP values, which are magnitudes for either device type."""
    inversion = "weak" if row["vgt"] < 0 else "strong"
    if abs(row["ids"]) < 1e-12 and row["vgt"] < -0.2:
        return "off"
    return f"{inversion}, {'saturated' if abs(row['vds']) >= row['vdss'] else 'linear'}"


def equation7(m1, m2, slope, k, temp=27):
    """I R1 of equation 7 from the thresholds at the operating point (M2 at its own source-bulk voltage)."""
    return m1["vth"] - m2["vth"] + slope * devices.thermal_voltage(temp) * math.log(k)


def point(runner, corner, vdd, name):
    log = runner.run(name, deck(corner, vdd))
    where = runner.folder(name)
    found = values(log, ["iout", "idd", *(f"v_{node}" for node in NODES)], where)
    table = device_table(log, where)
    iref.check_live(found["iout"], found["v_su"], vdd, where)
    return found, table


def stress(table):
    """Magnitudes of the six terminal voltages of every device, in the terminal names of the netlist."""
    figures = {}
    for name, row in table.items():
        vgs, vds, vsb = row["vgs"], row["vds"], row["vsb"]
        volts = {"vgs": vgs, "vgd": vgs - vds, "vgb": vgs + vsb, "vds": vds, "vdb": vds + vsb, "vsb": vsb}

        # PSP reports its columns from the lower terminal when it swaps source and drain (sdint = -1), so the
        # pairs are swapped back to the netlist's drain and source
        if row["sdint"] < 0:
            volts["vgs"], volts["vgd"] = volts["vgd"], volts["vgs"]
            volts["vsb"], volts["vdb"] = volts["vdb"], volts["vsb"]
        elif row["sdint"] != 1:
            raise SpiceError(f"{name}: sdint {row['sdint']:g} is neither 1 nor -1")
        figures[name] = {quantity: abs(value) for quantity, value in volts.items()}
    return figures


def worst_stress(figures):
    """The largest of each voltage of each device over the corners, with its corner."""
    worst = {}
    devices_seen = None
    for corner, row in figures.items():
        if devices_seen is not None and set(row["stress"]) != devices_seen:
            raise SpiceError(f"{corner}: the stress run lists other devices than the corners before it")
        devices_seen = set(row["stress"])
        for device, volts in row["stress"].items():
            if set(volts) != set(QUANTITIES):
                raise SpiceError(f"{corner}: {device} lacks {', '.join(sorted(set(QUANTITIES) - set(volts)))}")
            for quantity, value in volts.items():
                held = worst.setdefault(device, {}).get(quantity)
                if held is None or value > held[0]:
                    worst[device][quantity] = (value, corner)
    if not worst:
        raise SpiceError("no stress figures")
    return worst


def mark(quantity, value):
    """The figure with the limits that it exceeds, the card's own and the rating."""
    over = [limit for limit in (CARD[quantity], RATING) if value > limit]
    return f"{value:.3f}" + (" over " + " and ".join(f"{limit:.1f}" for limit in sorted(set(over))) if over else "")


def run(runner, corners, sizing):
    figures = {}
    for corner in corners:
        found, table = point(runner, corner, corner.vdd, f"op_{corner.name}")
        _, high = point(runner, corner, STRESS_VDD, f"stress_{corner.name}")
        m1, m2 = table["xm1"], table["xm2"]
        k = abs(table["xm1"]["ids"]) / abs(table["xm2"]["ids"])
        drop = corner.vdd - found["v_src"]
        slope = sizing["predictions"][corner.name]["n"]
        predicted = equation7(m1, m2, slope, k)
        figures[corner.name] = {
            "vdd": corner.vdd, "iout": found["iout"], "idd": found["idd"], "ir2": abs(m2["ids"]), "k": k,
            "nodes": {node: found[f"v_{node}"] for node in NODES}, "drop": drop, "drop_eq7": predicted,
            "regions": {name: region(row) for name, row in sorted(table.items())},
            "stress": stress(high)}
    return figures


def rst(figures, provenance):
    lines = [".. generated by python -m mesabias.operating, which also writes doc/iref_op.json; do not edit",
             "", f"Made on {provenance['date']} at commit {provenance['commit']} from ``cells/iref/iref.spice``.", ""]
    corners = list(figures)
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - quantity", *(f"     - {name}" for name in corners)]

    def row(label, cells):
        lines.extend([f"   * - {label}", *(f"     - {cell}" for cell in cells)])

    row("vdd (V)", [f"{figures[name]['vdd']:g}" for name in corners])
    row("iout (nA)", [f"{figures[name]['iout'] * 1e9:.2f}" for name in corners])
    row("current in R1 (nA)", [f"{figures[name]['ir2'] * 1e9:.2f}" for name in corners])
    row("supply current (nA)", [f"{figures[name]['idd'] * 1e9:.1f}" for name in corners])
    row("k, M1 current over M2 current", [f"{figures[name]['k']:.4f}" for name in corners])
    for node in ("x", "y", "vg", "src"):
        row(f"v({node}) (V)", [f"{figures[name]['nodes'][node]:.4f}" for name in corners])
    row("I R1, simulated (mV)", [f"{figures[name]['drop'] * 1e3:.2f}" for name in corners])
    row("I R1, equation 7 (mV)", [f"{figures[name]['drop_eq7'] * 1e3:.2f}" for name in corners])
    row("equation 7 against simulation", [f"{figures[name]['drop_eq7'] / figures[name]['drop'] - 1:+.1%}"
                                          for name in corners])
    lines += ["", "Regions at the corner's supply and 27 °C:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - device", *(f"     - {name}" for name in corners)]
    for device in sorted(figures[corners[0]]["regions"]):
        row(device, [figures[name]["regions"][device] for name in corners])
    card = ", ".join(f"{quantity.upper()} {CARD[quantity]:.1f} V" for quantity in QUANTITIES)
    lines += ["", f"Largest magnitude of each terminal voltage of each device over the five corners at {STRESS_VDD:g} V "
              f"and 27 °C. A figure is marked with each limit that it exceeds, the safe-operating-area figure of the "
              f"model card ({card}) and the {RATING:g} V rating.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - device", *(f"     - {quantity.upper()} (V)" for quantity in QUANTITIES)]
    for device, volts in sorted(worst_stress(figures).items()):
        row(device, [mark(quantity, volts[quantity][0]) for quantity in QUANTITIES])
    return "\n".join(lines) + "\n"


def main():
    from mesabias.sizing.__main__ import provenance
    parser = argparse.ArgumentParser(description="operating point of the iref schematic at the five corners")
    parser.add_argument("--runs", default="build/operating")
    args = parser.parse_args()
    sizing = json.loads((ROOT / "doc" / "sizing.json").read_text())
    try:
        runner = Runner(ROOT / args.runs, pdk.spiceinit(), jobs=1)
        figures = run(runner, devices.corners(), sizing)
    except (SpiceError, iref.BenchError, pdk.KitError) as error:
        print(f"operating: {error}", file=sys.stderr)
        return 1
    made = provenance()
    made["generator"] = "python -m mesabias.operating, which writes this file and doc/iref_op.rst"
    (ROOT / "doc" / "iref_op.json").write_text(json.dumps({"provenance": made, **figures}, indent=1) + "\n")
    (ROOT / "doc" / "iref_op.rst").write_text(rst(figures, made))
    return 0


if __name__ == "__main__":
    sys.exit(main())
