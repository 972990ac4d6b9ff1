from dataclasses import dataclass

from mesabias.measure import box_tc_ppm
from mesabias.sizing import core
from mesabias.sizing.devices import TEMPS, fingers, header
from mesabias.spice import SpiceError, rows

SWITCH_WIDTH = 40.0
SWITCH_LENGTH = 0.45
FINGER_WIDTH = 2.5
FIXED_TEMP = 27
START_K = 16
START_R1 = 32
FINGERPRINT = (START_K, START_R1)
# x and y within 1 mV, or the OTA stand-in has railed
HELD = 1e-3
# the start-up stand-in must be off: at most 1e-5 of the target current
START_OFF = 1e-12


def netlist(corner, sizing, r1, kplan, offset=0.0, mismatch=False):
    """The held core with the trim of the plans: R1 in units of one length with a PMOS switch across each
    segment, and M3 as M4 plus the k devices, each a set of series stacks of mirror fingers.

    The switch gates and the k device gates are driven from sources vr<bit> and vk<bit> (1 is a bit at 1),
    and the k gates follow vg through an ideal multiplier, which stands in for the gate switches.
    """
    w1, w2 = sizing.widths
    w4, l4, count = sizing.mirror_width, sizing.mirror_length, sizing.mirror_fingers
    unit = r1.unit
    lines = ["* trimmed core with x and y held equal", *header(corner, mismatch),
             # the shunt of 1e14 ohm at every node (at most 33 fA each) keeps the floating nodes inside the off k
             # stacks solvable, and gmin of 1e-15 keeps the devices' own shunts as small. With abstol 1e-15 and
             # vntol 1e-9 Newton failed to converge on some mismatch dies even at 27 C, and ngspice's last-resort
             # transient op then settled on a state that is not a solution (a negative current). abstol 1e-12 is
             # 1e-5 of the current and vntol 1e-6 is 5e-5 of I R1; reltol 1e-6 stays
             ".option reltol=1e-6 abstol=1e-12 vntol=1e-6 rshunt=1e14 gmin=1e-15",
             f"Vdd vdd 0 {corner.vdd:g}",
             "Vsx vdd sx 0",
             f"XM1 x x sx vdd sg13_hv_pmos w={w1:g}u l={sizing.l1:g}u ng={fingers(w1)}",
             f"Voffset x gate2 {offset:g}",
             f"XM2 y gate2 src vdd sg13_hv_pmos w={w2:g}u l={sizing.l2:g}u ng={fingers(w2)}",
             "Vsense vdd r0 0"]

    # trim segments from vdd down, then the fixed units to src
    for bit in range(r1.bits):
        high, low = f"r{bit}", f"r{bit + 1}"
        chain = [high] + [f"r{bit}_{index}" for index in range(1, 2 ** bit)] + [low]
        for index in range(2 ** bit):
            lines.append(f"XRs{bit}_{index} {chain[index]} {chain[index + 1]} 0 rhigh w=1u l={unit:g}u b=0")
        lines += [f"XS{bit} {high} g{bit} {low} vdd sg13_hv_pmos w={SWITCH_WIDTH:g}u l={SWITCH_LENGTH:g}u "
                  f"ng={fingers(SWITCH_WIDTH)}",
                  f"Bg{bit} g{bit} 0 V = {corner.vdd:g}*(1 - v(vr{bit}))", f"Vr{bit} vr{bit} 0 0"]
    chain = [f"r{r1.bits}"] + [f"f{index}" for index in range(1, r1.fixed)] + ["src"]
    for index in range(r1.fixed):
        lines.append(f"XRf{index} {chain[index]} {chain[index + 1]} 0 rhigh w=1u l={unit:g}u b=0")

    # mirror and k devices
    lines += [f"XM4 y vg 0 0 sg13_hv_nmos w={w4:g}u l={l4:g}u ng={count}",
              f"XM3 x vg 0 0 sg13_hv_nmos w={w4:g}u l={l4:g}u ng={count}"]
    for bit, (parallel, series) in enumerate(kplan.stacks):
        lines += [f"Bk{bit} kg{bit} 0 V = v(vg)*v(vk{bit})", f"Vk{bit} vk{bit} 0 0"]
        for stack in range(parallel):
            nodes = ["x"] + [f"k{bit}_{stack}_{index}" for index in range(1, series)] + ["0"]
            for index in range(series):
                lines.append(f"XK{bit}_{stack}_{index} {nodes[index]} kg{bit} {nodes[index + 1]} 0 sg13_hv_nmos "
                             f"w={FINGER_WIDTH:g}u l={l4:g}u ng=1")
    # the unit chain starts near vdd, to avoid a singular first iteration
    chain_nodes = [f"r{bit}" for bit in range(1, r1.bits + 1)] + [f"f{index}" for index in range(1, r1.fixed)]
    lines += [".nodeset " + " ".join(f"v({node})={corner.vdd - 0.01:g}" for node in chain_nodes)]
    return lines + [core.STAND_IN, f".nodeset v(vg)=0.6 v(x)={corner.vdd - 0.6:g} v(y)={corner.vdd - 0.6:g}"]


def code_lines(r1, kplan, points):
    """The points (k code, R1 code, temp), printed as "c k_code r1_code temp iref k held start", where held
    is v(x) - v(y) and start the current of the start-up stand-in.

    A code at 27 C alone is one op. A code at several temperatures is two DC sweeps of the temperature
    in steps of 1 K, from 27 C down to the coldest and up to the hottest, so that each point starts from
    the last: a fresh op at -40 C failed on some mismatch dies even with gmin stepping, and its
    transient op could settle at the zero state.
    """
    lines = ["save all @bstart[i]"]
    state = {}
    groups = []
    for k_code, r1_code, temp in points:
        if groups and groups[-1][0] == (k_code, r1_code):
            groups[-1][1].append(temp)
        else:
            groups.append(((k_code, r1_code), [temp]))
    for (k_code, r1_code), temps in groups:
        if any(temp != int(temp) for temp in temps):
            raise ValueError(f"temperatures must be whole degrees for the 1 K sweeps: {temps}")
        wanted = {f"vr{bit}": r1_code >> bit & 1 for bit in range(r1.bits)}
        wanted.update({f"vk{bit}": k_code >> bit & 1 for bit in range(kplan.bits)})
        for source, value in wanted.items():
            if state.get(source, 0) != value:
                lines.append(f"alter {source} = {value}")
        state = wanted
        if temps == [FIXED_TEMP]:
            sweeps = [("op", [(FIXED_TEMP, None)])]
            lines.append(f"option temp = {FIXED_TEMP}")
        else:
            cold = [temp for temp in temps if temp <= FIXED_TEMP]
            hot = [temp for temp in temps if temp > FIXED_TEMP]
            sweeps = []
            if cold:
                sweeps.append((f"dc temp {FIXED_TEMP} {min(cold)} -1",
                               [(temp, FIXED_TEMP - temp) for temp in cold]))
            if hot:
                sweeps.append((f"dc temp {FIXED_TEMP} {max(hot)} 1", [(temp, temp - FIXED_TEMP) for temp in hot]))
        for analysis, picks in sweeps:
            lines += [analysis, "let iref = i(vsense)", "let ratio = i(vsx)/i(vsense)", "let held = v(x) - v(y)",
                      "let start = @bstart[i]"]
            for temp, index in picks:
                # an op gives scalars, a sweep vectors indexed by the step from 27 C
                at = "" if index is None else f"[{index}]"
                lines += [f"let pi0 = iref{at}", f"let pr0 = ratio{at}", f"let ph0 = held{at}", f"let ps0 = start{at}",
                          f'echo "c {k_code} {r1_code} {temp} $&pi0 $&pr0 $&ph0 $&ps0"']
    return lines


def deck(corner, sizing, r1, kplan, points, offset=0.0, mismatch=False):
    """The fingerprint code first, so that runs of one die can be shown to hold the same draws."""
    points = [(*FINGERPRINT, FIXED_TEMP), *points]
    lines = [*netlist(corner, sizing, r1, kplan, offset, mismatch), ".control", *code_lines(r1, kplan, points)]
    return "\n".join(lines + [".endc", ".end", ""])


def table_of(log, points, where):
    found = rows(log, "c", 7, len(points) + 1, where)
    fingerprint = found[0][3]
    table = {}
    for k_code, r1_code, temp, iref, ratio, held, start in found:
        if not 10e-9 < iref < 1e-6 or abs(held) > HELD:
            raise SpiceError(f"{where}: {iref:g} A with x - y at {held:g} V at k code {k_code:g}, R1 code "
                             f"{r1_code:g}, {temp:g} C is not the live operating point held by the loop")
        if abs(start) > START_OFF:
            raise SpiceError(f"{where}: the start-up stand-in carries {start:g} A at k code {k_code:g}, R1 code "
                             f"{r1_code:g}, {temp:g} C")
    for k_code, r1_code, temp, iref, ratio, held, start in found[1:]:
        table[int(k_code), int(r1_code), int(temp)] = (iref, ratio)
    return fingerprint, table


def nearest(currents):
    """The code whose current lies nearest 100 nA, from {code: current}."""
    if not currents:
        raise SpiceError("no R1 code to choose from")
    return min(currents, key=lambda code: (abs(currents[code] / core.TARGET - 1), code))


def flattest(coefficients):
    """The k code of smallest box coefficient, from {code: ppm/K}."""
    if not coefficients:
        raise SpiceError("no k code to choose from")
    return min(coefficients, key=lambda code: (coefficients[code], code))


@dataclass(frozen=True)
class Trim:
    k_code: int
    r1_code: int
    current: float
    tc: float
    k_search: dict
    k_ratios: dict

    @property
    def word(self):
        return self.k_code << 6 | self.r1_code

    @property
    def error(self):
        return self.current / core.TARGET - 1


def trim(runner, prefix, corner, sizing, r1, kplan, offset=0.0, seed=None, temps=TEMPS):
    """The trim of one die: R1 code near 100 nA at the middle k code, the k code of smallest box
    coefficient at that R1 code, the R1 code nearest 100 nA at that k code, and the coefficient of the
    final code. Each run repeats the fingerprint code, and the die must print the same current in each."""
    mismatch = seed is not None
    prints = []

    def run(name, points):
        log = runner.run(f"{prefix}_{name}", deck(corner, sizing, r1, kplan, points, offset, mismatch), seed=seed)
        fingerprint, table = table_of(log, points, runner.folder(f"{prefix}_{name}"))
        prints.append(fingerprint)
        if abs(fingerprint / prints[0] - 1) > 1e-6:
            raise SpiceError(f"{runner.folder(prefix)}: the runs of one die disagree at the fingerprint code "
                             f"({prints[0]:g} and {fingerprint:g} A)")
        return table

    r1_codes = list(r1.codes)
    k_codes = range(2 ** kplan.bits)
    table = run("r1start", [(START_K, code, FIXED_TEMP) for code in r1_codes])
    start = nearest({code: table[START_K, code, FIXED_TEMP][0] for code in r1_codes})

    table = run("ksearch", [(code, start, temp) for code in k_codes for temp in temps])
    coefficients = {code: box_tc_ppm([(temp, table[code, start, temp][0]) for temp in temps]) for code in k_codes}
    ratios = {code: {temp: table[code, start, temp][1] for temp in temps} for code in k_codes}
    k_code = flattest(coefficients)

    table = run("r1", [(k_code, code, FIXED_TEMP) for code in r1_codes])
    r1_code = nearest({code: table[k_code, code, FIXED_TEMP][0] for code in r1_codes})

    table = run("final", [(k_code, r1_code, temp) for temp in temps])
    currents = [(temp, table[k_code, r1_code, temp][0]) for temp in temps]
    return Trim(k_code, r1_code, table[k_code, r1_code, FIXED_TEMP][0], box_tc_ppm(currents),
                coefficients, ratios)
