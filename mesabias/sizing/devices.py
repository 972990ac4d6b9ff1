import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mesabias.spice import SpiceError, rows

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "iref.limits.toml"

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
ASPECT = 40.0
FINGER = 10.0
SQUARE_CURRENT = 2.5e-9
LENGTHS = (0.45, 0.5, 0.6, 0.8, 1.0, 1.2, 2.0, 5.0, 10.0)
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
VDS_LOOP = 0.5
VDS_SATURATED = 2.5
SWEEP = (0.05, 1.4, 0.001)

# VGS is read at one decade of current centred on the square current, for the slope factor
CURRENTS = (1 / math.sqrt(10), 1.0, math.sqrt(10))

# mismatch: three gate areas (w, l in um) and the instances of each in one run
AREAS = ((8.0, 0.8), (32.0, 0.8), (40.0, 10.0))
SAMPLES = 60
PAIR = (20.0, 2.0)
PAIR_SEEDS = 100

# rhigh test resistor and its current
RESISTOR = (1.0, 100.0)
RESISTOR_CURRENT = 100e-9
RESISTOR_TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float


def corners(path=LIMITS):
    """The corners of the locked specification of the reference."""
    try:
        table = tomllib.loads(Path(path).read_text())["corner"]
        return [Corner(entry["name"], entry["process"], entry.get("res", "typ"), float(entry["vdd"]))
                for entry in table]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"the corners cannot be read from {path}: {error}") from error


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def instance(name, model, drain, gate, width, length):
    return (f"X{name} {drain} {gate} 0 0 {model} w={width:g}u l={length:g}u ng={fingers(width)}")


def linear_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    count = len(xs)
    if count < 2 or len(set(xs)) < 2:
        raise ValueError("a line needs two or more distinct points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def quadratic_fit(xs, ys):
    """Coefficients (c0, c1, c2) of the least-squares parabola c0 + c1 x + c2 x^2."""
    if len(set(xs)) < 3:
        raise ValueError("a parabola needs three or more distinct points")
    sums = [sum(x ** power for x in xs) for power in range(5)]
    matrix = [[sums[row + column] for column in range(3)] + [sum(y * x ** row for x, y in zip(xs, ys))]
              for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        for row in range(3):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    return tuple(matrix[row][3] / matrix[row][row] for row in range(3))


# pmos source and bulk sit at 0 with gate and drain below it, so one sweep of vg serves both types
GATES = ["Vg g 0 0.5", "Egp gp 0 g 0 -1"]


def bias(kind, vds):
    """Gate node and drain voltage of a device whose source and bulk are at 0."""
    return ("g", vds) if kind == "nmos" else ("gp", -vds)


def header(corner, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return [f".lib cornerMOShv.lib mos_{corner.process}{suffix}", f".lib cornerRES.lib res_{corner.res}{suffix}"]


# threshold sweeps
@dataclass(frozen=True)
class Device:
    kind: str
    length: float
    vds: float

    @property
    def width(self):
        return ASPECT * self.length


def sweep_deck(corner, devices, temps=TEMPS):
    """Gate sweeps of devices at fixed drain voltage; VGS at each multiple of the square current."""
    lines = ["* vgs at constant current per square", *header(corner), *GATES]
    for index, device in enumerate(devices):
        gate, drain = bias(device.kind, device.vds)
        lines.append(f"Vd{index} d{index} 0 {drain:g}")
        lines.append(instance(f"M{index}", MODELS[device.kind], f"d{index}", gate, device.width, device.length))

    lines += [".control"]
    for temp in temps:
        lines += [f"option temp = {temp}", f"dc vg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}"]
        for index, device in enumerate(devices):
            target = SQUARE_CURRENT * device.width / device.length
            lines.append(f"let id = abs(i(vd{index}))")
            names = []
            for number, factor in enumerate(CURRENTS):
                lines.append(f"meas dc v{number} find v(g) when id={target * factor:.6e}")
                names.append(f"$&v{number}")
            lines.append(f'echo "vgs {index} {temp} {" ".join(names)}"')
    return "\n".join(lines + [".endc", ".end", ""])


def sweep(runner, corner, devices, temps=TEMPS):
    """{(device, temp): [vgs at each current multiple]} from one run."""
    name = f"vgs_{corner.name}"
    log = runner.run(name, sweep_deck(corner, devices, temps))
    table = rows(log, "vgs", 2 + len(CURRENTS), len(devices) * len(temps), runner.folder(name))
    result = {}
    for index, temp, *vgs in table:
        result[devices[int(index)], int(temp)] = vgs
    if len(result) != len(devices) * len(temps):
        raise SpiceError(f"{runner.folder(name)}: a device or temperature is printed twice")
    return result


@dataclass(frozen=True)
class Threshold:
    vth: float
    kt: float
    slope_factor: float
    curve: tuple


def curve(table, device, temps=TEMPS):
    """VTH of a device at each temperature, from a sweep table."""
    return [table[device, temp][1] for temp in temps]


def extract(table, device, temps=TEMPS):
    """VTH at 27 C, K_T (positive when VTH falls with temperature), n at 27 C and VTH at each temperature
    from a sweep table."""
    vth = curve(table, device, temps)
    slope, _ = linear_fit(list(temps), vth)
    low, _, high = table[device, 27]
    slope_factor = (high - low) / (thermal_voltage(27) * math.log(10))
    return Threshold(table[device, 27][1], -slope, slope_factor, tuple(vth))


@dataclass(frozen=True)
class Bend:
    deviations: dict
    line_slope: float
    local_slope: float
    curvature: float


def bend(temps, values, centre=27):
    """How far a threshold curve departs from its least-squares line.

    deviations maps each temperature to the value less the line, in V. local_slope and curvature are c1
    and c2 of the parabola c0 + c1 (T - centre) + c2 (T - centre)^2, so local_slope is the tangent at centre.
    """
    temps = list(temps)
    values = [float(value) for value in values]
    if len(values) != len(temps):
        raise ValueError(f"{len(values)} values for {len(temps)} temperatures")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a threshold of the curve is not a finite number")
    slope, intercept = linear_fit(temps, values)
    deviations = {temp: value - (slope * temp + intercept) for temp, value in zip(temps, values)}
    _, local_slope, curvature = quadratic_fit([temp - centre for temp in temps], values)
    return Bend(deviations, slope, local_slope, curvature)


def largest(deviations):
    """The deviation of greatest magnitude, with its sign."""
    if not deviations:
        raise ValueError("no deviations to compare")
    return max(deviations.values(), key=abs)


def thresholds(runner, corner, kinds=("nmos", "pmos"), lengths=LENGTHS, vds=(VDS_LOOP, VDS_SATURATED)):
    """Threshold, K_T and slope factor of each device type, length and drain voltage at a corner."""
    devices = [Device(kind, length, drain) for kind in kinds for length in lengths for drain in vds]
    table = sweep(runner, corner, devices)
    return {device: extract(table, device) for device in devices}


# threshold mismatch
def mismatch_deck(corner, kind, areas=AREAS, samples=SAMPLES):
    gate, drain = bias(kind, VDS_LOOP)
    lines = ["* threshold mismatch, many instances", *header(corner, mismatch=True), *GATES, f"Vd d 0 {drain:g}"]
    for area, (width, length) in enumerate(areas):
        for sample in range(samples):
            lines.append(f"Va{area}s{sample} d d{area}s{sample} 0")
            lines.append(instance(f"M{area}s{sample}", MODELS[kind], f"d{area}s{sample}", gate, width, length))
    lines += [".control", f"dc vg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}"]
    for area, (width, length) in enumerate(areas):
        target = SQUARE_CURRENT * width / length
        for sample in range(samples):
            lines += [f"let id = abs(i(va{area}s{sample}))",
                      f"meas dc v find v(g) when id={target:.6e}",
                      f'echo "vgs {area} {sample} $&v"']
    return "\n".join(lines + [".endc", ".end", ""])


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mismatch(runner, corner, kind, areas=AREAS, samples=SAMPLES, seed=1):
    """A_VT in V um (one device, sigma of VGS at constant current times the root of the gate area)
    from a least-squares line through the origin, and the sigma at each area."""
    name = f"avt_{kind}_{corner.name}"
    log = runner.run(name, mismatch_deck(corner, kind, areas, samples), seed=seed)
    table = rows(log, "vgs", 3, len(areas) * samples, runner.folder(name))
    spreads = []
    for area in range(len(areas)):
        spreads.append(sigma([vgs for index, _, vgs in table if int(index) == area]))
    inverse_root = [1 / math.sqrt(width * length) for width, length in areas]
    avt = sum(s * x for s, x in zip(spreads, inverse_root)) / sum(x * x for x in inverse_root)
    return avt, dict(zip(areas, spreads))


def pair_deck(corner, kind, size=PAIR):
    width, length = size
    gate, drain = bias(kind, VDS_LOOP)
    target = SQUARE_CURRENT * width / length
    lines = ["* two-device mismatch sample", *header(corner, mismatch=True), *GATES, f"Vd d 0 {drain:g}",
             "Va d da 0", instance("MA", MODELS[kind], "da", gate, width, length),
             "Vb d db 0", instance("MB", MODELS[kind], "db", gate, width, length),
             ".control", f"dc vg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
             "let ia = abs(i(va))", "let ib = abs(i(vb))",
             f"meas dc va find v(g) when ia={target:.6e}",
             f"meas dc vb find v(g) when ib={target:.6e}",
             "let delta = va - vb", 'echo "pair $&delta"', ".endc", ".end", ""]
    return "\n".join(lines)


def pair_sigma(runner, corner, kind, size=PAIR, seeds=PAIR_SEEDS):
    """Sigma of the VGS difference of two devices over runs of different seeds, read directly."""
    jobs = [(f"pair_{kind}_{seed}", pair_deck(corner, kind, size)) for seed in range(1, seeds + 1)]
    deltas = []
    for seed, (name, deck) in enumerate(jobs, start=1):
        log = runner.run(name, deck, seed=seed)
        deltas.append(rows(log, "pair", 1, 1, runner.folder(name))[0][0])
    return sigma(deltas)


# rhigh temperature coefficients
def resistor_deck(corner, temps=RESISTOR_TEMPS):
    width, length = RESISTOR
    lines = ["* rhigh against temperature", *header(corner),
             f"Ir 0 r {RESISTOR_CURRENT:g}", f"XR r 0 0 rhigh w={width:g}u l={length:g}u b=0", ".control"]
    for temp in temps:
        lines += [f"option temp = {temp}", "op", "let ohm = v(r) / " + f"{RESISTOR_CURRENT:g}",
                  f'echo "ohm {temp} $&ohm"']
    return "\n".join(lines + [".endc", ".end", ""])


def resistor_coefficients(runner, corner, temps=RESISTOR_TEMPS):
    """tc1 and tc2 of rhigh about 27 C, and its value at 27 C in ohm per square."""
    name = f"rhigh_{corner.res}"
    log = runner.run(name, resistor_deck(corner, temps))
    table = {int(temp): ohm for temp, ohm in rows(log, "ohm", 2, len(temps), runner.folder(name))}
    nominal = table[27]
    c0, c1, c2 = quadratic_fit([temp - 27 for temp in temps], [table[temp] / nominal for temp in temps])
    return c1 / c0, c2 / c0, nominal * RESISTOR[0] / RESISTOR[1]
