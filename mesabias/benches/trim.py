import time

from mesabias import trim
from mesabias.benches import die, iref
from mesabias.spice import SpiceError


def describe(result):
    k_code, r1_code = result.k_code, result.r1_code
    state = "within" if result.within else "no code within"
    return (f"code {result.code} (k {k_code}, R1 {r1_code}): {result.current * 1e9:.3f} nA, {state} "
            f"{trim.WITHIN:.0%} of {result.target * 1e9:g} nA; {result.tc:.1f} ppm/K from {die.COLD} to {die.HOT} C")


def searched(run, name="trim"):
    """The trimmed result of the run's die, with its session's counts and time."""
    started = time.process_time(), time.perf_counter()
    with die.session(run, netlist=iref.dc_netlist(run), name=name) as session:
        chip = die.Die(session, run.vdd)
        result = trim.search(chip)
        counts = session.analyses, session.points
        return result, chip, counts, started


def report_search(result, counts, started):
    analyses, points = counts
    print("k search at R1 code {}: {}".format(result.start_r1, ", ".join(
        f"{code}:{value:.1f}" for code, value in sorted(result.coefficients.items()))))
    print(f"search: {result.simulations} simulations, {analyses} ngspice analyses, {points} DC points, "
          f"{time.perf_counter() - started[1]:.2f} s wall")
    print(describe(result))
    iref.report("iref_na", result.current * 1e9)
    iref.report("tc_ppm", result.tc)
    iref.report("code", result.code)
    iref.report("k_code", result.k_code)
    iref.report("r1_code", result.r1_code)


def main():
    try:
        run = iref.Run.from_environment()
        result, _, counts, started = searched(run)
    except (trim.TrimError, *iref.spice_errors()) as error:
        iref.fail(error)
    report_search(result, counts, started)


if __name__ == "__main__":
    main()
