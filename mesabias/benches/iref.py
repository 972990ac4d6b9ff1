import os
import re
from dataclasses import dataclass
from pathlib import Path

from mesabias import pdk
from mesabias.spice import Runner, SpiceError

BITS = 11
PORTS = ["vdd", "vss", "iout", *(f"trim[{bit}]" for bit in reversed(range(BITS)))]
# typical die of the sizing study: k code 16, R1 code 41
POWER_ON = 16 << 6 | 41
LOAD = "XLOAD iout iout load load sg13_hv_pmos w=40u l=10u ng=4 m=1"
# a live reference carries tens to hundreds of nA; the zero state leaks far below this
LIVE = (10e-9, 1e-6)
# the start-up device is off when its gate lies within this of vdd
STARTUP_OFF = 0.2


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """What signoff sets for one run of a command bench."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: int

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            return cls(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                       environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                       int(environ.get("SIGNOFF_SEED") or 1))
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff did not set the run: {error}") from error

    def runner(self):
        return Runner(self.folder / "runs", pdk.spiceinit(), jobs=1, seed=self.seed)


def trim_sources(code, vdd, ramp=None):
    """One source for each trim pin, at 0 or vdd; with ramp, each follows the supply ramp."""
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    lines = []
    for bit in range(BITS):
        level = vdd if code >> bit & 1 else 0.0
        value = f"pwl(0 0 {ramp:g} {level:g})" if ramp else f"{level:g}"
        lines.append(f"Vtrim{bit} trim[{bit}] 0 {value}")
    return lines


def cell_lines(vdd, code, ramp=None):
    """The reference as xdut with its supply, trim pins and the diode load on iout, whose current is i(vload)."""
    supply = f"pwl(0 0 {ramp:g} {vdd:g})" if ramp else f"{vdd:g}"
    return [f"Vdd vdd 0 {supply}", "Vss vss 0 0", *trim_sources(code, vdd, ramp), "Vload vdd load 0", LOAD,
            "Xdut " + " ".join(PORTS) + " iref"]


def nodeset(vdd):
    """The live state: x and y one source-gate drop below vdd, src near vdd, the start-up gate at vdd.

    With vg alone set, the op of the extracted netlist at ff, -40 C and 2.5 V settled in a state with y near
    vss and the start-up device on, after a minute of gmin and source stepping."""
    return (f".nodeset v(xdut.vg)=0.5 v(xdut.x)={vdd - 0.65:g} v(xdut.y)={vdd - 0.65:g} "
            f"v(xdut.src)={vdd - 0.02:g} v(xdut.su)={vdd:g}")


def dut_lines(run, netlist, code, ramp=None):
    return [f".include {run.header}", f".include {netlist}", *cell_lines(run.vdd, code, ramp)]


def base(net):
    """A net without the piece suffix that an extraction with resistance adds."""
    return net.split("__")[0]


def subcircuit(lines):
    try:
        start = next(index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+iref\b", line))
        end = next(index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index]))
    except StopIteration:
        raise BenchError("the netlist holds no subcircuit iref") from None
    return start, end


def move_channels(lines, start, end, gates, net, new):
    """Move the channel terminal on net to new for every MOS device whose gate lies on one of gates; each
    gate must have at least one."""
    moved = dict.fromkeys(gates, 0)
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or fields[0][0] not in "XxMm" or "sg13_hv_" not in lines[index]:
            continue
        drain, gate, source = fields[1:4]
        if base(gate) in moved and net in (base(drain), base(source)):
            moved[base(gate)] += 1
            fields[1:4] = [new if base(node) == net else node for node in (drain, gate, source)]
            lines[index] = " ".join(fields)
    missing = [gate for gate, count in moved.items() if count == 0]
    if missing:
        raise BenchError(f"no device with its gate on {', '.join(missing)} has its channel on {net}")


def break_at_vg(text):
    """The iref subcircuit with the OTA's output devices (channel on vg, gate on b or c) moved to vgo, and a
    Middlebrook probe: Vprobe from vg to vgo and Iprobe into vg."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    move_channels(lines, start, end, ("b", "c"), "vg", "vgo")
    lines[end:end] = ["Vprobe vg vgo dc 0 ac 1", "Iprobe 0 vg dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def offset_pair(text, offset):
    """The iref subcircuit with the gate of M2 (the device with its gate on x and its channel on src) moved to
    gate2, and a source that holds gate2 offset volts below x."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or fields[0][0] not in "XxMm" or "sg13_hv_" not in lines[index]:
            continue
        drain, gate, source = fields[1:4]
        if base(gate) == "x" and "src" in (base(drain), base(source)):
            fields[2] = "gate2"
            lines[index] = " ".join(fields)
            found.append(fields[0])
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices have their gate on x and their channel on src, expected one")
    lines[end:end] = [f"Voffset x gate2 {offset:g}"]
    return "\n".join(lines) + "\n"


def check_live(current, start_gate, vdd, where):
    """The reference must carry a live current with its start-up device off."""
    low, high = LIVE
    if not low < current < high:
        raise BenchError(f"{where}: iout {current:g} A is not a live operating point")
    if start_gate < vdd - STARTUP_OFF:
        raise BenchError(f"{where}: the start-up gate is at {start_gate:g} V, so the start-up device is on")


def report(name, value):
    print(f"{name} = {value:.6g}")


def fail(error):
    print(f"bench: {error}")
    raise SystemExit(1)


def spice_errors():
    return (SpiceError, BenchError, OSError, ValueError)
