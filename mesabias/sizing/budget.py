import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from mesabias.sizing import core
from mesabias.sizing.devices import sigma, thermal_voltage
from mesabias.spice import SpiceError, rows

# one mirror unit is 20 um by 10 um in eight fingers of 2.5 um
UNIT_WIDTH = 20.0
UNIT_LENGTH = 10.0
UNIT_FINGERS = 8
SHARE = 0.12
SAMPLES = 40
OP_TEMP = 27


def mirror_core(l1, l2, aspect, units):
    return core.Core(l1, l2, aspect, UNIT_WIDTH * units, UNIT_LENGTH, UNIT_FINGERS * units)


@dataclass(frozen=True)
class Budget:
    """Sigma of the offset of I R1 in V, with the two terms that make it."""

    pair: float
    mirror: float

    @property
    def total(self):
        return math.hypot(self.pair, self.mirror)


def offset_sigma(sizing, k, avt_pmos, avt_nmos, slope_factor, mirror_gm_over_id, temp=OP_TEMP):
    """I R1 is (delta VTH)/n + VT ln k, so an offset of the pair moves it by the offset over n and a
    current error e of M3 against M4 moves it by VT e. M3 is taken as k times the gate area of M4, and
    A_VT is that of the gate voltage at constant current, which already holds the current-factor spread.
    """
    w1, w2 = sizing.widths
    pair = avt_pmos * math.sqrt(1 / (w1 * sizing.l1) + 1 / (w2 * sizing.l2)) / slope_factor
    area4 = sizing.mirror_width * sizing.mirror_length
    current = mirror_gm_over_id * avt_nmos * math.sqrt(1 / area4 + 1 / (k * area4))
    return Budget(pair, thermal_voltage(temp) * current)


def areas(sizing, k_high):
    """Gate areas in um^2 of the pair and of the mirror with M3 at its largest k."""
    w1, w2 = sizing.widths
    return {"pair": w1 * sizing.l1 + w2 * sizing.l2,
            "mirror": (2 + k_high - 1) * sizing.mirror_width * sizing.mirror_length}


def op_deck(corner, sizing, k, rlen, mismatch=False):
    lines = [*core.netlist(corner, sizing, mismatch=mismatch, k=k, rlen=rlen), ".control",
             f"option temp = {OP_TEMP}", "op", "let drop = v(top) - v(src)", "let iref = i(vsense)"]
    ratios = []
    for device, model in (("m1", "pmos"), ("m2", "pmos"), ("m3", "nmos"), ("m4", "nmos")):
        stem = f"@n.x{device}.nsg13_hv_{model}"
        lines.append(f"let gmid{device} = {stem}[gm] / abs({stem}[ids])")
        ratios.append(f"$&gmid{device}")
    lines.append(f'echo "op $&iref $&drop {" ".join(ratios)}"')
    return "\n".join(lines + [".endc", ".end", ""])


@dataclass(frozen=True)
class Operating:
    current: float
    drop: float
    gm_over_id: dict


def operating(log, where):
    (current, drop, *ratios), = rows(log, "op", 6, 1, where)
    if not 10e-9 < current < 1e-6:
        raise SpiceError(f"{where}: {current:g} A is not the live operating point")
    return Operating(current, drop, dict(zip(("m1", "m2", "m3", "m4"), ratios)))


def operating_point(runner, name, corner, sizing, k, rlen):
    log = runner.run(name, op_deck(corner, sizing, k, rlen))
    return operating(log, runner.folder(name))


def monte_carlo(runner, prefix, corner, sizing, k, rlen, samples=SAMPLES):
    """I R1 of each die of the mismatch libraries, one run per die with seeds 1 to samples."""
    jobs = [(f"{prefix}_{seed}", op_deck(corner, sizing, k, rlen, mismatch=True)) for seed in range(1, samples + 1)]

    def one(seed):
        name, deck = jobs[seed - 1]
        return operating(runner.run(name, deck, seed=seed), runner.folder(name)).drop

    with ThreadPoolExecutor(runner.jobs) as pool:
        drops = list(pool.map(one, range(1, samples + 1)))
    return drops


def agreement(predicted, simulated):
    """The ratio of predicted to simulated sigma, as a factor of at least 1."""
    if predicted <= 0 or simulated <= 0:
        raise ValueError("a sigma must be positive")
    ratio = predicted / simulated
    return max(ratio, 1 / ratio)


def spread(drops):
    if len(drops) < 2:
        raise ValueError("a spread needs two or more samples")
    return sigma(drops)
