import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from mesabias import pdk, samples  # noqa: E402

FOLDER = Path("build/mim_over_row")
NAME = "mim_over_row"

WHERE = {
    "whole": "the whole cell: devices, gates, buses, rail and ring",
    "devices": "active and gates of four devices from the row's lower left corner, with the buses above them",
    "wiring": "the Metal1 buses and Metal2 risers above the devices, and the top side of the ring",
    "ring": "the right side of the ring alone, clear of the devices",
}


def variants():
    paths = []
    for cover in samples.COVERS:
        layout = pdk.new_layout()
        row = samples.cap_over_row(layout, cover, f"mim_{cover}")
        for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != row.cell.cell_index()]:
            layout.delete_cell_rec(index)
        path = ROOT / FOLDER / f"mim_{cover}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        paths.append(path)
    return paths


def configuration():
    cells = ", ".join(f'"mim_{cover}"' for cover in samples.COVERS)
    text = f"""include = "signoff/primitives.limits.toml"

[library]
cells = [{cells}]
layout = "{FOLDER.as_posix()}/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
parasitics = "c"
"""
    path = ROOT / FOLDER / f"{NAME}.toml"
    path.write_text(text)
    return path.relative_to(ROOT)


def main():
    variants()
    config = configuration()
    command = ["signoff", "run", config.as_posix(), "--only", "drc"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    report = ROOT / "build" / "signoff" / NAME / "report.json"
    try:
        items = json.loads(report.read_text())["checks"]["drc"]["items"]
    except (OSError, ValueError, KeyError) as error:
        print(f"mim_over_row: no drc items in {report}: {error}", file=sys.stderr)
        return 1
    found = {item["name"]: item for item in items}
    missing = [f"mim_{cover}" for cover in samples.COVERS if f"mim_{cover}" not in found]
    if missing:
        print(f"mim_over_row: drc judged no {' '.join(missing)}", file=sys.stderr)
        return 1

    lines = ["| variant | MIM over | drc |", "|---|---|---|"]
    for cover in samples.COVERS:
        item = found[f"mim_{cover}"]
        lines.append(f"| mim_{cover} | {WHERE[cover]} | {item['status']}: {item['text']} |")
    print("\n".join(lines))
    return 0 if all(item["status"] == "pass" for item in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
