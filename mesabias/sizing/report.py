from mesabias.sizing import core, study
from mesabias.sizing.study import KOPT_FACTOR, K_WINDOW, LONG, SHORTS, TC_TIE, key

CARD = {"tc1": -2300e-6, "tc2": 2.1e-6}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def lengths_of(figures, kind):
    found = set()
    for name in next(iter(figures["thresholds"].values())):
        device, length, _ = name.split("_")
        if device == kind:
            found.add(float(length))
    return sorted(found)


def threshold_table(figures, kind, vds):
    lengths = lengths_of(figures, kind)
    rows = []
    for corner, values in figures["thresholds"].items():
        cells = [f"{values[key(kind, length, vds)]['vth'] * 1e3:.1f} / {values[key(kind, length, vds)]['kt'] * 1e6:.0f}"
                 for length in lengths]
        rows.append([corner, *cells])
    return table(["corner", *[f"L = {length:g} um" for length in lengths]], rows)


def slope_table(figures, vds):
    rows = []
    typical = figures["thresholds"]["tt"]
    for kind in ("nmos", "pmos"):
        rows.append([kind, *[f"{typical[key(kind, length, vds)]['n']:.3f}" for length in lengths_of(figures, kind)]])
    return table(["device", *[f"L = {length:g} um" for length in lengths_of(figures, "pmos")]], rows)


def drain_table(figures, vds_loop, vds_saturated):
    rows = []
    typical = figures["thresholds"]["tt"]
    for kind in ("nmos", "pmos"):
        cells = []
        for length in [length for length in lengths_of(figures, kind) if length <= 1.2]:
            loop = typical[key(kind, length, vds_loop)]["vth"]
            saturated = typical[key(kind, length, vds_saturated)]["vth"]
            cells.append(f"{(loop - saturated) * 1e3:.2f}")
        rows.append([kind, *cells])
    shorts = [length for length in lengths_of(figures, "pmos") if length <= 1.2]
    return table(["device", *[f"L = {length:g} um" for length in shorts]], rows)


def pair_table(figures):
    rows = []
    shorts = [length for length in SHORTS if length in lengths_of(figures, "pmos")]
    for corner in figures["thresholds"]:
        for kind in ("pmos", "nmos"):
            cells = []
            for short in shorts:
                delta, relative = study.delta_v(figures["thresholds"], corner, kind, short)
                cells.append(f"{delta * 1e3:.1f} / {relative:+.0f}")
            rows.append([corner, kind, *cells])
    return table(["corner", "pair", *[f"L = {short:g} um" for short in shorts]], rows)


def resistor_table(figures):
    rows = []
    for res, values in sorted(figures["resistors"].items()):
        rows.append([res, f"{values['tc1'] * 1e6:.1f}", f"{values['tc2'] * 1e6:.3f}", f"{values['ohm_per_square']:.1f}"])
    rows.append(["model card", f"{CARD['tc1'] * 1e6:.1f}", f"{CARD['tc2'] * 1e6:.3f}", ""])
    return table(["rhigh corner", "tc1 (ppm/K)", "tc2 (ppm/K²)", "ohm per um of length, 1 um wide"], rows)


def mismatch_table(figures):
    rows = []
    for kind, values in sorted(figures["mismatch"].items()):
        sigmas = [f"{values['sigma'][name] * 1e3:.3f}" for name in sorted(values["sigma"], key=area_of)]
        width, length = figures["settings"]["pair_size"]
        predicted = 2 ** 0.5 * values["avt"] / (width * length) ** 0.5
        rows.append([kind, *sigmas, f"{values['avt'] * 1e3:.2f}", f"{values['pair_sigma'] * 1e3:.3f}",
                     f"{predicted * 1e3:.3f}"])
    names = sorted(next(iter(figures["mismatch"].values()))["sigma"], key=area_of)
    header = ["device", *[f"sigma at {name.replace('_', '/')} um (mV)" for name in names], "A_VT (mV um)",
              "pair sigma, Monte Carlo (mV)", "pair sigma from A_VT (mV)"]
    return table(header, rows)


def area_of(name):
    width, length = (float(part) for part in name.split("_"))
    return width * length


def core_table(figures):
    names = sorted(next(iter(figures["core"].values())), key=lambda name: tuple(float(p) for p in name.split("_")))
    rows = []
    for corner, values in figures["core"].items():
        cells = []
        for name in names:
            point = values[name]
            cells.append("outside the sweep" if point is None else f"{point['k']:.2f}, {point['tc']:.0f}")
        rows.append([corner, *cells])
    header = ["corner", *[f"M1 {name.split('_')[0]} um, M2 {name.split('_')[1]} um" for name in names]]
    return table(header, rows)


def drop_table(figures):
    names = sorted(next(iter(figures["core"].values())), key=lambda name: tuple(float(p) for p in name.split("_")))
    typical = figures["core"]["tt"]
    rows = [[f"M1 {name.split('_')[0]} um, M2 {name.split('_')[1]} um",
             "" if typical[name] is None else f"{typical[name]['squares']:.1f}",
             "" if typical[name] is None else f"{typical[name]['drop'] * 1e3:.1f}"] for name in names]
    return table(["lengths", "R1 at tt (um of 1 um rhigh)", "I R1 at tt (mV)"], rows)


def prediction_table(figures):
    rows = []
    for corner, row in figures["predictions"].items():
        simulated = "outside the sweep" if row["k_sim"] is None else f"{row['k_sim']:.2f}"
        ratio = "" if row["k_sim"] is None else f"{study.kopt_ratio(row):.3f}"
        current = "" if row["current_eq7"] is None else f"{row['current_eq7'] * 1e9:.1f}"
        vsd = "" if row["vsd2"] is None else f"{row['vsd2']:.3f}"
        tc_sim = "" if row["tc_sim"] is None else f"{row['tc_sim']:.0f}"
        rows.append([corner, f"{row['dvth'] * 1e3:.2f}", f"{row['dkt21'] * 1e6:.1f}", f"{row['n']:.3f}",
                     f"{row['kopt']:.3f}", f"{row['kopt_saturated']:.3f}", simulated, ratio,
                     f"{row['k_eq7_best']:.3f}", f"{row['tc_eq7_best']:.0f}", tc_sim, current, vsd])
    header = ["corner", "dVTH (mV)", "dK_T21 (uV/K)", "n", "(S3/S4)opt, eq. 12", "eq. 12, saturated VTH",
              "best k, simulated", "factor", "best k of eq. 7", "box TC of eq. 7 (ppm/K)",
              "box TC, simulated (ppm/K)", "I of eq. 7 (nA)", "VSD of M2 (V)"]
    return table(header, rows)


def ends(row, temps=("-40", "125"), scale=1e3, digits=2):
    return " / ".join(f"{row['deviation'][temp] * scale:+.{digits}f}" for temp in temps)


def bend_table(figures):
    rows = []
    for corner, row in figures["bend"].items():
        dvth = row["dvth"]
        rows.append([corner, ends(row["m1"]), ends(row["m2"]), ends(dvth, digits=3), f"{dvth['largest'] * 1e3:+.3f}",
                     f"{dvth['line_slope'] * 1e6:.2f} / {dvth['local_slope'] * 1e6:.2f}",
                     f"{row['kopt_local']:.4f}", f"{row['factor']:.4f} / {row['factor_local']:.4f}",
                     f"{row['share']:+.2%}"])
    header = ["corner", "M1 at -40 / 125 °C (mV)", "M2 at -40 / 125 °C (mV)", "dVTH at -40 / 125 °C (mV)",
              "dVTH, largest (mV)", "dK_T21, line / tangent (uV/K)", "(S3/S4)opt, eq. 12 with tangent",
              "factor, line / tangent", "share of the gap"]
    return table(header, rows)


def bend_text(figures):
    rows = list(figures["bend"].values())
    curves = [row[name] for row in rows for name in ("m1", "m2")]
    at_ends = [curve["deviation"][temp] * 1e3 for curve in curves for temp in ("-40", "125")]
    anchored = [(curve["deviation"][temp] - curve["deviation"]["27"]) * 1e3
                for curve in curves for temp in ("-40", "125")]
    bow = max(value for curve in curves for value in curve["deviation"].values()) * 1e3
    dvth = max(abs(row["dvth"]["largest"]) for row in rows) * 1e3
    tangent = max(abs(row["dvth"]["local_slope"] - row["dvth"]["line_slope"]) for row in rows) * 1e6
    shares = [row["share"] for row in rows]
    moves = [row["k_eq7_best_bent"] - figures["predictions"][corner]["k_eq7_best"]
             for corner, row in figures["bend"].items()]
    if max(shares) < 0.05:
        verdict = "so the bend does not explain the gap between equation 12 and simulation"
    else:
        verdict = f"so the bend explains up to {max(shares):.0%} of the gap between equation 12 and simulation"
    if all(share < 0 for share in shares):
        effect = "moves the prediction away from the simulated best k at every corner"
    elif all(share > 0 for share in shares):
        effect = "moves the prediction towards the simulated best k at every corner"
    else:
        effect = "moves the prediction towards the simulated best k at some corners and away from it at others"
    return (f"The thresholds of M1 and M2 depart from their lines by {min(at_ends):+.2f} to {max(at_ends):+.2f} mV "
            f"at -40 and 125 °C and lie up to {bow:.2f} mV above them in between. Measured from the line of slope "
            f"K_T through the value at 27 °C, which is how equation 7 uses K_T, they depart by {min(anchored):+.2f} "
            f"to {max(anchored):+.2f} mV at the ends. The two devices bend almost alike, so the bend cancels in dVTH, "
            f"which departs from its line by at most {dvth:.3f} mV. Its tangent at 27 °C differs from the fitted "
            f"slope by at most {tangent:.2f} uV/K. The tangent {effect}, and the share of the gap that it removes "
            f"runs from {min(shares):+.2%} to {max(shares):+.2%}, {verdict}. With the parabola in place of the line, "
            f"the best k of equation 7 moves by {min(moves):+.3f} to {max(moves):+.3f}.")


def render(figures):
    settings = figures["settings"]
    run = figures["provenance"]
    baseline = figures["baseline"]
    l1, l2 = baseline.split("_")
    typical = figures["predictions"]["tt"]
    factor = study.kopt_ratio(typical)
    verdict = "passes" if factor <= KOPT_FACTOR else "fails"
    vds_loop = settings["vds_loop"]
    vds_saturated = settings["vds_saturated"]
    temps = ", ".join(str(temp) for temp in settings["temps"])
    pmos = figures["mismatch"]["pmos"]["avt"] * 1e3
    nmos = figures["mismatch"]["nmos"]["avt"] * 1e3
    worst = max(point["tc"] for point in (figures["core"][corner][baseline] for corner in figures["core"]))
    ks = [figures["core"][corner][baseline]["k"] for corner in figures["core"]]
    low, high = K_WINDOW
    short_delta = [study.delta_v(figures["thresholds"], corner, "pmos", float(l2))[1]
                   for corner in figures["thresholds"]]
    rows = [row for row in figures["predictions"].values() if row["k_sim"] is not None]
    vsd = [row["vsd2"] for row in rows]
    below = all(row["kopt"] < row["k_sim"] for row in rows)
    closer = all(abs(row["kopt"] - row["k_sim"]) < abs(row["kopt_saturated"] - row["k_sim"]) for row in rows)
    gap = ("Equation 12 predicts a k below the simulated best at every corner." if below else
           "Equation 12 predicts a k below the simulated best at some corners and above it at others.")
    if closer:
        gap += " The thresholds taken at the loop's drain voltage bring it closer than the saturated ones at every corner."
    nmos_delta = [study.delta_v(figures["thresholds"], corner, "nmos", 0.6)[1] for corner in figures["thresholds"]]
    nmos_k, nmos_drop = study.nmos_pair_k(figures)
    mirror = core.Core(float(l1), float(l2))

    parts = [f"""Sizing study
============

The current reference is a delta-VGS loop of two sg13_hv_pmos devices of equal W/L over an rhigh resistor. The long device M1 is diode connected from vdd to node x, and the short device M2 carries the current I from src, the foot of R1, into node y. The NMOS mirror M3 and M4 sinks k·I from x and I from y, and the OTA holds x and y equal. Equation 7 of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm Bulk CMOS Technology" (Section II.B) gives the current, equation 9 its box temperature coefficient and equation 12 the mirror ratio (S3/S4)opt of smallest coefficient.

This page is generated by ``python -m mesabias.sizing`` (``mesabias/sizing/``) from the figures that the same run writes to ``doc/sizing.json``. It was made on {run['date']} at commit {run['commit']} with {run['simulator']} and the models of the kit. ``tests/test_sizing.py`` repeats a short form of the study in CI (the typical corner, a few lengths) and compares it with those figures.

Device extraction
-----------------

Both thick-oxide devices are swept at a W/L of {settings['aspect']:g}, in fingers of at most 10 um, from L = 0.45 um to 10 um, at the five corners of the specification and at {temps} °C. The threshold is taken by the constant-current method at {settings['square_current'] * 1e9:g} nA per square, which is 100 nA at the W/L of the pair, so that the difference of two thresholds is the drop that the loop sees. K_T is the negative slope of a straight line fitted to the threshold over temperature, so it is positive when the threshold magnitude falls. The threshold bends with temperature, so the line is a fit over the range and not the tangent at 27 °C (see the curvature of the thresholds below). The slope factor n is the change of VGS over one decade of current centred on the same current, divided by VT ln 10, at 27 °C.

Each device is held at a drain-source voltage of {vds_loop:g} V, which is what M2 sees in the loop (VSD of M2 in the table of predictions below, {min(vsd):.2f} to {max(vsd):.2f} V) and close to the VSD of the diode M1, and at a saturated {vds_saturated:g} V. The PMOS figures are magnitudes.

Each cell gives VTH in mV and K_T in uV/K at {vds_loop:g} V.

sg13_hv_nmos:

{threshold_table(figures, "nmos", vds_loop)}
sg13_hv_pmos:

{threshold_table(figures, "pmos", vds_loop)}
Slope factor at tt and {vds_loop:g} V:

{slope_table(figures, vds_loop)}
The drain voltage moves the threshold of short devices. The table gives VTH at {vds_loop:g} V less VTH at {vds_saturated:g} V, in mV, at tt. A core whose M4 is diode connected puts M2 near the saturated value, which is one reason why every core study here holds x and y equal.

{drain_table(figures, vds_loop, vds_saturated)}
Choice of the pair
------------------

Each cell gives delta V in mV and its relative slope in ppm/K for a pair whose long device is {LONG:g} um and whose short device has the length given. Delta V is the long threshold less the short one for the PMOS pair, and the reverse for the NMOS pair, as each must be wired to give a positive drop across R1.

{pair_table(figures)}
rhigh falls by 2300 ppm/K, so the drop must fall at about that rate. The PMOS difference with M2 at {l2} um falls by {-max(short_delta):.0f} to {-min(short_delta):.0f} ppm/K over the corners, close enough for the PTAT term n VT ln k to trim. The NMOS difference with its short device at 0.6 um rises by {min(nmos_delta):.0f} to {max(nmos_delta):.0f} ppm/K, and only a k far below 1 would bring its slope down. At tt equation 12 gives k = {nmos_k:.3f} for that pair, where n VT ln k leaves {nmos_drop * 1e3:.1f} mV of its delta V across R1, far below any threshold offset. The pair is therefore PMOS.

rhigh
-----

A 1 um by 100 um rhigh resistor at 100 nA is simulated at {temps} °C, and R(T)/R(27 °C) is fitted with 1 + tc1 ΔT + tc2 ΔT². The kit's model card gives the coefficients in its last row.

{resistor_table(figures)}
Threshold mismatch
------------------

A_VT is given for one device, as the standard deviation of VGS at {settings['square_current'] * 1e9:g} nA per square and {vds_loop:g} V times the root of the gate area, so a pair of equal devices has √2 times the figure. It is a least-squares line through the origin over three gate areas, each of {settings['samples']} instances in one run of the kit's mismatch library at tt (seed 1). The check in the last two columns is a separate Monte Carlo of two {'/'.join(f'{size:g}' for size in settings['pair_size'])} um devices over {settings['pair_seeds']} runs of seeds 1 to {settings['pair_seeds']}, whose spread of the VGS difference is read directly.

{mismatch_table(figures)}
The extracted A_VT is {pmos:.2f} mV·um for sg13_hv_pmos and {nmos:.2f} mV·um for sg13_hv_nmos. The line through the origin is weighted towards the smallest area, where the figure is highest, so the two-device check at 40 um² reads lower than the line predicts.

Core with x and y held equal
----------------------------

The core is the loop of the reference without its trim network, start-up or output. M1 and M2 are at a W/L of {settings['aspect']:g}, and M4 is {mirror.mirror_width:g} um by {mirror.mirror_length:g} um in {mirror.mirror_fingers} fingers (two of the mirror units of the budget below) with M3 at k times its width and the same length. The OTA is not drawn yet, so a stand-in holds x and y equal in this study only: an ideal bounded transconductor (2 uA full scale, 1 GΩ to ground, clamped to the rails) from y and x to vg, with an ideal start-up sink that draws 1 uA from x while vg is below about 0.1 V, so that the zero state is not a solution of the decks. The trimmed decks below require that sink to carry at most 1 pA at every point; the k sweeps here do not print it. k is swept from 0.95 to 1.50 in steps of 0.01. For each k, R1 (rhigh, 1 um wide) is scaled until the core carries 100 nA at 27 °C within 0.1 %, and the box coefficient is taken over the eight temperatures. Each cell gives the k of smallest box coefficient and that coefficient in ppm/K at the corner's supply.

{core_table(figures)}
{drop_table(figures)}
The baseline lengths are M1 at {l1} um and M2 at {l2} um. A candidate must keep its best k between {low:.2f} and {high:.2f} at every corner, because the k trim spans about 1.0 to 1.25 and three standard deviations of offset move the best k by up to 0.05 each way. Of the candidates within {TC_TIE:g} ppm/K of the lowest worst-case coefficient, the one with the largest drop I R1 at tt is taken, because the gate area that the mismatch budget needs falls with the square of that drop. With these lengths the best k runs from {min(ks):.2f} to {max(ks):.2f} and the best coefficient is at most {worst:.0f} ppm/K. The W/L, the length of M1 and the mirror are then set by the mismatch budget and the loop below, with M2 at the baseline's length.

Predictions of equations 7 and 12
---------------------------------

For the baseline pair, dVTH is the threshold magnitude of M1 less that of M2 at {vds_loop:g} V and 27 °C and dK_T21 is K_T2 - K_T1. Equation 12 is evaluated with tc1 of the corner's rhigh as β_R and T0 = 300.15 K, once with the thresholds at {vds_loop:g} V and once at {vds_saturated:g} V. The factor is the larger of the predicted and simulated k divided by the smaller. The current of equation 7 uses the simulated best k and R1 of that point. M2 has its n-well on vdd, so the drop I R1 raises its threshold by about (n - 1) I R1, and the current of equation 7 is divided by n (``mesabias/sizing/equations.py``). The best k of equation 7 is the k of smallest box coefficient of equation 7 itself with tc2 included, which balances the bow of R1 over the range, while equation 12 sets the slope to zero at 27 °C.

{prediction_table(figures)}
The test that the specification names requires the predicted (S3/S4)opt to lie within a factor of {KOPT_FACTOR:g} of the k that simulation finds at the typical corner. The factor at tt is {factor:.3f}, so the test {verdict}.

{gap} The linear model of equations 7 and 12 leaves out the temperature dependence of n and of the body effect of M2 and the curvature of VTH(T). The curvature is measured below, and the other two were not studied.

Curvature of the thresholds
---------------------------

The thresholds of M1 and M2 of the baseline at {vds_loop:g} V are taken from the extraction above at each of its temperatures. Each threshold and their difference dVTH are compared with the least-squares line over the eight temperatures, and a parabola about 27 °C gives the tangent of dVTH there. Equation 12 sets the slope of the current to zero at 27 °C, so the tangent is the dK_T21 that it asks for. It is evaluated again with the tangent, and the best k of equation 7 is found again with the parabola in place of the line. The table gives the deviation of each curve from its line (extracted less fitted) and the factor from the simulated best k with either slope. The share is the part of ln(k_sim / k_eq12) that the tangent removes, and it is negative where the gap widens.

{bend_table(figures)}
{bend_text(figures)}
"""]
    if "candidates" in figures:
        parts.append(trim_sections(figures))
    return "\n".join(parts)


# step 3: mismatch budget, loop, trim plan, coverage and trimmed Monte Carlo
def case_label(name):
    corner, temp = name.rsplit("_", 1)
    return f"{corner} {temp} °C"


def budget_table(figures):
    rows = []
    chosen = figures["chosen"]["key"]
    for name, row in sorted(figures["candidates"].items(), key=lambda item: (item[1]["aspect"], item[1]["l1"],
                                                                             item[1]["units"])):
        share = 3 * row["sigma"] / row["drop"]
        margins = [f"{row['margins'][case]:.1f}" for case in sorted(row["margins"])]
        rows.append([f"{row['aspect']:g}, {row['l1']:g} um, {row['units']}" + (" (chosen)" if name == chosen else ""),
                     f"{row['sigma_pair'] * 1e3:.3f}", f"{row['sigma_mirror'] * 1e3:.3f}",
                     f"{row['sigma'] * 1e3:.3f}", f"{share:.1%}", f"{row['areas']['pair']:.0f}",
                     f"{row['areas']['mirror']:.0f}", *margins])
    cases = sorted(next(iter(figures["candidates"].values()))["margins"])
    header = ["W/L, M1 length, mirror units", "sigma of pair (mV)", "sigma of mirror (mV)", "sigma (mV)",
              "3 sigma of I R1", "pair area (um²)", "mirror area (um²)",
              *[f"PM {case_label(case)} (°)" for case in cases]]
    return table(header, rows)


def cx_table(figures):
    rows = []
    for cx, cases in sorted(figures["loop"]["cx"].items(), key=lambda item: float(item[0])):
        rows.append([cx, *[f"{cases[case]['phase_margin']:.1f} at {cases[case]['crossover'] / 1e3:.1f} kHz"
                           for case in sorted(cases)]])
    cases = sorted(next(iter(figures["loop"]["cx"].values())))
    return table(["Cx (pF)", *[f"{case_label(case)}" for case in cases]], rows)


def quantisation_table(plans):
    rows = []
    for res, row in sorted(plans["quantisation"].items()):
        rows.append([res, f"{row['low']:.1f} to {row['high']:.1f}", f"{row['switch_ohm']:.0f}",
                     f"{row['error']:.3%}", f"{row['at_ohm'] / 1e3:.1f}"])
    return table(["rhigh corner", "R1 needed (squares of 1 um rhigh)", "switch on-resistance (Ω)",
                  "worst current error", "at R1 (kΩ)"], rows)


def k_ratio_table(figures, case="tt", die="nominal"):
    ratios = figures["coverage"][case][die]["k_ratios"]
    plans = figures["plans"]
    rows = []
    for code in sorted(ratios, key=int):
        planned = 1 + sum(stack[0] / (stack[1] * plans["k"]["fingers"])
                          for bit, stack in enumerate(plans["k"]["stacks"]) if int(code) >> bit & 1)
        rows.append([code, f"{planned:.4f}", *[f"{ratios[code][temp]:.4f}" for temp in ("-40", "27", "125")]])
    return table(["k code", "k of the plan", "simulated at -40 °C", "at 27 °C", "at 125 °C"], rows)


def coverage_table(figures):
    rows = []
    offsets = figures["chosen"]["offsets"]
    for case, dies in figures["coverage"].items():
        for die in ("minus", "nominal", "plus"):
            row = dies[die]
            rows.append([case, f"{die} ({offsets[die] * 1e3:+.2f} mV)", str(row["k_code"]), str(row["r1_code"]),
                         str(row["word"]), f"{row['current'] * 1e9:.2f}", f"{row['error']:+.2%}", f"{row['tc']:.1f}",
                         "met" if row["met"] else "miss"])
    return table(["case", "die (offset at M2)", "k code", "R1 code", "word", "current (nA)", "error",
                  "box TC (ppm/K)", "result"], rows)


def monte_carlo_table(samples):
    rows = [[seed, str(row["k_code"]), str(row["r1_code"]), f"{row['current'] * 1e9:.2f}", f"{row['tc']:.1f}",
             "met" if row["met"] else "miss"] for seed, row in sorted(samples.items(), key=lambda item: int(item[0]))]
    return table(["seed", "k code", "R1 code", "current (nA)", "box TC (ppm/K)", "result"], rows)


def misses(figures):
    return [(case, die, row) for case, dies in figures["coverage"].items() for die, row in dies.items()
            if not row["met"]]


def trim_sections(figures):
    from mesabias.sizing import held_coverage as coverage, loop, trimplan
    chosen = figures["chosen"]
    plans = figures["plans"]
    hand = figures["loop"]["hand"]
    row = figures["candidates"][chosen["key"]]
    w1, w2 = chosen["aspect"] * chosen["l1"], chosen["aspect"] * chosen["l2"]
    mirror = chosen["units"] * 20
    margins = figures["loop"]["chosen"]
    r1 = plans["r1"]
    kplan = plans["k"]
    stacks = ", ".join(f"bit {bit}: {parallel} in parallel of {series} in series"
                       for bit, (parallel, series) in enumerate(kplan["stacks"]))
    cover = [row_ for dies in figures["coverage"].values() for row_ in dies.values()]
    worst_error = max(cover, key=lambda item: abs(item["error"]))
    worst_tc = max(cover, key=lambda item: item["tc"])
    samples = list(figures["trimmed_mc"].values())
    tcs = sorted(sample["tc"] for sample in samples)
    errors = [abs(sample["error"]) for sample in samples]
    failing = [sample for sample in samples if not sample["met"]]
    missed = misses(figures)
    r1_codes = [row_["r1_code"] for row_ in cover]
    k_codes = [row_["k_code"] for row_ in cover]
    at_end = [f"{case} {die}" for case, dies in figures["coverage"].items() for die, row_ in dies.items()
              if row_["r1_code"] in (0, 63) or row_["k_code"] in (0, 31)]
    ends = (f" The {'case' if len(at_end) == 1 else 'cases'} {', '.join(at_end)} {'uses' if len(at_end) == 1 else 'use'} an end code of R1 or k, so a die further "
            "off in the same direction at that corner has no code beyond it." if at_end else "")
    quantisation_verdict = ("is within" if plans["worst_quantisation"] <= trimplan.LIMIT else "is past")
    ota = loop.Ota()
    listed = "\n".join(f"- {case} {die}: box TC {row_['tc']:.1f} ppm/K, current error {row_['error']:+.2%}"
                       for case, die, row_ in missed) or "- none"
    return f"""
Mismatch budget
---------------

I R1 is (delta VTH)/n + VT ln k. A threshold offset of the pair moves it by the offset over n, and a current error e of M3 against M4 moves it by VT e, with e = (gm/ID) A_VT times the root of the sum of the inverse gate areas of M3 and M4 (``mesabias/sizing/budget.py``). A_VT is that of the extraction above, taken at constant current, so it holds the spread of the current factor too. The mirror is built of units of 20 um by 10 um in eight fingers, and gm/ID of M4 comes from an operating point of each candidate at tt and 27 °C at the baseline's k and R1. A candidate meets the budget when three sigma stay within {coverage.budget.SHARE:.0%} of its I R1, the mirror adds at most {coverage.MIRROR_LIMIT * 1e3:g} mV of sigma and the loop probe below gives at least {coverage.MARGIN_TARGET:g}° in the three loop cases with Cx of 5 pF. Of those, the one of least gate area is taken. The areas count M3 at its largest k.

{budget_table(figures)}
The chosen sizing has W/L {chosen['aspect']:g}: M1 {w1:g} um by {chosen['l1']:g} um, M2 {w2:g} um by {chosen['l2']:g} um, and M4 {mirror} um by 10 um in {chosen['units'] * 8} fingers of 2.5 um, with M3 equal to M4 plus the k devices. Its pair area is {row['areas']['pair']:.0f} um² and its mirror area {row['areas']['mirror']:.0f} um². The predicted sigma of I R1 is {chosen['sigma'] * 1e3:.3f} mV, and a Monte Carlo of the held core at tt with the kit's mismatch libraries (40 runs, seeds 1 to 40, one die each) gives {chosen['sigma_simulated'] * 1e3:.3f} mV, a factor of {chosen['agreement']:.3f} between them.

Loop of the sized core
----------------------

The OTA is not drawn yet, so the loop runs with a stand-in of the planned figures (``mesabias/sizing/loop.py``): a transconductance of {ota.gm * 1e6:.3g} uS from y less x into vg, {ota.rout / 1e6:g} MΩ at vg and one internal pole at {ota.pole / 1e6:g} MHz. Miller compensation of 1 pF runs from vg to y and Cx from x to vdd. The loop is broken at vg by Middlebrook's double injection (a voltage and a current probe), R1 is scaled until the core carries 100 nA within 1 %, and the phase margin is read where the loop gain first falls through 1. The three loop cases are tt at 3.3 V and 27 °C, ss with rhigh wcs at 2.5 V and -40 °C, and ff with rhigh bcs at 3.6 V and 125 °C. Each cell gives the phase margin in degrees and the crossover, for the chosen sizing:

{cx_table(figures)}
The smallest Cx that gives {coverage.MARGIN_TARGET:g}° in every case is {chosen['cx'] * 1e12:g} pF. With it the margin is {margins['tt_27']['phase_margin']:.1f}° at tt and {margins['ss_-40']['phase_margin']:.1f}° at ss cold. The locked stability row asks for 45° at every corner, which the next step shows on the schematic with the drawn OTA.

The probe at tt is compared with a hand calculation (``loop.hand_margin``): a nodal model of the nodes x, y, src and vg with the gm, gmb, gds and gate capacitance of each device at the probe's operating point, R1, the capacitors and the stand-in. It gives {hand['hand']['phase_margin']:.1f}° at {hand['hand']['crossover'] / 1e3:.1f} kHz against the probe's {hand['probe']['phase_margin']:.1f}° at {hand['probe']['crossover'] / 1e3:.1f} kHz.

Trim plan
---------

R1 is {r1['fixed']} fixed units and six binary segments of 1, 2, 4, 8, 16 and 32 units, every unit one rhigh instance 1 um wide and {r1['unit']:g} um long, so that code 0 holds {plans['r1_span_units'][1]} units and code 63 holds {plans['r1_span_units'][0]}. The segments lie at the vdd end of R1, and each is shorted by an sg13_hv_pmos switch of 40 um by 0.45 um in four fingers, whose gate is low for a bit at 1. The R1 range is the set of best R1 of the continuous k sweeps of every case and die of the coverage table below, with each instance's two heads ({coverage.HEAD_OHM:g} Ω) counted as length of the typical rhigh and 2 % added at each end. The drawn unit is that length less the heads.

The quantisation error is the largest relative distance in current from any R1 of the range to the nearest code, counting the switch on-resistance of the worst corner of that rhigh corner at 27 °C for each closed switch (``trimplan.r1_quantisation``):

{quantisation_table(plans)}
The worst error is {plans['worst_quantisation']:.3%}, which {quantisation_verdict} the 1.5 % of the current row.

M3 is M4 plus five k devices, each built from fingers of 2.5 um by 10 um, the smaller bits as series stacks ({stacks}). The step is {plans['k_step']:.5f}, and code 31 gives k = {plans['k_high']:.4f} against the {plans['k_high_needed']:.3f} that the coverage cases need. Half a step away from the best k of the tt sweep, the box coefficient rises by {plans['step_rise']:.1f} ppm/K. The sigma of the k difference between the largest k device and the sum of the smaller ones, from the current mismatch of their fingers, is {plans['order_sigma']:.5f}, against the step of {plans['k_step']:.5f}. In the study the k devices' gates follow vg through an ideal multiplier that stands in for their gate switches.

The k of every code, as the ratio of the current in M1 to that in R1, of the tt nominal die at its R1 code:

{k_ratio_table(figures)}
Coverage
--------

Each case is trimmed the way the reference will be: the R1 code nearest 100 nA at the middle k code and 27 °C, the k code of smallest box coefficient at that R1 code, the R1 code nearest 100 nA at that k code, and the box coefficient of the final word over the eight temperatures (``mesabias/sizing/trimmed.py``). The cases are the five locked corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and for dies whose M2 gate is offset by plus and minus three sigma of I R1 times n. The OTA is the stand-in of the held core. The targets are a current within {coverage.LIMIT_CURRENT:.1%} of 100 nA and a box coefficient of at most {coverage.LIMIT_TC:g} ppm/K.

{coverage_table(figures)}
The largest current error is {worst_error['error']:+.2%} and the largest box coefficient {worst_tc['tc']:.1f} ppm/K. The cases use R1 codes {min(r1_codes)} to {max(r1_codes)} and k codes {min(k_codes)} to {max(k_codes)}.{ends} Cases that miss:

{listed}

Trimmed Monte Carlo
-------------------

Forty dies of the kit's mismatch libraries at tt (seeds 1 to 40, each trimmed as above with the same plans) give the following. The box coefficient runs from {tcs[0]:.1f} to {tcs[-1]:.1f} ppm/K with a median of {tcs[len(tcs) // 2]:.1f} ppm/K, and the largest current error is {max(errors):.2%}. {len(failing)} of 40 samples miss a target. This is the first measure of the second review's case 1 and is not the locked row tc_mismatch, which the reference's trim bench holds.

{monte_carlo_table(figures["trimmed_mc"])}
What was not studied
--------------------

The OTA is a stand-in of the planned transconductance and output resistance, not the drawn OTA, and the start-up is an ideal sink. The k devices' gates follow vg through an ideal multiplier and the R1 switches' gates are driven from ideal sources, in place of the gate switches and inverters of the schematic. The start-up, the output copy and the layout's parasitics are not in these figures. Mismatch is studied at tt only, and the dies at three sigma are offsets of M2 alone.
"""
