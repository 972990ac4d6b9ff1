from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace

from mesabias.sizing import budget, core, loop, trimmed, trimplan
from mesabias.sizing.devices import Corner, header, thermal_voltage
from mesabias.spice import rows

ASPECTS = (40.0, 60.0, 80.0)
LONGS = (5.0, 10.0)
UNITS = (1, 2, 3, 4)
CXS = (0.0, 2.5e-12, 5e-12, 7.5e-12, 10e-12)
MIRROR_LIMIT = 0.4e-3
MARGIN_TARGET = 55.0
LIMIT_CURRENT = 0.015
LIMIT_TC = 170.0
SIGMAS = 3
HEAD_OHM = 160.0
SWEEP_KS = core.fine_ks(0.95, 1.35)
# temperatures at which the k of every code is kept
RATIO_TEMPS = (-40, 27, 125)
MC_SEEDS = range(1, budget.SAMPLES + 1)

# loop cases: typical, ss cold at the low supply, ff hot at the high supply
LOOP_CASES = (("tt", None), ("ss", -40), ("ff", 125))


def conditions(corners):
    """The locked corners and the crossings ss with rhigh bcs and ff with rhigh wcs."""
    named = {corner.name: corner for corner in corners}
    return [*corners, replace(named["ss"], name="ss_bcs", res="bcs"), replace(named["ff"], name="ff_wcs", res="wcs")]


def loop_cases(corners):
    named = {corner.name: corner for corner in corners}
    return [loop.Case(named[name], 27 if temp is None else temp) for name, temp in LOOP_CASES]


def case_name(case):
    return f"{case.corner.name}_{case.temp:g}"


def sizing_key(aspect, l1, units):
    return f"{aspect:g}_{l1:g}_{units}"


# mismatch budget and loop of each candidate
def budget_figures(runner, corners, figures, l2, k, rlen):
    """{aspect_l1_units: sigma, areas, drop and margins} at the typical k and R1 of the baseline."""
    mismatch = figures["mismatch"]
    slope = figures["predictions"]["tt"]["n"]
    candidates = [(aspect, l1, units) for aspect in ASPECTS for l1 in LONGS for units in UNITS]
    cases = loop_cases(corners)

    def one(candidate):
        aspect, l1, units = candidate
        sizing = budget.mirror_core(l1, l2, aspect, units)
        tag = sizing_key(*candidate).replace(".", "p")
        point = budget.operating_point(runner, f"op_{tag}", corners[0], sizing, k, rlen)
        sigma = budget.offset_sigma(sizing, k, mismatch["pmos"]["avt"], mismatch["nmos"]["avt"], slope,
                                    point.gm_over_id["m4"])
        margins = {}
        for case in cases:
            result = loop.probe(runner, f"loop_{tag}_{case_name(case)}", case, sizing, k, rlen)
            margins[case_name(case)] = result.margin.phase_margin
        return sizing_key(*candidate), {
            "aspect": aspect, "l1": l1, "units": units, "drop": point.drop, "gm_over_id": point.gm_over_id,
            "sigma_pair": sigma.pair, "sigma_mirror": sigma.mirror, "sigma": sigma.total,
            "areas": budget.areas(sizing, 1.25), "margins": margins}

    with ThreadPoolExecutor(runner.jobs) as pool:
        return dict(pool.map(one, candidates))


def choose_sizing(table, share=budget.SHARE, mirror_limit=MIRROR_LIMIT, target=MARGIN_TARGET):
    """The candidate of least gate area whose three sigma stay within share of I R1, whose mirror adds at
    most mirror_limit and whose margin reaches target in every loop case."""
    passing = {name: row for name, row in table.items()
               if 3 * row["sigma"] <= share * row["drop"] and row["sigma_mirror"] <= mirror_limit
               and min(row["margins"].values()) >= target}
    if not passing:
        raise ValueError("no candidate sizing meets the budget and the margin")
    return min(passing, key=lambda name: (sum(passing[name]["areas"].values()), name))


def cx_figures(runner, corners, sizing, k, rlen, values=CXS):
    cases = loop_cases(corners)
    jobs = [(cx, case) for cx in values for case in cases]

    def one(job):
        cx, case = job
        result = loop.probe(runner, f"cx_{cx * 1e12:g}_{case_name(case)}".replace(".", "p"), case, sizing, k, rlen,
                            caps=loop.Caps(cx=cx))
        return cx, case_name(case), result

    table = {}
    with ThreadPoolExecutor(runner.jobs) as pool:
        for cx, name, result in pool.map(one, jobs):
            table.setdefault(f"{cx * 1e12:g}", {})[name] = {
                "phase_margin": result.margin.phase_margin, "crossover": result.margin.crossover,
                "dc_gain": result.margin.dc_gain, "rlen": result.rlen}
    return table


def choose_cx(table, target=MARGIN_TARGET):
    """The smallest Cx in pF whose margin reaches target in every loop case."""
    passing = [float(cx) for cx, cases in table.items() if min(row["phase_margin"] for row in cases.values()) >= target]
    if not passing:
        raise ValueError(f"no Cx reaches {target} degrees in every loop case")
    return min(passing)


def hand_check(runner, corners, sizing, k, rlen, cx, resistors):
    """The probe at typical against the hand estimate of the poles at x, y, src and vg."""
    case = loop_cases(corners)[0]
    caps = loop.Caps(cx=cx)
    result = loop.probe(runner, "hand_tt", case, sizing, k, rlen, caps=caps)
    r1 = resistors["typ"]["ohm_per_square"] * result.rlen
    hand = loop.hand_margin(result.devices, caps, loop.Ota(), r1)
    return {"probe": asdict(result.margin), "hand": asdict(hand),
            "devices": {name: asdict(device) for name, device in result.devices.items()}}


# dies at three sigma and the trim range
def die_offsets(sigma, slope_factor):
    """Gate offsets of M2 for the nominal die and dies at plus and minus three sigma of I R1."""
    shift = SIGMAS * slope_factor * sigma
    return {"nominal": 0.0, "plus": shift, "minus": -shift}


def range_figures(runner, cases, sizing, offsets, ks=SWEEP_KS):
    """Best k and the R1 length for 100 nA of every condition and die, from continuous k sweeps."""
    jobs = [(corner, die, offset) for corner in cases for die, offset in offsets.items()]

    def one(job):
        corner, die, offset = job
        sweep = core.k_sweep(runner, corner, sizing, ks, offset=offset, prefix=f"range_{corner.name}_{die}")
        point = core.best(sweep)
        return corner.name, die, None if point is None else asdict(point), [(item.k, item.tc) for item in sweep]

    table = {}
    with ThreadPoolExecutor(runner.jobs) as pool:
        for corner, die, point, sweep in pool.map(one, jobs):
            table.setdefault(corner, {})[die] = {"best": point, "sweep": sweep}
    return table


def switch_deck(corner, temps=(27, 125)):
    """On-resistance of one R1 switch with its gate at 0, its source 20 mV below vdd and 1 mV across it."""
    lines = ["* r1 switch on-resistance", *header(corner), f"Vdd vdd 0 {corner.vdd:g}",
             f"Vs vdd s 0.02", "Vg g 0 0", "Vm d dl 0", f"Vl dl 0 {corner.vdd - 0.021:g}",
             f"XS s g d vdd sg13_hv_pmos w={trimmed.SWITCH_WIDTH:g}u l={trimmed.SWITCH_LENGTH:g}u "
             f"ng={trimmed.fingers(trimmed.SWITCH_WIDTH)}", ".control"]
    for temp in temps:
        lines += [f"option temp = {temp}", "op", "let ohm = 0.001/abs(i(vm))", f'echo "sw {temp} $&ohm"']
    return "\n".join(lines + [".endc", ".end", ""])


def switch_figures(runner, cases):
    result = {}
    for corner in cases:
        log = runner.run(f"switch_{corner.name}", switch_deck(corner))
        result[corner.name] = {f"{temp:g}": ohm for temp, ohm in rows(log, "sw", 2, 2, runner.folder(f"switch_{corner.name}"))}
    return result


def plan_figures(ranges, cases, resistors, switches, sweep_tt, gm_over_id, avt_nmos, fingers):
    """The R1 and k plans, the worst quantisation for each rhigh corner, and the k step against the rise
    of the box coefficient at typical."""
    lengths = {}
    for corner in cases:
        ohm = resistors[corner.res]["ohm_per_square"]
        for die, row in ranges[corner.name].items():
            if row["best"] is None:
                raise ValueError(f"the k sweep of {corner.name} {die} finds no best k inside its range")
            # heads count once per unit, so the range is held in lengths that include them
            lengths[corner.name, die] = row["best"]["squares"] + HEAD_OHM / ohm
    typical_head = HEAD_OHM / resistors["typ"]["ohm_per_square"]
    effective = trimplan.design_r1(min(lengths.values()), max(lengths.values()))
    r1 = trimplan.R1Plan(effective.fixed, round(effective.unit - typical_head, 2), effective.bits)

    k_high = max(ranges[corner.name][die]["best"]["k"] for corner in cases for die in ranges[corner.name])
    kplan = trimplan.design_k(k_high + 0.01, fingers)

    quantisation = {}
    for res in sorted({corner.res for corner in cases}):
        group = [corner for corner in cases if corner.res == res]
        squares = [ranges[corner.name][die]["best"]["squares"] for corner in group for die in ranges[corner.name]]
        switch = max(switches[corner.name]["27"] for corner in group)
        resistor = trimplan.Resistor(resistors[res]["ohm_per_square"], HEAD_OHM)
        error, where = trimplan.r1_quantisation(r1, resistor, switch, min(squares), max(squares))
        quantisation[res] = {"error": error, "at_ohm": where, "low": min(squares), "high": max(squares),
                             "switch_ohm": switch}
    worst = max(row["error"] for row in quantisation.values())
    rise = trimplan.step_rise(sweep_tt, kplan.step)
    order = trimplan.order_sigma(kplan, trimmed.FINGER_WIDTH * 10.0, avt_nmos, gm_over_id)
    return {"r1": asdict(r1), "k": trimplan.as_dict(r1, kplan)["k"], "k_high_needed": k_high,
            "k_high": kplan.high, "k_step": kplan.step, "quantisation": quantisation, "worst_quantisation": worst,
            "step_rise": rise, "order_sigma": order,
            "r1_span_units": [r1.units(63), r1.units(0)]}


# trimmed dies
def coverage_figures(runner, cases, sizing, r1, kplan, offsets):
    jobs = [(corner, die, offset) for corner in cases for die, offset in offsets.items()]

    def one(job):
        corner, die, offset = job
        result = trimmed.trim(runner, f"cover_{corner.name}_{die}", corner, sizing, r1, kplan, offset)
        return corner.name, die, result

    table = {}
    with ThreadPoolExecutor(runner.jobs) as pool:
        for corner, die, result in pool.map(one, jobs):
            table.setdefault(corner, {})[die] = trim_row(result)
    return table


def trim_row(result):
    return {"k_code": result.k_code, "r1_code": result.r1_code, "word": result.word, "current": result.current,
            "error": result.error, "tc": result.tc,
            "met": abs(result.error) <= LIMIT_CURRENT and result.tc <= LIMIT_TC,
            "k_search": {str(code): tc for code, tc in result.k_search.items()},
            "k_ratios": {str(code): {f"{temp:g}": ratio for temp, ratio in temps.items() if temp in RATIO_TEMPS}
                         for code, temps in result.k_ratios.items()}}


def trimmed_monte_carlo(runner, corner, sizing, r1, kplan, seeds=MC_SEEDS):
    def one(seed):
        return seed, trim_row(trimmed.trim(runner, f"mc_{seed}", corner, sizing, r1, kplan, seed=seed))

    with ThreadPoolExecutor(runner.jobs) as pool:
        samples = dict(pool.map(one, seeds))
    for row in samples.values():
        row.pop("k_search")
        row.pop("k_ratios")
    return {str(seed): row for seed, row in samples.items()}


def run(runner, corners, figures, resistors):
    """Every step-3 figure: budget, loop, plans, coverage and trimmed Monte Carlo."""
    baseline = figures["baseline"]
    l1_base, l2 = (float(part) for part in baseline.split("_"))
    typical = figures["core"]["tt"][baseline]
    k, rlen = typical["k"], typical["squares"]
    slope = figures["predictions"]["tt"]["n"]

    candidates = budget_figures(runner, corners, figures, l2, k, rlen)
    chosen_key = choose_sizing(candidates)
    row = candidates[chosen_key]
    sizing = budget.mirror_core(row["l1"], l2, row["aspect"], row["units"])
    cx = cx_figures(runner, corners, sizing, k, rlen)
    chosen_cx = choose_cx(cx) * 1e-12
    hand = hand_check(runner, corners, sizing, k, rlen, chosen_cx, resistors)

    drops = budget.monte_carlo(runner, "mc_held", corners[0], sizing, k, rlen)
    simulated = budget.spread(drops)

    cases = conditions(corners)
    offsets = die_offsets(row["sigma"], slope)
    ranges = range_figures(runner, cases, sizing, offsets)
    tt_sweep = ranges["tt"]["nominal"]["sweep"]
    switches = switch_figures(runner, cases)
    plans = plan_figures(ranges, cases, resistors, switches, tt_sweep, row["gm_over_id"]["m4"],
                         figures["mismatch"]["nmos"]["avt"], sizing.mirror_fingers)
    r1, kplan = trimplan.load(plans)
    cover = coverage_figures(runner, cases, sizing, r1, kplan, offsets)
    samples = trimmed_monte_carlo(runner, corners[0], sizing, r1, kplan)
    return {"candidates": candidates,
            "chosen": {"key": chosen_key, "l1": row["l1"], "l2": l2, "aspect": row["aspect"], "units": row["units"],
                       "cx": chosen_cx, "k_typical": k, "rlen_typical": rlen, "sigma": row["sigma"],
                       "sigma_simulated": simulated, "agreement": budget.agreement(row["sigma"], simulated),
                       "offsets": offsets, "thermal_voltage": thermal_voltage(27)},
            "loop": {"cx": cx, "chosen": cx[f"{chosen_cx * 1e12:g}"], "hand": hand},
            "ranges": ranges, "switches": switches, "plans": plans, "coverage": cover, "trimmed_mc": samples}
