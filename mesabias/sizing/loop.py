import cmath
import math
from dataclasses import dataclass

from mesabias.sizing import core
from mesabias.sizing.devices import Corner
from mesabias.spice import SpiceError, rows

FREQUENCIES = (1.0, 1e8, 40)
SETTLE = 0.01
SETTLE_RUNS = 6
DEVICES = ("m1", "m2", "m3", "m4", "m5")


@dataclass(frozen=True)
class Ota:
    """Stand-in for the OTA: transconductance from y less x, output resistance at vg and one internal pole."""

    gm: float = 0.357e-6
    rout: float = 400e6
    pole: float = 1e6


@dataclass(frozen=True)
class Caps:
    cc: float = 1e-12
    c1: float = 0.0
    cx: float = 5e-12


@dataclass(frozen=True)
class Case:
    corner: Corner
    temp: float


def ota_lines(core_sizing, k, ota, caps, probe):
    """The OTA stand-in, the probe, the capacitors and the output copy M5 of M4.

    probe is "vg" for the double injection at vg, or "input" for a break at the OTA input, which is exact
    here because the stand-in draws no input current.
    """
    w4, l4, fingers = core_sizing.mirror_width, core_sizing.mirror_length, core_sizing.mirror_fingers
    pole_cap = 1 / (2 * math.pi * 1e3 * ota.pole)
    lines = []
    if probe == "vg":
        lines += ["Ediff control 0 y x 1", "Vprobe vg vgo dc 0 ac 1", "Iprobe 0 vg dc 0 ac 0"]
        output = "vgo"
    elif probe == "input":
        lines += ["Ediff diff 0 y x 1", "Lbreak diff control 1e12", "Vinject inject 0 dc 0 ac 1",
                  "Cinject inject control 1e3"]
        output = "vg"
    else:
        raise ValueError(f"unknown probe {probe!r}")
    lines += ["Epole polein 0 control 0 1", "Rpole polein pole 1k", f"Cpole pole 0 {pole_cap:.6g}",
              f"Gota 0 {output} pole 0 {ota.gm:.6g}", f"Rota {output} 0 {ota.rout:.6g}",
              f"Cc vg y {caps.cc:.6g}", f"Cx x vdd {caps.cx:.6g}",
              f"XM5 out vg 0 0 sg13_hv_nmos w={w4:g}u l={l4:g}u ng={fingers}", "Vout vdd out 0"]
    if caps.c1 > 0:
        lines.append(f"C1 vg 0 {caps.c1:.6g}")
    return "\n".join(lines)


def op_lines():
    """Small-signal values of the devices at the operating point, for the hand estimate."""
    lines = ["op", 'echo "iref $&i(vsense)"']
    for device in DEVICES:
        model = "pmos" if device in ("m1", "m2") else "nmos"
        stem = f"@n.x{device}.nsg13_hv_{model}"
        values = " ".join(f"$&{stem}[{name}]" for name in ("gm", "gmb", "gds", "cgg"))
        lines.append(f'echo "dev {DEVICES.index(device)} {values}"')
    return lines


def analysis_lines(probe="vg", frequencies=FREQUENCIES):
    """AC runs that print the loop gain T as rows "t freq re im", with closed-loop gain 1/(1 + T).

    The vg probe is Vprobe from vgo (the driving side) to vg and Iprobe into vg; the input probe reads
    the OTA input against the injection at node control.
    """
    start, stop, points = frequencies
    sweep = f"ac dec {points} {start:g} {stop:g}"
    if probe == "vg":
        # middlebrook double injection: voltage run, then current run, T = (Tv Ti - 1)/(Tv + Ti + 2)
        lines = [sweep, "let tv = -v(vgo)/v(vg)", "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
                 sweep, "let ti = i(vprobe)/(1 - i(vprobe))", "let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)"]
    elif probe == "input":
        lines = [sweep, "let tloop = -(v(y) - v(x))/v(control)"]
    else:
        raise ValueError(f"unknown probe {probe!r}")
    return lines + ["let tre = real(tloop)", "let tim = imag(tloop)", "let freq = real(frequency)",
                    "let index = 0", "while index < length(freq)",
                    "let f = freq[index]", "let re = tre[index]", "let im = tim[index]", 'echo "t $&f $&re $&im"',
                    "let index = index + 1", "end"]


def deck(case, sizing, k, rlen, ota=Ota(), caps=Caps(), probe="vg", frequencies=FREQUENCIES):
    lines = [*core.netlist(case.corner, sizing, k=k, rlen=rlen, ota=ota_lines(sizing, k, ota, caps, probe)),
             ".control", f"option temp = {case.temp:g}", *op_lines(), *analysis_lines(probe, frequencies)]
    return "\n".join(lines + [".endc", ".end", ""])


@dataclass(frozen=True)
class Margin:
    crossover: float
    phase_margin: float
    dc_gain: float


def margin(response):
    """Crossover in Hz, phase margin in degrees and DC gain of T from (freq, complex T) rows.

    The first fall of |T| through 1 is taken, with the phase unwrapped from the lowest frequency, where T
    must be positive for negative feedback.
    """
    if len(response) < 2:
        raise SpiceError("the loop response holds fewer than two points")
    first = response[0][1]
    if first.real <= 0 or abs(first) <= 1:
        raise SpiceError(f"the loop gain at {response[0][0]:g} Hz is {first:.4g}, not a gain of negative feedback")
    phases = [cmath.phase(first)]
    for _, value in response[1:]:
        step = cmath.phase(value) - phases[-1]
        phases.append(phases[-1] + (step + math.pi) % (2 * math.pi) - math.pi)
    for index in range(1, len(response)):
        low, high = abs(response[index - 1][1]), abs(response[index][1])
        if low >= 1 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            f0, f1 = response[index - 1][0], response[index][0]
            crossover = f0 * (f1 / f0) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return Margin(crossover, 180 + math.degrees(phase), abs(first))
    raise SpiceError("the loop gain does not cross 1 inside the frequency range")


def frequency_count(frequencies=FREQUENCIES):
    start, stop, points = frequencies
    return int(round(math.log10(stop / start) * points)) + 1


def response_of(log, where, frequencies=FREQUENCIES):
    table = rows(log, "t", 3, frequency_count(frequencies), where)
    return [(freq, complex(real, imag)) for freq, real, imag in table]


@dataclass(frozen=True)
class Device:
    gm: float
    gmb: float
    gds: float
    cgg: float


def operating(log, where):
    (current,), = rows(log, "iref", 1, 1, where)
    if not 10e-9 < current < 1e-6:
        raise SpiceError(f"{where}: {current:g} A is not the live operating point")
    devices = {DEVICES[int(index)]: Device(*values) for index, *values in rows(log, "dev", 5, len(DEVICES), where)}
    return current, devices


@dataclass(frozen=True)
class Probe:
    current: float
    rlen: float
    margin: Margin
    devices: dict


def probe(runner, name, case, sizing, k, rlen, ota=Ota(), caps=Caps(), probe_at="vg"):
    """Loop margin with R1 scaled until the core carries 100 nA within SETTLE, in at most SETTLE_RUNS runs."""
    for attempt in range(SETTLE_RUNS):
        run = f"{name}_{attempt}"
        log = runner.run(run, deck(case, sizing, k, rlen, ota, caps, probe_at))
        current, devices = operating(log, runner.folder(run))
        if abs(current / core.TARGET - 1) < SETTLE:
            return Probe(current, rlen, margin(response_of(log, runner.folder(run))), devices)
        rlen *= current / core.TARGET
    raise SpiceError(f"{runner.folder(name)}: R1 did not reach 100 nA within {SETTLE:.0%}")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on complex values."""
    size = len(vector)
    rows_ = [list(row) + [value] for row, value in zip(matrix, vector)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows_[row][pivot]))
        rows_[pivot], rows_[best] = rows_[best], rows_[pivot]
        if rows_[pivot][pivot] == 0:
            raise ValueError("the nodal matrix is singular")
        for row in range(size):
            if row != pivot:
                factor = rows_[row][pivot] / rows_[pivot][pivot]
                rows_[row] = [a - factor * b for a, b in zip(rows_[row], rows_[pivot])]
    return [rows_[row][size] / rows_[row][row] for row in range(size)]


def hand_gain(freq, devices, caps, ota, r1):
    """T at freq from the small-signal values of the devices: nodes x, y, src and vg, with the OTA input
    held at 1 (the break at its input) and T = -(v(y) - v(x)).

    vdd is AC ground, M3 is k times M4 through its own gm, and each gate loads its node by cgg alone.
    """
    s = 2j * math.pi * freq
    m1, m2, m3, m4, m5 = (devices[name] for name in DEVICES)
    drive = ota.gm / (1 + s / (2 * math.pi * ota.pole))
    x, y, src, vg = range(4)
    matrix = [[0j] * 4 for _ in range(4)]

    def admit(a, b, value):
        matrix[a][a] += value
        if b is not None:
            matrix[b][b] += value
            matrix[a][b] -= value
            matrix[b][a] -= value

    # node x: diode M1, gates of M1 and M2, Cx; M3 sinks from x
    admit(x, None, m1.gm + m1.gds + s * (m1.cgg + m2.cgg + caps.cx))
    matrix[x][vg] += m3.gm
    # M2 from src to y, its gate on x: current src to y is gm (v_src - v_x) + gmb v_src + gds (v_src - v_y)
    for node, sign in ((src, 1), (y, -1)):
        matrix[node][src] += sign * (m2.gm + m2.gmb + m2.gds)
        matrix[node][x] -= sign * m2.gm
        matrix[node][y] -= sign * m2.gds
    admit(src, None, 1 / r1)
    # node y: M4 sinks, Cc to vg
    admit(y, None, m4.gds)
    matrix[y][vg] += m4.gm
    admit(y, vg, s * caps.cc)
    # node vg: gates of M3, M4 and M5, C1, the OTA output resistance
    admit(vg, None, 1 / ota.rout + s * (m3.cgg + m4.cgg + m5.cgg + caps.c1))
    voltages = solve(matrix, [0, 0, 0, drive])
    return -(voltages[y] - voltages[x])


def hand_margin(devices, caps, ota, r1, frequencies=FREQUENCIES):
    start, _, points = frequencies
    freqs = [start * 10 ** (index / points) for index in range(frequency_count(frequencies))]
    return margin([(freq, hand_gain(freq, devices, caps, ota, r1)) for freq in freqs])
