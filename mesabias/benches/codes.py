import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

from mesabias import cosim, trim
from mesabias.benches import die, iref
from mesabias.benches import trim as trim_bench
from mesabias.spice import values

INPUTS = {"rst_n", "sclk", "load", "sdata"}
OUTPUTS = [f"trim[{bit}]" for bit in reversed(range(iref.BITS))]
# the register's output driver
DRIVER = "10k"
# Keep the edges this fast. With slower ones a k switch and its pull-down conduct together while the edge
# passes, and a cold reference can stay off after the load.
EDGE = 10e-9
# shift clock period; the data bit changes a quarter period before the rising edge, the strobe follows the eleventh
CLOCK = 1e-6
# Time from one strobe to the next. A load that turns on a k device shares the gate of that device, held at vss,
# with vg. From code 128 to 64 the output fell to about 5 nA and was still 4.4 % off its final value 100 us later at
# ss, and within 0.005 % after 300 us at every corner (extracted netlist, one load by sources). Loads that turn on no k
# device were within 0.01 % after 200 us, but for the step from the power-on code to code 0, which the bench read
# 0.06 % apart from a second load of code 0 after 200 us at ss. The fall can be far deeper: from 1536 to 1472 at ff
# the faulted copy of the shorted trim bit saw vg fall from 0.45 to 0.09 V and the output stay below 25 nA for 450 us,
# and with a long slot of 400 us the design itself read 0.36 nA at code 960 at sf. With 1 ms every reading of the
# design settled at all five corners.
SLOT = 200e-6
LONG_SLOT = 1e-3
MAX_STEP = 20e-6
# Tolerances looser than the start-up bench's. Twelve loads of the k codes at R1 code 0 at ss on the extracted netlist
# took 18.7 s with reltol 1e-4 and the default vntol, and read within 6.5e-5 of their DC currents; with reltol 1e-3
# and vntol 10 uV they took 5.7 s and read within 1.9e-4, far below the least step of the map (0.68 %). gmin stays at
# its default, as in the DC runs that the readings are held to: with the start-up bench's 1e-15 the transient at ff
# stopped on a time step too small at a strobe, where the default gmin, reltol 1e-4 or edges of 20 ns each ran on.
OPTIONS = ".option reltol=1e-3 vntol=1e-5 method=gear"
# a reading counts as settled within this share of the DC current of its code, a fourteenth of the least step of the
# map; monotonic is 1 only when every reading has settled
SETTLED = 5e-4
FIRST_K, LAST_K = 0, 2 ** trim.K_BITS - 1
FIRST_R1, LAST_R1 = 0, 2 ** trim.R1_BITS - 1


def lines():
    """The four lines of the map that the bench loads, each in the order in which its current must rise, and
    the direction in which the bench walks it, so that every load but the first moves a single code."""
    r1_up = list(range(2 ** trim.R1_BITS))
    k_up = list(range(2 ** trim.K_BITS))
    return [
        (f"R1 codes at k {FIRST_K}", [trim.word(FIRST_K, r1) for r1 in r1_up], +1),
        (f"k codes at R1 {LAST_R1}", [trim.word(k, LAST_R1) for k in k_up], +1),
        (f"R1 codes at k {LAST_K}", [trim.word(LAST_K, r1) for r1 in r1_up], -1),
        (f"k codes at R1 {FIRST_R1}", [trim.word(k, FIRST_R1) for k in k_up], -1),
    ]


def sequence():
    """The codes in the order of loading: up the R1 codes at k 0, up k at R1 63, down R1 at k 31, down k at R1 0."""
    return [code for _, codes, direction in lines() for code in (codes if direction > 0 else codes[::-1])]


@dataclass(frozen=True)
class Plan:
    """The stimulus of the register: the strobes, clocks and data bits in time order, the time at which each
    current is read (the power-on code first, then each code loaded), and the end of the transient."""

    events: list
    reads: list
    stop: float


def slow_load(before, after):
    """A load from code before to code after turns on a k device or moves the k code by more than one."""
    k_before, k_after = trim.split(before)[0], trim.split(after)[0]
    return bool(k_after & ~k_before) or abs(k_after - k_before) > 1


def plan(codes, clock=CLOCK, slot=SLOT, long_slot=LONG_SLOT):
    """A reset at one clock period, then each code shifted in msb first and strobed. A code holds for long_slot
    after a slow load (slow_load) and for slot otherwise, the power-on code after the reset from code 0 included,
    and is read a quarter clock before the next strobe, while the next code is shifted in."""
    if slot < 13 * clock or long_slot < slot:
        raise iref.BenchError(f"slots of {slot:g} and {long_slot:g} s cannot hold eleven clocks of {clock:g} s "
                              f"and a strobe")
    events = [(0.0, {"rst_n": 1, "sclk": 0, "load": 0, "sdata": 0}), (clock, {"rst_n": 0}), (2 * clock, {"rst_n": 1})]
    strobe, held = clock, iref.POWER_ON
    wait = long_slot if slow_load(0, held) else slot
    reads = []
    for code in codes:
        if not 0 <= code < 2 ** iref.BITS:
            raise iref.BenchError(f"trim code {code} is outside 0 to {2 ** iref.BITS - 1}")
        following = strobe + wait
        start = following - 11.25 * clock
        for position, bit in enumerate(reversed(range(iref.BITS))):
            at = start + position * clock
            events += [(at, {"sdata": code >> bit & 1}), (at + clock / 4, {"sclk": 1}),
                       (at + 3 * clock / 4, {"sclk": 0})]
        reads.append(following - clock / 4)
        events += [(following, {"load": 1}), (following + clock / 2, {"load": 0})]
        strobe, wait, held = following, long_slot if slow_load(held, code) else slot, code
    stop = strobe + wait
    reads.append(stop - clock / 4)
    return Plan(events, reads, stop)


def stimulus(schedule, inputs):
    """The d_source file of the plan, a column a register input in the order of inputs."""
    if set(inputs) != INPUTS or len(inputs) != len(INPUTS):
        raise iref.BenchError(f"the register's inputs are {' '.join(inputs)}, not {' '.join(sorted(INPUTS))}")
    times = [at for at, _ in schedule.events]
    if times != sorted(times):
        raise iref.BenchError("the events of the plan are not in time order")
    state = {}
    rows = ["* time " + " ".join(inputs)]
    for at, change in schedule.events:
        state.update(change)
        rows.append(f"{at:.9e} " + " ".join(f"{state[name]}s" for name in inputs))
    return "\n".join(rows) + "\n"


def deck(run, netlist, register, stimulus_file, inputs, schedule, state):
    outputs = [f"q{bit}" for bit in reversed(range(iref.BITS))]
    driven = [f"d{bit}" for bit in reversed(range(iref.BITS))]
    # Each bridge drives its resistor through a unity buffer. With the resistors on the bridges' outputs five loads
    # took 95 s on the extracted netlist at tt, against 8 s with the buffers.
    resistors = []
    for bit in reversed(range(iref.BITS)):
        resistors += [f"Ebuffer{bit} e{bit} 0 d{bit} 0 1", f"Rdriver{bit} e{bit} trim[{bit}] {DRIVER}"]
    # the digital nets carry a prefix, because the register's load input would otherwise join the diode load's net
    nets = " ".join(f"register_{name}" for name in inputs)
    bench = [f"astimulus [{nets}] stimulus", f'.model stimulus d_source(input_file="{stimulus_file}")',
             f"aregister [{nets}] [{' '.join(outputs)}] register",
             f'.model register d_cosim simulation="{register}"',
             f"adriver [{' '.join(outputs)}] [{' '.join(driven)}] driver",
             f".model driver dac_bridge(out_low=0 out_high={run.vdd:g} out_undef={run.vdd / 2:g} "
             f"t_rise={EDGE:g} t_fall={EDGE:g})", *resistors]
    reads = [f"meas tran read{index} find i(vload) at={at:.9e}" for index, at in enumerate(schedule.reads)]
    control = [f"tran 1u {schedule.stop:.9e} 0 {MAX_STEP:g}", *reads,
               "let start_gate_end = v(xdut.su)[length(v(xdut.su)) - 1]", "print start_gate_end"]
    lines = [f"* iref trim codes through the trim register, {run.corner}", f".include {run.header}",
             f".include {netlist}", f"Vdd vdd 0 {run.vdd:g}", "Vss vss 0 0", *bench, "Vload vdd load 0", iref.LOAD,
             "Xdut " + " ".join(iref.PORTS) + " iref", *iref.state_nodeset(state), OPTIONS, iref.KLU,
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(log, where):
    """ngspice goes on when d_cosim cannot load the register, whose outputs then stay at 0, and after its transient
    fallback for the operating point they stayed at 0 through every load too (faulted copy at tt, with the five
    nodesets of the other benches); both fail the run."""
    text = log.lower()
    if "failed to load simulation binary" in text or "cannot open shared library" in text:
        raise iref.BenchError(f"{where}: d_cosim did not load the trim register")
    if "transient op started" in text:
        raise iref.BenchError(f"{where}: the operating point was reached only by the transient fallback")


def read(log, schedule, where):
    names = [f"read{index}" for index in range(len(schedule.reads))]
    found = values(log, [*names, "start_gate_end"], where)
    return [found[name] for name in names], found["start_gate_end"]


def order(currents):
    """Along each line of lines(), the smallest relative step and the pairs out of strict order, from the
    currents of the codes by code."""
    smallest = (math.inf, None, None)
    broken = []
    for name, codes, _ in lines():
        missing = [code for code in codes if code not in currents]
        if missing:
            raise iref.BenchError(f"the {name} lack code {missing[0]}")
        for low, high in zip(codes, codes[1:]):
            step = currents[high] / currents[low] - 1
            if step < smallest[0]:
                smallest = (step, low, high)
            if not currents[high] > currents[low]:
                broken.append((name, low, high))
    return smallest, broken


def map_currents(codes, readings):
    """The current of each code of the map from its first load, and the codes loaded twice whose readings lie
    more than SETTLED apart."""
    currents = {}
    apart = []
    for code, current in zip(codes, readings, strict=True):
        if code in currents and not abs(current / currents[code] - 1) <= SETTLED:
            apart.append(code)
        currents.setdefault(code, current)
    return currents, apart


def settled(run, netlist, readings):
    """Each reading against the DC current of its code at the run's temperature, by one operating point a code
    in one session of the DC netlist: {code: transient over DC less one}."""
    dc_run = replace(run, netlist=Path(netlist))
    with die.session(dc_run, name="dc", limit=len(readings)) as opened:
        chip = die.Die(opened, run.vdd)
        return {code: current / chip.current(code, run.temp) - 1 for code, current in readings.items()}


def unsettled(errors):
    """The codes of settled() that lie more than SETTLED from their DC currents, the farthest first."""
    if not errors:
        raise iref.BenchError("no code was compared with its DC current")
    return sorted((code for code, error in errors.items() if not abs(error) <= SETTLED),
                  key=lambda code: -abs(errors[code]))


def register_ports(register):
    """The built register's inputs, after a check that it exists and drives the eleven trim bits msb first."""
    register = Path(register)
    if not register.is_file():
        raise iref.BenchError(f"{register}: the trim register is not built (make builds it)")
    inputs, outputs = cosim.ports(register.parent, register.with_suffix(".v").name)
    if outputs != OUTPUTS:
        raise iref.BenchError(f"the register's outputs are {' '.join(outputs)}, not {' '.join(OUTPUTS)}")
    return inputs


def transient(run, runner, netlist, dc_netlist, register, codes, name="codes"):
    """The codes loaded in turn through the register after its reset: the currents read (the power-on code
    first) and the transient's wall time. The operating point at time zero, where the
    register's outputs are all 0, starts from the live state of code 0 on dc_netlist."""
    register = Path(register).resolve()
    inputs = register_ports(register)
    schedule = plan(codes)
    stimulus_file = (run.folder / f"{name}.stim").resolve()
    stimulus_file.write_text(stimulus(schedule, inputs))
    state = iref.live_state(run, runner, dc_netlist, 0, f"{name}_state")
    started = time.perf_counter()
    log = runner.run(name, deck(run, netlist, register, stimulus_file, inputs, schedule, state), seed=run.seed)
    seconds = time.perf_counter() - started
    where = runner.folder(name)
    check_log(log, where)
    # a reading that is not live has not settled, which the comparison with DC shows; the end must be live
    readings, start_gate = read(log, schedule, where)
    iref.check_live(readings[-1], start_gate, run.vdd, f"{where}, end")
    return readings, seconds


def measure(run, register=None):
    register = Path(register or cosim.library())
    register_ports(register)
    searched = trim_bench.searched(run, name="search")[0]
    mapped = sequence()
    netlist, dc_netlist = iref.merged_netlists(run)
    runner = run.runner()
    readings, seconds = transient(run, runner, netlist, dc_netlist, register, [*mapped, searched.code])

    currents, apart = map_currents(mapped, readings[1:-1])
    checked = {iref.POWER_ON: readings[0], **currents}
    return {"searched": searched, "confirmed": readings[-1], "settle": settled(run, dc_netlist, checked),
            "apart": apart, "seconds": seconds, "loads": len(mapped) + 1, "currents": currents}


def monotonic(broken, late, apart):
    """1 when no pair is out of order, every reading has settled and every code loaded twice read the same."""
    return 0 if broken or late or apart else 1


def main():
    try:
        run = iref.Run.from_environment()
        found = measure(run)
        (step, low, high), broken = order(found["currents"])
        late = unsettled(found["settle"])
    except (trim.TrimError, cosim.CosimError, *iref.spice_errors()) as error:
        iref.fail(error)
    for name, first, second in broken:
        print(f"out of order on the {name}: code {second} does not exceed code {first}")
    # a reading that has not settled cannot show the order, so it counts against the figure
    for code in late:
        print(f"code {code} read {found['settle'][code]:+.4%} off its DC current, so it had not settled")
    for code in found["apart"]:
        print(f"code {code} read more than {SETTLED:.2%} apart in its two loads")
    print(f"transient of {found['loads']} loads and a reset: {found['seconds']:.1f} s wall")
    worst = max(found["settle"], key=lambda code: abs(found["settle"][code]))
    print(f"{len(found['settle'])} codes against their DC currents, the worst code {worst} at "
          f"{found['settle'][worst]:+.4%}")
    iref.report("monotonic", monotonic(broken, late, found["apart"]))
    iref.report("smallest_step_pct", step * 100)
    print(f"smallest step from code {low} to code {high}")
    iref.report("settle_error_pct", abs(found["settle"][worst]) * 100)
    searched = found["searched"]
    print(trim_bench.describe(searched))
    if run.temp == die.ROOM:
        iref.report("search_code", searched.code)
        iref.report("confirm_error_pct", (found["confirmed"] / searched.current - 1) * 100)
    else:
        print(f"the search's current is taken at {die.ROOM} C, so code {searched.code} is not compared at "
              f"{run.temp:g} C")


if __name__ == "__main__":
    main()
