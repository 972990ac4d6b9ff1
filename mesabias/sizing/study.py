import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace

from mesabias.sizing import core, devices, equations, held_coverage
from mesabias.sizing.devices import VDS_LOOP, VDS_SATURATED

LONG = 10.0
SHORTS = (0.45, 0.5, 0.6, 0.8, 1.0, 1.2, 2.0)
CANDIDATES = [(l1, l2) for l1 in (5.0, 10.0) for l2 in (0.6, 0.8, 1.0, 1.2)]
KS = core.fine_ks(0.95, 1.5)

# the k trim spans 1.0 to 1.25, and three sigma of offset move the best k by up to 0.05 each way
K_WINDOW = (1.05, 1.20)
TC_TIE = 5.0
TYPICAL = "tt"
KOPT_FACTOR = 1.5
CURRENT_ERROR = 0.10


def key(*parts):
    return "_".join(f"{part:g}" if isinstance(part, float) else str(part) for part in parts)


def threshold_figures(runner, corners, kinds=("nmos", "pmos"), lengths=devices.LENGTHS):
    """{corner: {kind_length_vds: {vth, kt, n, curve}}} at the loop drain voltage and a saturated one, with
    curve the threshold at each temperature of the sweep."""
    def one(corner):
        table = devices.thresholds(runner, corner, kinds, lengths)
        return corner.name, {key(device.kind, device.length, device.vds):
                             {"vth": value.vth, "kt": value.kt, "n": value.slope_factor, "curve": list(value.curve)}
                             for device, value in table.items()}
    with ThreadPoolExecutor(runner.jobs) as pool:
        return dict(pool.map(one, corners))


def resistor_figures(runner, corners):
    result = {}
    for corner in corners:
        if corner.res not in result:
            tc1, tc2, ohm = devices.resistor_coefficients(runner, corner)
            result[corner.res] = {"tc1": tc1, "tc2": tc2, "ohm_per_square": ohm}
    return result


def mismatch_figures(runner, corner):
    result = {}
    for kind in ("nmos", "pmos"):
        avt, spreads = devices.mismatch(runner, corner, kind)
        pair = devices.pair_sigma(runner, corner, kind)
        result[kind] = {"avt": avt, "sigma": {key(width, length): value for (width, length), value in spreads.items()},
                        "pair_sigma": pair}
    return result


def pair_of(high, low, resistor):
    """Equation 7's view of a pair whose M1 has the higher threshold (high) and M2 the lower (low)."""
    return equations.Pair(dvth=high["vth"] - low["vth"], dkt21=low["kt"] - high["kt"],
                          slope_factor=(high["n"] + low["n"]) / 2, tc1=resistor["tc1"], tc2=resistor["tc2"])


def pair_model(thresholds, corner, resistor, l1, l2, vds=VDS_LOOP):
    return pair_of(thresholds[corner][key("pmos", l1, vds)], thresholds[corner][key("pmos", l2, vds)], resistor)


def core_figures(runner, corners, resistors, candidates, ks=KS):
    """{corner: {l1_l2: best point or None}} from a fine k sweep of the held core, with the drop I R1."""
    cases = [(corner, l1, l2) for corner in corners for l1, l2 in candidates]

    def one(case):
        corner, l1, l2 = case
        sweep = core.k_sweep(runner, corner, core.Core(l1, l2), ks)
        point = core.best(sweep)
        if point is None:
            return corner.name, key(l1, l2), None
        drop = point.current * point.squares * resistors[corner.res]["ohm_per_square"]
        return corner.name, key(l1, l2), dict(asdict(point), drop=drop)

    result = {corner.name: {} for corner in corners}
    with ThreadPoolExecutor(runner.jobs) as pool:
        for corner, name, point in pool.map(one, cases):
            result[corner][name] = point
    return result


def choose_baseline(core_table, window=K_WINDOW, tie=TC_TIE):
    """Lengths l1_l2 whose best k stays in the window at every corner, with the lowest worst coefficient.

    Candidates within tie ppm/K of the lowest count as equal, and of those the one with the largest drop
    I R1 at the typical corner is taken, because the gate area that the mismatch budget needs falls with
    the square of that drop.
    """
    names = set.intersection(*(set(table) for table in core_table.values()))
    scores = {}
    for name in names:
        points = [table[name] for table in core_table.values()]
        if any(point is None or not window[0] <= point["k"] <= window[1] for point in points):
            continue
        scores[name] = max(point["tc"] for point in points)
    if not scores:
        raise ValueError("no candidate keeps its best k inside the window at every corner")
    lowest = min(scores.values())
    near = [name for name, score in scores.items() if score <= lowest + tie]
    return max(near, key=lambda name: core_table[TYPICAL][name]["drop"])


def prediction_figures(thresholds, resistors, core_table, corners, baseline):
    l1, l2 = (float(part) for part in baseline.split("_"))
    result = {}
    for corner in corners:
        resistor = resistors[corner.res]
        pair = pair_model(thresholds, corner.name, resistor, l1, l2)
        point = core_table[corner.name][baseline]
        saturated = pair_model(thresholds, corner.name, resistor, l1, l2, VDS_SATURATED)
        kopt = equations.kopt(pair)
        row = {"dvth": pair.dvth, "dkt21": pair.dkt21, "n": pair.slope_factor, "kopt": kopt,
               "kopt_saturated": equations.kopt(saturated),
               **model_best(pair),
               "k_sim": None, "tc_sim": None, "current_eq7": None, "vsd2": None}
        if point is not None:
            resistance = point["squares"] * resistor["ohm_per_square"]
            row.update(k_sim=point["k"], tc_sim=point["tc"], vsd2=point["vsd2"],
                       current_eq7=equations.current(pair, point["k"], resistance))
        result[corner.name] = row
    return result


def model_best(pair, ks=core.fine_ks(0.8, 1.6, 0.001)):
    """The k of smallest box coefficient of equation 7 itself, which balances the bow of R1 over the range."""
    tc, k = min((equations.box_tc(pair, k, devices.TEMPS), k) for k in ks)
    return {"k_eq7_best": k, "tc_eq7_best": tc}


def nmos_pair_k(figures, short=0.6, corner="tt"):
    """Equation 12 for an NMOS pair over rhigh at tt, and the drop that its k leaves across R1."""
    thresholds = figures["thresholds"][corner]
    pair = pair_of(thresholds[key("nmos", short, VDS_LOOP)], thresholds[key("nmos", LONG, VDS_LOOP)],
                   figures["resistors"]["typ"])
    k = equations.kopt(pair)
    return k, pair.dvth + pair.slope_factor * devices.thermal_voltage(equations.T0) * math.log(k)


def kopt_ratio(row):
    """How far the prediction of equation 12 lies from the simulated best k, as a factor of at least 1."""
    if row["k_sim"] is None:
        raise ValueError("the k sweep found no optimum inside its range")
    ratio = row["kopt"] / row["k_sim"]
    return max(ratio, 1 / ratio)


def gap_share(simulated, linear, local):
    """Share of ln(simulated / linear) that the prediction local removes; above 1 when it overshoots."""
    if simulated is None:
        raise ValueError("the k sweep found no optimum inside its range")
    if linear == simulated:
        raise ValueError("equation 12 meets the simulated k, so there is no gap to share out")
    return 1 - math.log(simulated / local) / math.log(simulated / linear)


def shape(bend):
    return {"deviation": {str(temp): value for temp, value in bend.deviations.items()},
            "largest": devices.largest(bend.deviations), "line_slope": bend.line_slope,
            "local_slope": bend.local_slope, "curvature": bend.curvature}


def bend_figures(corners, thresholds, resistors, predictions, baseline, vds=VDS_LOOP):
    """Bend of the thresholds of the baseline pair over temperature, and equation 12 with the tangent of dVTH."""
    l1, l2 = (float(part) for part in baseline.split("_"))
    result = {}
    for corner in corners:
        first, second = (thresholds[corner.name][key("pmos", length, vds)].get("curve") for length in (l1, l2))
        if first is None or second is None:
            raise ValueError(f"{corner.name}: the threshold figures hold no curve of the baseline pair")
        difference = [high - low for high, low in zip(first, second)]
        curves = {name: devices.bend(devices.TEMPS, values)
                  for name, values in (("m1", first), ("m2", second), ("dvth", difference))}

        pair = pair_model(thresholds, corner.name, resistors[corner.res], l1, l2, vds)
        bent = replace(pair, dkt21=curves["dvth"].local_slope, curvature=curves["dvth"].curvature)
        kopt = equations.kopt(bent)
        row = predictions[corner.name]
        best = model_best(bent)
        result[corner.name] = {**{name: shape(value) for name, value in curves.items()},
                               "kopt_local": kopt,
                               "factor": kopt_ratio(row),
                               "factor_local": kopt_ratio({"kopt": kopt, "k_sim": row["k_sim"]}),
                               "share": gap_share(row["k_sim"], row["kopt"], kopt),
                               "k_eq7_best_bent": best["k_eq7_best"], "tc_eq7_best_bent": best["tc_eq7_best"]}
    return result


def run(runner, corners, lengths=devices.LENGTHS, candidates=CANDIDATES, ks=KS):
    """Every figure of the sizing report, as plain data."""
    thresholds = threshold_figures(runner, corners, lengths=lengths)
    resistors = resistor_figures(runner, corners)
    mismatch = mismatch_figures(runner, corners[0])
    core_table = core_figures(runner, corners, resistors, candidates, ks)
    chosen = choose_baseline(core_table)
    predictions = prediction_figures(thresholds, resistors, core_table, corners, chosen)
    bend = bend_figures(corners, thresholds, resistors, predictions, chosen)
    figures = {"thresholds": thresholds, "resistors": resistors, "mismatch": mismatch, "core": core_table,
               "baseline": chosen, "predictions": predictions}
    return {**figures, "bend": bend, **held_coverage.run(runner, corners, figures, resistors),
            "settings": {"aspect": devices.ASPECT, "square_current": devices.SQUARE_CURRENT,
                         "vds_loop": VDS_LOOP, "vds_saturated": VDS_SATURATED, "temps": list(devices.TEMPS),
                         "samples": devices.SAMPLES, "pair_seeds": devices.PAIR_SEEDS,
                         "pair_size": list(devices.PAIR)}}


def delta_v(thresholds, corner, kind, short, vds=VDS_LOOP):
    """Delta V of a pair (long less short for pmos, short less long for nmos) and its relative slope in ppm/K."""
    long = thresholds[corner][key(kind, LONG, vds)]
    small = thresholds[corner][key(kind, short, vds)]
    sign = 1 if kind == "pmos" else -1
    delta = sign * (long["vth"] - small["vth"])
    slope = sign * (small["kt"] - long["kt"])
    return delta, slope / delta * 1e6

