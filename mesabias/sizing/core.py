from dataclasses import dataclass

from mesabias.measure import box_tc_ppm
from mesabias.sizing.devices import ASPECT, TEMPS, fingers, header
from mesabias.spice import SpiceError, rows

TARGET = 100e-9
SETTLE = 1e-3
SETTLE_RUNS = 6
START_SQUARES = 144.0

# study stand-in for the ota: a bounded transconductor from y (non-inverting) and x to vg, with a
# start-up stand-in that sinks 1 uA from x while vg is below about 0.1 V, so that the zero state
# (vg at the lower clamp, every device off) is not a solution of the study's decks
STAND_IN = """Bota 0 vg I = 2e-6*tanh((v(y)-v(x))/0.02)
Bstart x 0 I = 1e-6/(1+exp((v(vg)-0.1)/0.01))
Rota vg 0 1e9
Dhigh vg vdd clamp
Dlow 0 vg clamp
.model clamp d"""


@dataclass(frozen=True)
class Core:
    """The core with x and y held equal: M1 and M2 at one W/L, M3 scaled by k from M4."""

    l1: float
    l2: float
    aspect: float = ASPECT
    mirror_width: float = 40.0
    mirror_length: float = 10.0
    mirror_fingers: int = 16

    @property
    def tag(self):
        text = f"{self.l1:g}_{self.l2:g}"
        if (self.aspect, self.mirror_width) != (ASPECT, 40.0):
            text += f"_{self.aspect:g}_{self.mirror_width:g}"
        return text.replace(".", "p")

    @property
    def widths(self):
        """Widths of M1 and M2 in um."""
        return self.aspect * self.l1, self.aspect * self.l2


def netlist(corner, core, offset=0.0, mismatch=False, k=1.0, rlen=144.0, ota=STAND_IN):
    """The held core as netlist lines, with k and the R1 length in um as the parameters k and rlen.

    offset lowers the gate of M2 against x, which raises the delta V of the pair and the current as a
    threshold offset of M2 would.
    """
    w1, w2 = core.widths
    w4 = core.mirror_width
    # default tolerances leave about 0.1 % on the current, several ppm/K of box coefficient
    return ["* core with x and y held equal", *header(corner, mismatch),
            ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
            f".param k={k:.6g} rlen={rlen:.6f}",
            f"Vdd vdd 0 {corner.vdd:g}",
            f"XM1 x x vdd vdd sg13_hv_pmos w={w1:g}u l={core.l1:g}u ng={fingers(w1)}",
            f"Voffset x gate2 {offset:g}",
            f"XM2 y gate2 src vdd sg13_hv_pmos w={w2:g}u l={core.l2:g}u ng={fingers(w2)}",
            "Vsense vdd top 0",
            "XR1 top src 0 rhigh w=1u l={rlen*1u} b=0",
            f"XM4 y vg 0 0 sg13_hv_nmos w={w4:g}u l={core.mirror_length:g}u ng={core.mirror_fingers}",
            f"XM3 x vg 0 0 sg13_hv_nmos w={{k*{w4:g}u}} l={core.mirror_length:g}u ng={core.mirror_fingers}",
            ota,
            f".nodeset v(vg)=0.6 v(x)={corner.vdd - 0.6:g} v(y)={corner.vdd - 0.6:g}"]


def deck(corner, core, points, temps, offset=0.0):
    """points are (k, R1 length in um); each prints its current and the drain voltage of M2 at every temperature."""
    lines = [*netlist(corner, core, offset), ".control"]
    for index, (k, length) in enumerate(points):
        lines += [f"alterparam k = {k:.6g}", f"alterparam rlen = {length:.6f}", "reset"]
        for temp in temps:
            lines += [f"option temp = {temp}", "op", "let iref = i(vsense)", "let vsd = v(src) - v(y)",
                      f'echo "core {index} {temp} $&iref $&vsd"']
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(runner, name, corner, core, points, temps, offset=0.0):
    log = runner.run(name, deck(corner, core, points, temps, offset))
    table = rows(log, "core", 4, len(points) * len(temps), runner.folder(name))
    result = {}
    for index, temp, iref, vsd in table:
        # the core also rests at zero current, which is never a figure
        if not 10e-9 < iref < 1e-6:
            raise SpiceError(f"{runner.folder(name)}: {iref:g} A at k = {points[int(index)][0]:g}, "
                             f"{temp:g} C is not the live operating point")
        result[int(index), int(temp)] = (iref, vsd)
    return result


def settle(runner, corner, core, ks, prefix, offset=0.0):
    """R1 length for each k that gives 100 nA at 27 C within 0.1 %, by at most SETTLE_RUNS runs."""
    lengths = dict.fromkeys(ks, START_SQUARES)
    for attempt in range(SETTLE_RUNS):
        points = [(k, lengths[k]) for k in ks]
        table = simulate(runner, f"{prefix}_r{attempt}", corner, core, points, [27], offset)
        currents = {k: table[index, 27][0] for index, k in enumerate(ks)}
        if all(abs(currents[k] / TARGET - 1) < SETTLE for k in ks):
            return lengths
        lengths = {k: lengths[k] * currents[k] / TARGET for k in ks}
    raise SpiceError(f"{runner.folder(prefix)}: R1 did not reach 100 nA within {SETTLE:.1%} "
                     f"in {SETTLE_RUNS} runs")


@dataclass(frozen=True)
class Point:
    k: float
    tc: float
    current: float
    squares: float
    vsd2: float


def k_sweep(runner, corner, core, ks, temps=TEMPS, offset=0.0, prefix=None):
    """Box coefficient of the core at each k, with R1 set for 100 nA at 27 C for that k."""
    prefix = prefix or f"core_{corner.name}_{core.tag}"
    lengths = settle(runner, corner, core, ks, prefix, offset)
    points = [(k, lengths[k]) for k in ks]
    table = simulate(runner, f"{prefix}_temp", corner, core, points, temps, offset)
    sweep = []
    for index, k in enumerate(ks):
        currents = [(temp, table[index, temp][0]) for temp in temps]
        sweep.append(Point(k, box_tc_ppm(currents), table[index, 27][0], lengths[k], table[index, 27][1]))
    return sweep


def best(sweep):
    """The point of smallest box coefficient, or None when it lies at an end of the sweep and may be no minimum."""
    point = min(sweep, key=lambda item: item.tc)
    if point is sweep[0] or point is sweep[-1]:
        return None
    return point


def fine_ks(low, high, step=0.01):
    count = round((high - low) / step)
    return [round(low + step * index, 4) for index in range(count + 1)]
