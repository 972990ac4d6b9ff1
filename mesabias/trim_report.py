import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from mesabias import pdk, trim
from mesabias.benches import die, iref
from mesabias.sizing import devices, held_coverage as study
from mesabias.sizing.study import KOPT_FACTOR
from mesabias.spice import SpiceError

ROOT = devices.ROOT
NETLIST = ROOT / "cells" / "iref" / "iref.spice"
DIES = ("nominal", "plus", "minus")


def conditions():
    """The locked corners and the crossings ss with rhigh bcs and ff with rhigh wcs."""
    corners = devices.corners()
    named = {corner.name: corner for corner in corners}
    return [*corners, replace(named["ss"], name="ss_bcs", res="bcs"), replace(named["ff"], name="ff_wcs", res="wcs")]


def make_run(folder, corner, netlist=NETLIST, temp=27, mismatch=False, vdd=None):
    """A run as signoff sets it, with the kit's libraries for the corner, at the corner's supply unless vdd is
    given."""
    vdd = corner.vdd if vdd is None else vdd
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([*devices.header(corner, mismatch), f".lib cornerCAP.lib cap_{corner.res}",
                                 f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n")
    return iref.Run(folder, header, Path(netlist), corner.name, vdd, temp, 1)


def met(error, tc):
    return abs(error) <= study.LIMIT_CURRENT and tc <= study.LIMIT_TC


def factor(measured, predicted):
    """How far apart two ratios are, as a factor of at least 1."""
    if measured <= 0 or predicted <= 0:
        raise ValueError(f"ratios must be positive, not {measured:g} and {predicted:g}")
    return max(measured / predicted, predicted / measured)


def trim_case(root, corner, name, offset, netlist=NETLIST):
    """The trim search on the schematic with M2's gate offset, and its counts."""
    folder = root / f"{corner.name}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    offset_netlist = folder / "iref_offset.spice"
    offset_netlist.write_text(iref.offset_pair(Path(netlist).read_text(), offset))
    run = make_run(folder, corner, offset_netlist)
    with die.session(run) as session:
        result = trim.search(die.Die(session, run.vdd))
        counts = {"simulations": result.simulations, "analyses": session.analyses, "points": session.points}
    return {"offset": offset, "code": result.code, "k_code": result.k_code, "r1_code": result.r1_code,
            "current": result.current, "error": result.error, "tc": result.tc, **counts,
            "met": met(result.error, result.tc)}


def coverage(root, offsets, jobs, netlist=NETLIST):
    cases = [(corner, name) for corner in conditions() for name in DIES]
    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(lambda case: trim_case(root, case[0], case[1], offsets[case[1]], netlist), cases))
    table = {}
    for (corner, name), row in zip(cases, found):
        table.setdefault(corner.name, {})[name] = row
    return table


# A die at four sigma of offset needs about two R1 codes and one or two k codes beyond the three-sigma dies of
# the table, where three sigma moves the code by 4 to 7 R1 codes and 3 to 4 k codes. One more R1 code is kept
# for the laid-out R1, which the schematic table cannot show.
SPARE_R1 = 3
SPARE_K = 2


def spare(code, bits):
    return min(code, 2 ** bits - 1 - code)


def case_codes(row, where):
    """The R1 and k codes of one case, which must be whole codes within their ranges."""
    if not isinstance(row, dict):
        raise trim.TrimError(f"the coverage case {where} is {row!r}, not a row")
    codes = {}
    for key, bits in (("r1_code", trim.R1_BITS), ("k_code", trim.K_BITS)):
        code = row.get(key)
        if code is None:
            raise trim.TrimError(f"the coverage case {where} has no {key}")
        if type(code) is not int:
            raise trim.TrimError(f"the coverage case {where} has {key} {code!r}, not a code")
        if not 0 <= code < 2 ** bits:
            raise trim.TrimError(f"the coverage case {where} has {key} {code}, outside 0 to {2 ** bits - 1}")
        codes[key] = code
    if "code" in row and row["code"] != trim.word(codes["k_code"], codes["r1_code"]):
        raise trim.TrimError(f"the coverage case {where} has code {row['code']!r}, not the word of k code "
                             f"{codes['k_code']} and R1 code {codes['r1_code']}")
    return codes["r1_code"], codes["k_code"]


def spare_range(table, r1_limit=SPARE_R1, k_limit=SPARE_K):
    """The distance of each case's R1 and k codes from the ends of their ranges, the least of each with the
    cases where it occurs, and whether both keep their limits."""
    if not isinstance(table, dict):
        raise trim.TrimError("the coverage table is not a table of conditions")
    expected = [(corner.name, name) for corner in conditions() for name in DIES]
    missing = [f"{name} {die_name}" for name, die_name in expected
               if not isinstance(table.get(name), dict) or die_name not in table[name]]
    if missing:
        raise trim.TrimError(f"the coverage table lacks {', '.join(missing)}")
    unknown = sorted(set(table) - {name for name, _ in expected})
    if unknown:
        raise trim.TrimError(f"the coverage table holds unknown conditions {', '.join(unknown)}")

    cases = {}
    for name, die_name in expected:
        r1_code, k_code = case_codes(table[name][die_name], f"{name} {die_name}")
        cases.setdefault(name, {})[die_name] = {"r1": spare(r1_code, trim.R1_BITS), "k": spare(k_code, trim.K_BITS)}

    least = {}
    for part, limit in (("r1", r1_limit), ("k", k_limit)):
        value = min(cases[name][die_name][part] for name, die_name in expected)
        at = [f"{name} {die_name}" for name, die_name in expected if cases[name][die_name][part] == value]
        least[part] = {"spare": value, "at": at, "limit": limit, "met": value >= limit}
    return {"cases": cases, "least": least, "met": least["r1"]["met"] and least["k"]["met"]}


def spare_range_of(path):
    """The spare range of a saved coverage table, as written to doc/iref_trim.json."""
    try:
        figures = json.loads(Path(path).read_text())
    except OSError as error:
        raise trim.TrimError(f"no coverage table at {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise trim.TrimError(f"{path} is not a coverage table: {error}") from None
    if not isinstance(figures, dict) or "coverage" not in figures:
        raise trim.TrimError(f"{path} holds no coverage table")
    return spare_range(figures["coverage"])


def spare_text(found):
    def part(name, key):
        least = found["least"][key]
        return f"{least['spare']} codes for {name} ({', '.join(least['at'])}) against a limit of {least['limit']}"

    verdict = "keeps both limits" if found["met"] else "misses the spare-range limit"
    return (f"The spare range is the distance of the chosen codes from the ends of their ranges. Its least is "
            f"{part('R1', 'r1')}, and {part('k', 'k')}, so the table {verdict}.")


def kopt(root, predicted):
    """The k scan of the whole range at tt on the schematic, against the predicted (S3/S4)opt."""
    corner = {corner.name: corner for corner in devices.corners()}["tt"]
    run = make_run(root / "kopt", corner)
    with die.session(run, name="kopt") as session:
        chip = die.Die(session, run.vdd)
        search = trim.Search(chip, exhaustive=True)
        start = search.nearest_r1(trim.START_K)
        best = search.flattest_k(start)
        ratio = chip.ratio(trim.word(best, start))
    coefficients = {code: search.coefficients[trim.word(code, start), False] for code in search.k_codes}
    apart = factor(ratio, predicted)
    return {"r1_code": start, "coefficients": coefficients, "k_code": best, "k": ratio, "predicted": predicted,
            "factor": apart, "met": apart <= KOPT_FACTOR}


def steps(currents, first, second):
    """Smallest and largest relative step of the current between neighbouring codes, with the lower code."""
    found = [(currents[high] / currents[low] - 1, low) for low, high in zip(first, second)]
    return min(found), max(found)


def code_map(root, jobs):
    """Every code at tt and 27 C by DC, its order and its smallest and largest steps."""
    corner = {corner.name: corner for corner in devices.corners()}["tt"]
    run = make_run(root / "map", corner)
    parts = [range(start, 2 ** iref.BITS, jobs) for start in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        found = pool.map(lambda part: die.code_map(run, part, name=f"map_{part.start}"), parts)
    currents = {code: current for part in found for code, current in part.items()}
    r1_pairs = [(trim.word(k, r1), trim.word(k, r1 + 1)) for k in range(2 ** trim.K_BITS)
                for r1 in range(2 ** trim.R1_BITS - 1)]
    k_pairs = [(trim.word(k, r1), trim.word(k + 1, r1)) for k in range(2 ** trim.K_BITS - 1)
               for r1 in range(2 ** trim.R1_BITS)]
    return {"out_of_order": trim.out_of_order(currents), "lowest": min(currents.values()),
            "highest": max(currents.values()), "r1_steps": steps(currents, *zip(*r1_pairs)),
            "k_steps": steps(currents, *zip(*k_pairs))}


def benchmark(root):
    """Each corner's search in turn on this process's cores, with its counts, wall time and processor time."""
    table = {}
    for corner in devices.corners():
        run = make_run(root / "benchmark" / corner.name, corner)
        before = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
        started = time.perf_counter()
        with die.session(run, name="bench") as session:
            result = trim.search(die.Die(session, run.vdd))
            analyses, points = session.analyses, session.points
        wall = time.perf_counter() - started
        after = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
        processor = sum(end.ru_utime + end.ru_stime - begin.ru_utime - begin.ru_stime
                        for begin, end in zip(before, after))
        table[corner.name] = {"code": result.code, "simulations": result.simulations, "analyses": analyses,
                              "points": points, "wall": wall, "processor": processor}
    return table


def code_map_text(found):
    (r1_low, r1_at), (r1_high, r1_top) = found["r1_steps"]
    (k_low, k_at), (k_high, k_top) = found["k_steps"]
    order = ("rises in strict order" if not found["out_of_order"] else
             f"is out of order at {len(found['out_of_order'])} pairs of codes")
    return (f"Code map at tt and 27 °C, all 2048 codes by DC: the current runs from {found['lowest'] * 1e9:.1f} to "
            f"{found['highest'] * 1e9:.1f} nA and {order} over the R1 codes at every k code and over the k codes "
            f"at every R1 code. An R1 step raises it by {r1_low:.2%} (above code {r1_at}) to {r1_high:.2%} (above "
            f"code {r1_top}), and a k step by {k_low:.2%} (above code {k_at}) to {k_high:.2%} (above code {k_top}).")


def cores(count):
    return "one core" if count == 1 else f"{count} cores"


def rst(figures, provenance):
    made = f"Made on {provenance['date']} at commit {provenance['commit']} from ``cells/iref/iref.spice``"
    lines = [".. generated by python -m mesabias.trim_report, which also writes doc/iref_trim.json; do not edit", "",
             f"{made}, on {cores(provenance['cores'])} ({provenance['command']}).", "",
             f"Trim coverage with the drawn OTA. Each case is searched as the trim bench does, with M2's gate offset "
             f"by the die's share of three sigma of I R1 times n (plus {figures['offsets']['plus'] * 1e3:.3f} mV). "
             f"The targets are a current within {study.LIMIT_CURRENT:.1%} of 100 nA and a box coefficient of at most "
             f"{study.LIMIT_TC:g} ppm/K.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - case", "     - die", "     - code (k, R1)",
             "     - current (nA)", "     - error", "     - box coefficient (ppm/K)", "     - met",
             "     - spare (k, R1)"]
    for name, dies in figures["coverage"].items():
        for die_name, row in dies.items():
            spares = figures["spare"]["cases"][name][die_name]
            lines += [f"   * - {name}", f"     - {die_name}", f"     - {row['code']} ({row['k_code']}, {row['r1_code']})",
                      f"     - {row['current'] * 1e9:.2f}", f"     - {row['error']:+.2%}", f"     - {row['tc']:.1f}",
                      f"     - {'yes' if row['met'] else 'no'}", f"     - {spares['k']}, {spares['r1']}"]
    scan = figures["kopt"]
    best = min(scan["coefficients"].values())
    lines += ["", spare_text(figures["spare"]), "", f"Full k scan at tt and R1 code {scan['r1_code']}: the smallest box coefficient is {best:.1f} ppm/K "
              f"at k code {scan['k_code']}, where M1 carries {scan['k']:.4f} times the current of M2. Equation 12 "
              f"predicts (S3/S4)opt = {scan['predicted']:.4f}, a factor of {scan['factor']:.3f} from it (the test "
              f"allows {KOPT_FACTOR:g}).", "",
              code_map_text(figures["map"]), "",
              f"Search benchmark, one corner after another at 27 °C and the corner's supply:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - code", "     - simulations",
              "     - ngspice analyses", "     - DC points", "     - wall time (s)", "     - processor time (s)"]
    for name, row in figures["benchmark"].items():
        lines += [f"   * - {name}", f"     - {row['code']}", f"     - {row['simulations']}", f"     - {row['analyses']}",
                  f"     - {row['points']}", f"     - {row['wall']:.2f}", f"     - {row['processor']:.2f}"]
    return "\n".join(lines) + "\n"


def main():
    from mesabias.sizing.__main__ import provenance
    parser = argparse.ArgumentParser(description="trim coverage and search benchmark on the iref schematic")
    parser.add_argument("--runs", default="build/coverage")
    parser.add_argument("--spare", metavar="TABLE", help="check the spare range of a saved table and exit")
    args = parser.parse_args()
    if args.spare:
        try:
            found = spare_range_of(args.spare)
        except trim.TrimError as error:
            print(f"spare range: {error}", file=sys.stderr)
            return 1
        print(spare_text(found))
        return 0 if found["met"] else 1
    sizing = json.loads((ROOT / "doc" / "sizing.json").read_text())
    offsets = sizing["chosen"]["offsets"]
    root = ROOT / args.runs
    jobs = len(os.sched_getaffinity(0))
    try:
        pdk.kit_root()
        table = coverage(root, offsets, jobs)
        figures = {"offsets": offsets, "coverage": table, "spare": spare_range(table),
                   "kopt": kopt(root, sizing["predictions"]["tt"]["kopt"]), "map": code_map(root, jobs),
                   "benchmark": benchmark(root)}
    except (SpiceError, trim.TrimError, iref.BenchError, pdk.KitError) as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    made = provenance()
    made.update(generator="python -m mesabias.trim_report, which writes this file and doc/iref_trim.rst", cores=jobs,
                command="python -m mesabias.trim_report")
    (ROOT / "doc" / "iref_trim.json").write_text(json.dumps({"provenance": made, **figures}, indent=1) + "\n")
    (ROOT / "doc" / "iref_trim.rst").write_text(rst(figures, made))
    missed = [f"{name} {die_name}" for name, dies in figures["coverage"].items() for die_name, row in dies.items()
              if not row["met"]]
    print(f"coverage: {21 - len(missed)} of 21 cases met" + (f", missed {', '.join(missed)}" if missed else ""))
    print(spare_text(figures["spare"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
