import argparse
import json
import subprocess
import sys
from datetime import date
from pathlib import Path

from mesabias import pdk
from mesabias.sizing import devices, report, study
from mesabias.spice import Runner, SpiceError

ROOT = devices.ROOT


def provenance():
    def output(*command):
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = output("git", "rev-parse", "--short", "HEAD") or "unknown"
    if output("git", "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    version = output("ngspice", "-v").splitlines()
    engine = next((word for line in version for word in line.split() if word.startswith("ngspice-")), "ngspice")
    return {"generator": "python -m mesabias.sizing, which writes this file and doc/sizing.rst", "date": date.today().isoformat(), "commit": commit,
            "simulator": engine}


def main():
    parser = argparse.ArgumentParser(description="device extraction and core sizing study of the reference")
    parser.add_argument("--runs", default="build/sizing", help="folder of the ngspice runs")
    parser.add_argument("--figures", default="doc/sizing.json")
    parser.add_argument("--report", default="doc/sizing.rst")
    parser.add_argument("--render-only", action="store_true", help="write the report from the saved figures")
    args = parser.parse_args()

    figures_path = ROOT / args.figures
    if not args.render_only:
        try:
            runner = Runner(ROOT / args.runs, pdk.spiceinit())
            figures = study.run(runner, devices.corners())
        except (SpiceError, pdk.KitError, ValueError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        figures = {"provenance": provenance(), **figures}
        figures_path.write_text(json.dumps(figures, indent=1) + "\n")
    figures = json.loads(figures_path.read_text())
    (ROOT / args.report).write_text(report.render(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
