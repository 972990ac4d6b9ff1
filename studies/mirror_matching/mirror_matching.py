import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from mesabias import pdk  # noqa: E402
from mesabias.benches.mirror import figures  # noqa: E402

SIZES = [(2, 2), (4, 4), (4, 8), (8, 8), (10, 20), (10, 40)]
SEEDS = range(1, 41)
BAD = re.compile(r"error|abort|singular|converge", re.I)


def cells(w, l):
    text = []
    for name, model, rail, outputs in (("mirror_n4", "sg13_hv_nmos", "vss", 4), ("mirror_p2", "sg13_hv_pmos", "vdd", 2)):
        device = f"sg13_hv_{'nmos' if rail == 'vss' else 'pmos'} w={w}u l={l}u ng=1 m=1"
        lines = [f".subckt {name} d_in d_out gate {rail}", f"xin d_in gate {rail} {rail} {device}"]
        lines += [f"xout{n} d_out gate {rail} {rail} {device}" for n in range(1, outputs + 1)]
        text += lines + [f".ends {name}"]
    return "\n".join(text)


def deck(w, l, seed):
    bench = (ROOT / "benches" / "primitives" / "mirror.sp").read_text().split("\n", 1)[1]
    bench = bench.replace("print n4_ratio", "let n4_vgs = v(n_in)\nlet p2_vsg = v(vdd) - v(p_in)\n"
                                            "print n4_vgs p2_vsg\nprint n4_ratio")
    return (f"* mirror matching\n.lib cornerMOShv.lib mos_tt_mismatch\n.option seed={seed}\n"
            f".temp 27\n.param vdd=3.3\n{cells(w, l)}\n{bench}")


def run(folder, w, l, seed):
    work = folder / f"w{w}_l{l}_s{seed}"
    work.mkdir()
    (work / ".spiceinit").write_text(pdk.spiceinit())
    (work / "run.sp").write_text(deck(w, l, seed))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    log = done.stdout + done.stderr
    if done.returncode or BAD.search(log):
        raise RuntimeError(f"{work.name}: ngspice failed\n{log[-2000:]}")
    errors, _ = figures(log, ["n4", "p2"])
    voltages = {name: float(value) for name, value in re.findall(r"^(n4_vgs|p2_vsg)\s*=\s*(\S+)", log, re.M)}
    if len(voltages) != 2:
        raise RuntimeError(f"{work.name}: no gate voltages")
    return errors, voltages


def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    stamp = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    folder = Path(tempfile.mkdtemp(prefix="mirror_matching_"))
    try:
        with concurrent.futures.ThreadPoolExecutor(4) as pool:
            jobs = {(w, l, seed): pool.submit(run, folder, w, l, seed) for w, l in SIZES for seed in SEEDS}
            results = {key: job.result() for key, job in jobs.items()}
    finally:
        shutil.rmtree(folder)

    lines = [f"Written by mirror_matching.py on {stamp}.", "", "# Mirror matching against unit size", "",
             "The 1:4 NMOS and 1:2 PMOS mirrors of the primitive samples are simulated from their schematic "
             "with the unit size below, 100 nA in the input unit and the output held at the input's drain voltage, "
             "as in the mirror bench.",
             "Every unit is one finger. Each size runs the 40 seeds 1 to 40 of the kit's mismatch models "
             "(mos_tt_mismatch) at 27 °C and 3.3 V.",
             "The spread is the sample standard deviation of the signed ratio error, and the gate voltage is "
             "the mean over the seeds.", "",
             "| unit W / L (um) | gate area (um2) | NMOS 1:4 spread | NMOS VGS (V) | PMOS 1:2 spread | PMOS VSG (V) |",
             "|---|---|---|---|---|---|"]
    for w, l in SIZES:
        runs = [results[w, l, seed] for seed in SEEDS]
        _, sigma_n = spread([errors["n4"] for errors, _ in runs])
        _, sigma_p = spread([errors["p2"] for errors, _ in runs])
        vgs = sum(volts["n4_vgs"] for _, volts in runs) / len(runs)
        vsg = sum(volts["p2_vsg"] for _, volts in runs) / len(runs)
        lines.append(f"| {w} / {l} | {w * l} | {sigma_n:.2f} % | {vgs:.3f} | {sigma_p:.2f} % | {vsg:.3f} |")
    lines.append("")
    (HERE / "README.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
