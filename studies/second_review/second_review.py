import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from mesabias import pdk  # noqa: E402

# study settings
RUNS = None
TARGET = 100e-9
TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]
GRID = [round(0.85 + 0.01 * i, 2) for i in range(31)]
KBIT = (0.935, 0.975)
KS = sorted(set(GRID) | set(KBIT))
OFFSETS = [-5.4, -2.7, 0.0, 2.7, 5.4]
CORNERS = [("ss", "res_wcs"), ("tt", "res_typ"), ("ff", "res_bcs")]
SPAN = (90.0, 290.0)
BITS = (5, 6)
BAD = re.compile(r"error|fail|abort|singular|too small|converge", re.I)
SLOTS = threading.Semaphore(4)

# the series source sits between node x and the gate of m2, so a positive
# offset pulls that gate down and raises |vgs2| of m2 by the offset
CORE = """Vdd vdd 0 3.3
XM1 x x vdd vdd sg13_hv_pmos w=100u l=10u ng=10
Voff x g2 {vos}
XM2 y g2 src vdd sg13_hv_pmos w=8u l=0.8u ng=1
Vsense vdd rtop 0
XR1 rtop src 0 rhigh w=1u l={lr*1u} b=0
XM4 y y 0 0 sg13_hv_nmos w=16u l=2u ng=8
XM3 x y 0 0 sg13_hv_nmos w={k*16u} l=2u ng=8
.nodeset v(x)=2.6 v(y)=0.6"""


# decks and runs
def deck(mos, res, vos, points, temps, start=None):
    core = CORE if start is None else CORE.replace(".nodeset v(x)=2.6 v(y)=0.6", start)
    lines = ["* mesabias core", f".lib cornerMOShv.lib mos_{mos}", f".lib cornerRES.lib {res}",
             f".param k=1 lr=165 vos={vos:g}", core, ".control", "set num_threads=1"]
    for n, (k, length) in enumerate(points):
        lines += [f"alterparam k = {k:g}", f"alterparam lr = {length:.5f}", "reset",
                  "foreach tv " + " ".join(map(str, temps)), "option temp = $tv", "op",
                  "let iref = i(vsense)", f'echo "row {n} $tv $&iref"', "end"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(name, text, points, temps, live=True):
    folder = RUNS / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(pdk.spiceinit())
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with SLOTS:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    if done.returncode or BAD.search(log):
        raise RuntimeError(f"{name}: ngspice reported a problem\n{log[-3000:]}")
    rows = {}
    for line in log.splitlines():
        if line.startswith("row "):
            _, n, temp, current = line.split()
            rows[int(n), int(temp)] = float(current)
    if len(rows) != points * len(temps):
        raise RuntimeError(f"{name}: {len(rows)} rows, expected {points * len(temps)}")

    # the core also has a zero-current state, so reject any point far below the target
    low = [key for key, current in rows.items() if not 10e-9 < current < 1e-6]
    if low and live:
        raise RuntimeError(f"{name}: current out of range at {low}")
    return rows


def trim(tag, mos, res, vos, ks):
    lengths = dict.fromkeys(ks, 165.0)
    for step in range(8):
        points = [(k, lengths[k]) for k in ks]
        rows = simulate(f"{tag}_trim{step}", deck(mos, res, vos, points, [27]), len(ks), [27])
        currents = {k: rows[n, 27] for n, k in enumerate(ks)}
        if all(abs(currents[k] / TARGET - 1) < 1e-3 for k in ks):
            return lengths
        lengths = {k: lengths[k] * currents[k] / TARGET for k in ks}
    raise RuntimeError(f"{tag}: r1 trim did not reach 0.1 %")


# case 1, offset of m2
def box_tc(currents):
    return (max(currents.values()) - min(currents.values())) / (currents[27] * (TEMPS[-1] - TEMPS[0])) * 1e6


def offset_case(millivolts):
    tag = f"offset{millivolts:+.1f}"
    vos = millivolts * 1e-3
    lengths = trim(tag, "tt", "res_typ", vos, KS)
    points = [(k, lengths[k]) for k in KS]
    rows = simulate(f"{tag}_temp", deck("tt", "res_typ", vos, points, TEMPS), len(KS), TEMPS)
    tc = {}
    for n, k in enumerate(KS):
        currents = {temp: rows[n, temp] for temp in TEMPS}
        if abs(currents[27] / TARGET - 1) >= 1e-3:
            raise RuntimeError(f"{tag}: k={k} not at 100 nA in the temperature run")
        tc[k] = box_tc(currents)
    return lengths, tc


# case 2, r1 codes
def codes(bits):
    count = 2 ** bits
    return [SPAN[0] + n * (SPAN[1] - SPAN[0]) / (count - 1) for n in range(count)]


def corner_case(mos, res):
    tag = f"{mos}_{res}"
    length = trim(tag, mos, res, 0.0, [1.0])[1.0]
    points = [(1.0, square) for bits in BITS for square in codes(bits)]
    rows = simulate(f"{tag}_codes", deck(mos, res, 0.0, points, [27]), len(points), [27])
    curves, n = {}, 0
    for bits in BITS:
        curves[bits] = [(square, rows[n + j, 27]) for j, square in enumerate(codes(bits))]
        n += len(curves[bits])
    return length, curves


def bracket(curve):
    for (short, high), (long, low) in zip(curve, curve[1:]):
        if high >= TARGET > low:
            return short, high, long, low
    raise RuntimeError("100 nA lies outside the code span")


def worst_in_window(curve, centre, width=0.1):
    pairs = [(a, b) for a, b in zip(curve, curve[1:])
             if centre * (1 - width) <= a[0] and b[0] <= centre * (1 + width)]
    return max((a[1] - b[1]) / (a[1] + b[1]) for a, b in pairs), pairs[0][0][0], pairs[-1][1][0]


# case 3, zero state of the bare core
STARTS = {"no nodeset": "", "nodeset at the zero state, v(x) = vdd and v(y) = 0": ".nodeset v(x)=3.3 v(y)=0"}


def zero_case():
    length = trim("zero", "tt", "res_typ", 0.0, [0.96])[0.96]
    found = {}
    for n, (name, start) in enumerate(STARTS.items()):
        text = deck("tt", "res_typ", 0.0, [(0.96, length)], [27, 125], start=start)
        rows = simulate(f"zero{n}", text, 1, [27, 125], live=False)
        found[name] = {temp: rows[0, temp] for temp in (27, 125)}
    return found


# report
def percent(x):
    return f"{100 * x:.2f} %"


def report(offsets, corners, zero_state, seconds):
    stamp = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    zero = offsets[0.0][1]
    k_zero = min(GRID, key=zero.get)
    lines = [f"Written by second_review.py on {stamp}.", "", "# Second review study", "",
             "## Design", "",
             "The circuit is the four-transistor delta-VGS core of mesabias in IHP SG13G2 thick oxide, without OTA and trim.",
             "M1 is a diode-connected sg13_hv_pmos of 100 um by 10 um in ten fingers.",
             "M2 is an sg13_hv_pmos of 8 um by 0.8 um with R1 (rhigh, 1 um wide) in its source.",
             "M4 is a diode-connected sg13_hv_nmos of 16 um by 2 um and M3 is the same device scaled by k.",
             "The supply is 3.3 V and the current I is the current of R1.",
             "Every run uses ngspice 45 in batch mode with one thread, and at most four runs go at once.",
             "R1 is trimmed to 100 nA at 27 °C within 0.1 % by repeated runs with l_new = l_old * I / 100 nA.",
             "The temperature coefficient is the box value of Section II of \"A 6.3-ppm/°C, 100-nA Current Reference "
             "With Active Trimming in 28-nm Bulk CMOS Technology\", TC = (Imax - Imin) / (I(27 °C) * 165 K), "
             "taken over -40, -20, 0, 27, 50, 75, 100 and 125 °C.",
             f"The whole study took {seconds:.0f} s of wall time.", "",
             "## Case 1, M2 offset after trim", "",
             "The offset is a DC source between node x and the gate of M2 at the tt corner with rhigh typ.",
             "A positive offset lowers the gate of M2 and raises its |VGS| by the offset, which acts like a lower |Vth| of M2.",
             ]
    plus, minus = offsets[5.4][0][1.0], offsets[-5.4][0][1.0]
    sign = "raises" if plus > minus else "lowers"
    lines += [f"A positive offset {sign} the current, since at k = 1.00 the trimmed R1 is {plus:.1f} um at +5.4 mV "
              f"and {minus:.1f} um at -5.4 mV.",
              "For each offset, k runs from 0.85 to 1.15 in steps of 0.01, plus 0.935 and 0.975, and R1 is trimmed for every k.",
              f"The best k on the 0.01 grid without offset is {k_zero:.2f} with {zero[k_zero]:.1f} ppm/K, "
              "against 0.975 for tt in the plan.", "",
              f"| offset (mV) | best k | TC at best k (ppm/K) | shift of best k | TC at k = {k_zero:.2f} (ppm/K) "
              "| TC at k = 0.935 (ppm/K) | TC at k = 0.975 (ppm/K) | smaller of the two (ppm/K) | k with TC <= 200 ppm/K |",
              "|---|---|---|---|---|---|---|---|---|"]
    for mv in OFFSETS:
        tc = offsets[mv][1]
        best = min(GRID, key=tc.get)
        inside = [k for k in KS if tc[k] <= 200]
        span = f"{min(inside):.3f} to {max(inside):.3f}" if inside else "none"
        lines.append(f"| {mv:+.1f} | {best:.2f} | {tc[best]:.1f} | {best - k_zero:+.2f} | {tc[k_zero]:.1f} "
                     f"| {tc[KBIT[0]]:.1f} | {tc[KBIT[1]]:.1f} | {min(tc[k] for k in KBIT):.1f} | {span} |")
    lines += ["", "The full TC against k for every offset follows.", "",
              "| k | " + " | ".join(f"{mv:+.1f} mV" for mv in OFFSETS) + " |",
              "|---|" + "---|" * len(OFFSETS)]
    for k in KS:
        lines.append(f"| {k:.3f} | " + " | ".join(f"{offsets[mv][1][k]:.1f}" for mv in OFFSETS) + " |")
    lines += ["", "### Verdict", ""]
    best = {mv: min(GRID, key=offsets[mv][1].get) for mv in (-5.4, 5.4)}
    residual = max(offsets[mv][1][k_zero] for mv in (-5.4, 5.4))
    shifts = [abs(best[mv] - k_zero) for mv in (-5.4, 5.4)]
    kept = {mv: min(offsets[mv][1][k] for k in KBIT) for mv in (-5.4, 5.4)}
    worst = max(kept, key=kept.get)
    exact = abs(residual / 390 - 1) < 0.15 and max(shifts) >= 0.06 and kept[worst] >= 250
    verdict = "holds" if kept[worst] > 200 and exact else "holds partly" if kept[worst] > 200 else "is wrong"
    opposite = "so the two signs need opposite moves" if (best[5.4] - k_zero) * (best[-5.4] - k_zero) < 0 else "in the same direction"
    lines += [f"At the zero-offset best k of {k_zero:.2f}, an offset of 5.4 mV leaves {offsets[5.4][1][k_zero]:.1f} ppm/K "
              f"for the positive sign and {offsets[-5.4][1][k_zero]:.1f} ppm/K for the negative sign, against about 390 ppm/K in the review.",
              f"The best k moves by {best[5.4] - k_zero:+.2f} for +5.4 mV and by {best[-5.4] - k_zero:+.2f} for -5.4 mV, "
              f"{opposite}, against a move of about 0.07 in the review.",
              f"With only k = 0.935 and k = 0.975 available, the better of the two leaves {kept[5.4]:.1f} ppm/K at +5.4 mV "
              f"and {kept[-5.4]:.1f} ppm/K at -5.4 mV, against at least 250 ppm/K in the review and the 200 ppm/K limit.",
              "A threshold offset that raises |Vth| of M2 by 5.4 mV is the -5.4 mV row here.",
              f"The case {verdict}, since the conclusion on the 200 ppm/K limit {'holds' if kept[worst] > 200 else 'fails'} "
              f"and the figures of the review {'match' if exact else 'are somewhat larger than simulated'}.", ""]

    lines += ["## Case 2, R1 code step", "",
              "With k = 1.00 and 3.3 V at every corner, R1 is trimmed to 100 nA at 27 °C, and then every code of a five-bit "
              "array (32 equal steps) and of a six-bit array (64 equal steps) from 90 to 290 squares is simulated.",
              "R1 is modelled as one rhigh device of the code length, so the contacts of the segments are not included.",
              "Squares are counted as the drawn length over the drawn width of 1 um.",
              "The step is the ratio of the two currents around 100 nA minus one.",
              "The half step is (I_short - I_long) / (I_short + I_long), the worst error of the nearest code "
              "when the required R1 falls anywhere between the two codes.", "",
              "| corner | R1 for 100 nA (squares) | bits | codes around 100 nA (squares) | currents (nA) | step "
              "| half step | error of the nearest code |",
              "|---|---|---|---|---|---|---|---|"]
    for mos, res in CORNERS:
        length, curves = corners[mos, res]
        for bits in BITS:
            short, high, long, low = bracket(curves[bits])
            nearest = min(high / TARGET - 1, 1 - low / TARGET)
            lines.append(f"| {mos} / {res} | {length:.1f} | {bits} | {short:.2f} and {long:.2f} "
                         f"| {high * 1e9:.2f} and {low * 1e9:.2f} | {percent(high / low - 1)} "
                         f"| {percent((high - low) / (high + low))} | {percent(nearest)} |")
    length, curves = corners["ss", "res_wcs"]
    lines += ["", "A die with slightly different resistance or threshold needs a different R1.",
              "Its current is taken as the ss / res_wcs curve scaled by a constant, so the worst nearest-code error "
              f"is the largest half step between neighbouring codes within 10 % of {length:.1f} squares.", "",
              "| bits | codes covered (squares) | largest half step |", "|---|---|---|"]
    for bits in BITS:
        error, first, last = worst_in_window(curves[bits], length)
        lines.append(f"| {bits} | {first:.1f} to {last:.1f} | {percent(error)} |")
    lines += ["", "### Verdict", ""]
    short, high, long, low = bracket(curves[5])
    worst5, worst6 = (worst_in_window(curves[bits], length)[0] for bits in BITS)
    _, tt_high, _, tt_low = bracket(corners["tt", "res_typ"][1][5])
    verdict = "holds" if worst5 > 0.02 > worst6 else "holds partly" if worst5 > 0.02 else "is wrong"
    lines += [f"At ss with rhigh wcs the core needs {length:.1f} squares, against about 110 in the review.",
              f"The neighbouring five-bit codes differ by {percent(high / low - 1)} in current there, and the nearest code "
              f"is {percent(min(high / TARGET - 1, 1 - low / TARGET))} off for this exact die.",
              f"Over required R1 values within 10 % of that point the nearest five-bit code can be {percent(worst5)} off, "
              f"which is {'above' if worst5 > 0.02 else 'within'} the 2 % search limit, while six bits keep it at {percent(worst6)}.",
              f"At tt the five-bit half step is {percent((tt_high - tt_low) / (tt_high + tt_low))}.",
              f"The case {verdict}.", ""]

    lines += ["## Case 3, zero state of the DC solution", "",
              "The start-up circuit, OTA and output of the reference are not drawn yet, so the case cannot be run on them.",
              "The bare core at tt with rhigh typ, k = 0.96 and R1 trimmed to 100 nA is solved by an operating point "
              "without a nodeset and with a nodeset at the zero state.", "",
              "| start | current at 27 °C (nA) | current at 125 °C (nA) |", "|---|---|---|"]
    for name, currents in zero_state.items():
        lines.append(f"| {name} | {currents[27] * 1e9:.2f} | {currents[125] * 1e9:.2f} |")
    live = all(current > 10e-9 for currents in zero_state.values() for current in currents.values())
    lines += ["", "### Verdict", "",
              "ngspice finds the live point of the bare core from every start." if live else
              "ngspice finds the zero state of the bare core from at least one start.",
              "The bare core cannot show whether the full loop with its OTA and start-up settles in the zero state, "
              "so the case stays open until the start-up bench is built.", ""]
    return lines


def main():
    global RUNS
    start = time.monotonic()

    RUNS = Path(tempfile.mkdtemp(prefix="second_review_"))
    try:
        with concurrent.futures.ThreadPoolExecutor(len(OFFSETS) + len(CORNERS) + 1) as pool:
            offset_jobs = {mv: pool.submit(offset_case, mv) for mv in OFFSETS}
            corner_jobs = {corner: pool.submit(corner_case, *corner) for corner in CORNERS}
            zero_job = pool.submit(zero_case)
            offsets = {mv: job.result() for mv, job in offset_jobs.items()}
            corners = {corner: job.result() for corner, job in corner_jobs.items()}
            zero = zero_job.result()
    finally:
        shutil.rmtree(RUNS)
    lines = report(offsets, corners, zero, time.monotonic() - start)
    (HERE / "README.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
