import os
import re
from dataclasses import dataclass
from pathlib import Path

from mesabias import pdk
from mesabias.spice import Runner, SpiceError

BITS = 11
PORTS = ["vdd", "vss", "iout", *(f"trim[{bit}]" for bit in reversed(range(BITS)))]
# typical die of the trim coverage on the schematic: k code 16, R1 code 38
POWER_ON = 16 << 6 | 38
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


# KLU, for the AC and transient runs. On the extracted netlist, with its coupling capacitors, the AC sweeps of the
# loop ran nine times faster than with the default sparse solver and gave the same phase margin, and the start-up
# ramp at tt, -40 C and 2.5 V 7.6 times faster with the same current to 3e-7. It stays out of the DC runs: at
# fs, 3.3 V and code 1199 an op with reltol 1e-6 failed every gmin and source step with KLU and converged with
# the sparse solver.
KLU = ".option klu"
# the live state is followed from 27 C, where every corner's op lands in it, in steps of 1 K
START_TEMP = 27


# A nodeset on vg alone sent the op of the schematic at tt, 27 C and 3.3 V to a false point (1.31 uA, the start-up
# gate at 2.54 V) once R1's fixed part was 42 units, so the operating table and the small-signal tests take all
# five nets as the benches do.
def nodeset(vdd):
    """The live state: x and y one source-gate drop below vdd, src near vdd, the start-up gate at vdd."""
    return (f".nodeset v(xdut.vg)=0.5 v(xdut.x)={vdd - 0.65:g} v(xdut.y)={vdd - 0.65:g} "
            f"v(xdut.src)={vdd - 0.02:g} v(xdut.su)={vdd:g}")


def follow_lines(temp, raw=None):
    """A DC sweep of temperature from START_TEMP to temp in steps of 1 K, or an op at START_TEMP, optionally
    written as ASCII raw.

    An op straight at -40 C, 2.5 V and code 2047 settled on the extracted netlist at ss, with every nodeset of
    x, y, vg, src and su that was tried, at a point with y near vss, the start-up device on and iout of 0.45 uA
    with KLU and 0.48 uA with the sparse solver. A transient from that point returns to the live state within
    3 ms, so it is no state that the cell keeps; the sweep follows the live state from 27 C instead."""
    if temp == START_TEMP:
        # a sweep of one point leaves scalars, which ngspice will not index; the op is that point
        lines = ["op"]
    else:
        lines = [f"dc temp {START_TEMP:g} {temp:g} {1 if temp > START_TEMP else -1}"]
    if raw:
        lines = ["set filetype=ascii", *lines, f"write {raw}"]
    return lines


def read_raw(path):
    """The vectors of an ngspice ASCII raw file of one real plot, by name: {name: [values]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: no raw file: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        if count < 1:
            raise ValueError(f"{count} vectors")
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
        numbers = lines[lines.index("Values:") + 1:]
        flat = []
        for line in numbers:
            words = line.split()
            if not words:
                continue
            # a point opens with its index and its first value, each further value stands alone
            start = len(flat) % count == 0
            if len(words) != (2 if start else 1) or (start and int(words[0]) != len(flat) // count):
                raise ValueError(f"'{line}' is no value line")
            flat.append(float(words[-1]))
    except (StopIteration, IndexError, ValueError) as error:
        raise BenchError(f"{path}: not an ngspice ASCII raw file: {error}") from error
    if points < 1 or len(flat) != count * points:
        raise BenchError(f"{path}: {len(flat)} values for {count} vectors of {points} points")
    return {name: flat[index::count] for index, name in enumerate(names)}


def resistor_nets(text):
    """The nets of the iref subcircuit that only rhigh ends touch, such as the taps inside R1. KLU cannot set a
    nodeset on them in a netlist without wiring capacitance, where such a net has no element of its own in the
    matrix; their voltages follow from their ends."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    ends, others = set(), set()
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if "rhigh" in fields:
            position = fields.index("rhigh")
            ends.update(fields[1:3])
            others.update(fields[3:position])
        else:
            others.update(word for word in fields[1:] if "=" not in word)
    return ends - others


def live_state(run, runner, netlist, code, name="state", temp=None):
    """The voltage of every net of xdut in the live state at temp (the run's temperature unless given),
    followed from START_TEMP.

    The end of the sweep must be live; the nets are those named v(xdut.NET), without the inner nodes of the
    device models and without the nets of resistor_nets."""
    temp = run.temp if temp is None else temp
    lines = [f"* iref live state followed from {START_TEMP} C, code {code}", *dut_lines(run, netlist, code),
             nodeset(run.vdd), ".control", *follow_lines(temp, "state.raw"), ".endc", ".end"]
    log = runner.run(name, "\n".join(lines) + "\n", seed=run.seed)
    if "transient op started" in log.lower():
        raise BenchError(f"{runner.folder(name)}: the sweep started from the transient fallback of its op")
    vectors = read_raw(runner.folder(name) / "state.raw")
    for wanted in ("i(vload)", "v(xdut.su)"):
        if wanted not in vectors:
            raise BenchError(f"{runner.folder(name)}: the sweep wrote no {wanted}")
    check_live(vectors["i(vload)"][-1], vectors["v(xdut.su)"][-1], run.vdd,
               f"{runner.folder(name)}, end of the sweep to {temp:g} C")
    skipped = {f"xdut.{net}" for net in resistor_nets(Path(netlist).read_text())}
    return {vector[2:-1]: values[-1] for vector, values in vectors.items()
            if re.fullmatch(r"v\(xdut\.[^.#()]+\)", vector) and vector[2:-1] not in skipped}


def state_nodeset(state):
    """A .nodeset line for each net of a state from live_state."""
    if not state:
        raise BenchError("no nets in the live state")
    return [f".nodeset v({net})={voltage:.6g}" for net, voltage in state.items()]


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


def split_startup(text):
    """The iref subcircuit with the vg end of the start-up branch (every PMOS device with its channel on vg and
    its gate off the OTA's node b) moved to vgleak, and Vleak from vgleak to vg, whose current is the branch's
    current into vg."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or fields[0][0] not in "XxMm" or "sg13_hv_pmos" not in fields:
            continue
        drain, gate, source = fields[1:4]
        if base(gate) != "b" and "vg" in (base(drain), base(source)):
            fields[1:4] = ["vgleak" if base(node) == "vg" else node for node in (drain, gate, source)]
            lines[index] = " ".join(fields)
            found.append(fields[0])
    if not found:
        raise BenchError("no PMOS device but the OTA's has its channel on vg, so there is no start-up branch")
    lines[end:end] = ["Vleak vgleak vg 0"]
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


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def quantity(text, where):
    """A SPICE number with an optional scale suffix, such as 2.5u or 0.85p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"{where}: '{text}' is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def merge_parallel(text):
    """The iref subcircuit with MOS devices of one model and length on the same four nets (drain and source in
    either order) merged into one instance: widths, finger counts and junction areas and perimeters added.

    An extraction writes each finger as a device of its own, and the startup and loop benches, which run no
    mismatch, ran two and a half times slower on the extracted netlist than on the schematic's multi-finger
    devices. The merged device is the one that the schematic describes with ng fingers."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    merged = {}
    order = []
    kept = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        models = [word for word in fields[1:] if word in MOS_MODELS]
        if not fields or fields[0][0] not in "Xx" or not models:
            kept.append(lines[index])
            continue
        where = f"line {index + 1}"
        position = fields.index(models[0])
        if position != 5:
            raise BenchError(f"{where}: a MOS device needs four nets before its model")
        drain, gate, source, bulk = fields[1:5]
        values = {}
        for word in fields[6:]:
            key, equals, number = word.partition("=")
            if not equals:
                raise BenchError(f"{where}: '{word}' is no parameter")
            values[key.lower()] = number
        if values.get("m", "1") != "1":
            raise BenchError(f"{where}: m={values['m']} on an extracted device")
        if "w" not in values or "l" not in values:
            raise BenchError(f"{where}: a MOS device without w or l")
        values.setdefault("ng", "1")
        key = (models[0], tuple(sorted((base(drain), base(source)))), base(gate), base(bulk),
               round(quantity(values["l"], where), 12))
        sums = {name: quantity(values[name], where) for name in SUMMED if name in values}
        if key not in merged:
            merged[key] = (fields[:6], values, sums)
            order.append(key)
            continue
        first = merged[key][2]
        if set(first) != set(sums):
            raise BenchError(f"{where}: a finger of {fields[0]} gives other parameters than its first finger")
        for name in sums:
            first[name] += sums[name]
    devices = []
    for key in order:
        head, values, sums = merged[key]
        words = [f"{name}={value}" for name, value in values.items() if name not in sums]
        words += [f"{name}={sums[name]:.6g}" if name != "ng" else f"ng={round(sums[name])}" for name in sums]
        devices.append(" ".join(head + words))
    return "\n".join(lines[:start + 1] + devices + kept + lines[end:]) + "\n"


def drop_capacitors(text):
    """The iref subcircuit without its C elements, which an extraction writes for the wiring capacitance.

    A capacitor is open at DC, so an op or a DC sweep solves the same circuit without them. On the extracted
    netlist, with 1594 of them, an op and two temperature sweeps at sf took 2.9 s with them and 1.2 s without."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    kept = []
    dropping = False
    for line in lines[start + 1:end]:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = bool(re.match(r"[Cc]\S*\s", line))
        if not dropping:
            kept.append(line)
    return "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"


def merged_netlists(run):
    """The run's netlist with its parallel fingers merged, and the same without its capacitors for the DC runs,
    both written into the run folder: (merged, merged for DC)."""
    text = merge_parallel(run.netlist.read_text())
    paths = run.folder / "iref_merged.spice", run.folder / "iref_merged_dc.spice"
    paths[0].write_text(text)
    paths[1].write_text(drop_capacitors(text))
    return paths


def dc_netlist(run):
    """The run's netlist with its capacitors dropped and its fingers as they are, for the trim search, whose
    mismatch samples draw each finger apart; written into the run folder."""
    path = run.folder / "iref_dc.spice"
    path.write_text(drop_capacitors(run.netlist.read_text()))
    return path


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
