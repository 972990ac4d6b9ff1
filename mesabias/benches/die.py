from pathlib import Path

from mesabias import pdk, trim
from mesabias.benches import iref
from mesabias.spice import Session

ROOM = 27
COLD = -40
HOT = 125
# ten steps each way from 27 C while searching, 1 K for the figure
COARSE = (-6.7, 9.8)
FINE = (-1, 1)
SUPPLY = (2.5, 3.6)
SUPPLY_STEP = 0.05
# a temperature sweep is two analyses, and the supply sweep two more
ANALYSES = 2 * trim.LIMIT + 2
# reltol tighter than the default: with nodesets alone, Newton stopped 3e-4 away from the gmin-stepped value
OPTIONS = ".option reltol=1e-6"


def lines(vdd, code, state=None):
    """The reference with each trim pin on a controlled source of gain 0 or 1 from vdd, so the pins follow a
    supply sweep, and the cell's own supply current in i(vcell). With a state of iref.live_state, every net of
    the cell has its nodeset there; otherwise x, y, vg, src and su alone."""
    pins = [f"Etrim{bit} t{bit} 0 vdd 0 {code >> bit & 1}" for bit in range(iref.BITS)]
    ports = ["vcell", "vss", "iout", *(f"t{bit}" for bit in reversed(range(iref.BITS)))]
    nodesets = iref.state_nodeset(state) if state is not None else [iref.nodeset(vdd)]
    return [f"Vdd vdd 0 {vdd:g}", "Vcell vdd vcell 0", "Vss vss 0 0", *pins, "Vload vdd load 0", iref.LOAD,
            "Xdut " + " ".join(ports) + " iref", *nodesets, OPTIONS]


def deck(run, netlist, code=iref.POWER_ON, state=None):
    return "\n".join([f"* iref trim session, {run.corner}", f".include {run.header.resolve()}",
                      f".include {Path(netlist).resolve()}", *lines(run.vdd, code, state), ".end", ""])


def rounded(values, digits=6):
    return [round(value, digits) for value in values]


class Die:
    """One die in one ngspice session, for the trim search and the sweeps of the trimmed code."""

    def __init__(self, session, vdd, code=iref.POWER_ON):
        self.session = session
        self.vdd = vdd
        self.code = code

    def apply(self, code):
        if not 0 <= code < 2 ** iref.BITS:
            raise iref.BenchError(f"trim code {code} is outside 0 to {2 ** iref.BITS - 1}")
        for bit in range(iref.BITS):
            if (code ^ self.code) >> bit & 1:
                self.session.command(f"alter etrim{bit} gain={code >> bit & 1}")
        self.code = code

    def live(self, found, supplies, where):
        for current, gate, vdd in zip(found["i(vload)"], found["v(xdut.su)"], supplies):
            iref.check_live(current, gate, vdd, where)

    def current(self, code, temp=ROOM):
        self.apply(code)
        self.session.command(f"option temp={temp:g}")
        found = self.session.analysis("op", ["i(vload)", "v(xdut.su)"])
        self.live(found, [self.vdd], f"code {code} at {temp:g} C")
        return found["i(vload)"][0]

    def ratio(self, code):
        """k at 27 C, the current of M1 over that of M2, which x and y held equal make S3/S4 as drawn."""
        self.apply(code)
        self.session.command(f"option temp={ROOM}")
        names = [f"@n.xdut.{device}.nsg13_hv_pmos[ids]" for device in ("xm1", "xm2")]
        found = self.session.analysis("op", names)
        first, second = (abs(found[name][0]) for name in names)
        if second <= 0:
            raise iref.BenchError(f"M2 carries no current at code {code}")
        return first / second

    def sweep(self, code, fine=False):
        self.apply(code)
        points = {}
        for end, step in zip((COLD, HOT), FINE if fine else COARSE):
            found = self.session.analysis(f"dc temp {ROOM} {end} {step:g}",
                                          ['"temp-sweep"', "i(vload)", "v(xdut.su)"])
            self.live(found, [self.vdd] * len(found["i(vload)"]), f"code {code}, sweep to {end} C")
            points.update(zip(rounded(found['"temp-sweep"']), found["i(vload)"]))
        return sorted(points.items())

    def supply(self, code, temp):
        """(vdd, iout, cell supply current) from 2.5 to 3.6 V at temp, each half swept from the run's supply."""
        self.apply(code)
        self.session.command(f"option temp={temp:g}")
        points = {}
        for end in SUPPLY:
            if abs(end - self.vdd) < 1e-9:
                continue
            step = SUPPLY_STEP if end > self.vdd else -SUPPLY_STEP
            found = self.session.analysis(f"dc vdd {self.vdd:g} {end:g} {step:g}",
                                          ["v(vdd)", "i(vload)", "i(vcell)", "v(xdut.su)"])
            self.live(found, found["v(vdd)"], f"code {code}, supply sweep to {end:g} V at {temp:g} C")
            points.update(zip(rounded(found["v(vdd)"]), zip(found["i(vload)"], found["i(vcell)"])))
        return sorted((vdd, current, supply) for vdd, (current, supply) in points.items())


def session(run, netlist=None, name="trim", limit=ANALYSES, code=iref.POWER_ON, state=None):
    """A session of the die at code. With a state of iref.live_state at that code, every net has its nodeset
    there. Without, x, y, vg, src and su alone have theirs, which on the extracted netlist solved every op of a
    search at 27 C, where a nodeset of every net from the power-on code sent the op at code 805 (sf, 3.3 V) to
    the transient fallback."""
    netlist = netlist or run.netlist
    return Session(run.folder / "runs" / name, pdk.spiceinit(), deck(run, netlist, code, state), limit)


def code_map(run, codes, name="map"):
    """The output current of each code at 27 C, by one operating point a code in one session."""
    codes = list(codes)
    with session(run, name=name, limit=len(codes)) as opened:
        chip = Die(opened, run.vdd)
        return {code: chip.current(code) for code in codes}
