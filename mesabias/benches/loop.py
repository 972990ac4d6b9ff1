from mesabias.benches import iref
from mesabias.sizing import loop
from mesabias.spice import completed, values

CODES = (0, 2 ** iref.BITS - 1)


def probe_lines():
    """The op, then the Middlebrook runs of the sizing study's probe with its names inside xdut."""
    lines = ["op", "let iout_op = i(vload)", "let start_gate = v(xdut.su)", "print iout_op start_gate"]
    for line in loop.analysis_lines("vg"):
        line = (line.replace("v(vgo)", "v(xdut.vgo)").replace("v(vg)", "v(xdut.vg)")
                .replace("@vprobe", "@v.xdut.vprobe").replace("@iprobe", "@i.xdut.iprobe")
                .replace("i(vprobe)", "i(v.xdut.vprobe)"))
        lines.append(line)
    return lines


def deck(run, netlist, code, state):
    """The probe runs from a nodeset of every net at the live state that iref.live_state followed."""
    lines = [f"* iref loop broken at vg, code {code}", *iref.dut_lines(run, netlist, code), iref.KLU,
             *iref.state_nodeset(state), ".control", *probe_lines(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(run, codes=CODES):
    merged = iref.merge_parallel(run.netlist.read_text())
    netlist = run.folder / "iref_probe.spice"
    netlist.write_text(iref.break_at_vg(merged))
    dc = run.folder / "iref_probe_dc.spice"
    dc.write_text(iref.break_at_vg(iref.drop_capacitors(merged)))
    runner = run.runner()
    results = {}
    for code in codes:
        name = f"loop_{code}"
        state = iref.live_state(run, runner, dc, code, f"state_{code}")
        log = runner.run(name, deck(run, netlist, code, state), seed=run.seed)
        where = runner.folder(name)
        completed(log, (1, loop.frequency_count(), loop.frequency_count()), where)
        point = values(log, ["iout_op", "start_gate"], where)
        iref.check_live(point["iout_op"], point["start_gate"], run.vdd, where)
        results[code] = (point["iout_op"], loop.margin(loop.response_of(log, where)))
    return results


def main():
    try:
        results = measure(iref.Run.from_environment())
    except iref.spice_errors() as error:
        iref.fail(error)
    for code, (current, margin) in results.items():
        print(f"code {code}: iout {current * 1e9:.2f} nA, crossover {margin.crossover / 1e3:.1f} kHz")
        iref.report("phase_margin_deg", margin.phase_margin)
        iref.report("crossover_khz", margin.crossover / 1e3)


if __name__ == "__main__":
    main()
