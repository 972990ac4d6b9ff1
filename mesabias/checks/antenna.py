import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

import klayout.db as db
import klayout.rdb as rdb

from mesabias import pdk

DECK = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "antenna.drc")
RUNS = os.path.join("build", "antenna")
TIMEOUT = 600

# a report that lacks one of these families did not run the whole deck
FAMILIES = ("Ant.a", "Ant.b", "Ant.c", "Ant.d", "Ant.e", "Ant.f", "Ant.g", "Ant.h", "Ant.i")


class AntennaError(Exception):
    pass


@dataclass
class Report:
    path: str
    top: str
    rules: list = field(default_factory=list)
    markers: dict = field(default_factory=dict)

    @property
    def violated(self):
        return [rule for rule in self.rules if self.markers.get(rule)]

    @property
    def ok(self):
        return not self.violated

    def lines(self):
        lines = []
        for rule in self.violated:
            found = self.markers[rule]
            noun = "marker" if len(found) == 1 else "markers"
            lines.append(f"antenna {self.top}: {rule} {len(found)} {noun}, first {found[0]}")
        if self.ok:
            lines.append(f"antenna {self.top}: clean, {len(self.rules)} antenna rules without a marker "
                         f"(report {self.path})")
        else:
            total = sum(len(self.markers[rule]) for rule in self.violated)
            noun = "marker" if total == 1 else "markers"
            lines.append(f"antenna {self.top}: FAIL {len(self.violated)} of {len(self.rules)} rules violated, "
                         f"{total} {noun} (report {self.path})")
        return lines


# report reading

def _text(element, tag):
    child = element.find(tag)
    if child is None or child.text is None:
        return ""
    return child.text.strip()


def _unquote(name):
    # the report quotes a category path that holds a dot, such as 'Ant.b_Metal1'
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return name[1:-1]
    return name


def _categories(parent, prefix=""):
    names = []
    for category in parent.findall("category"):
        name = _text(category, "name")
        if not name:
            raise AntennaError("a category of the report has no name")
        full = prefix + _unquote(name)
        names.append(full)
        nested = category.find("categories")
        if nested is not None:
            names += _categories(nested, full + ".")
    return names


def _cell_key(cell):
    name, variant = _text(cell, "name"), _text(cell, "variant")
    return f"{name}:{variant}" if variant else name


def _references(root):
    cells = root.find("cells")
    if cells is None:
        raise AntennaError("the report lists no cells")
    references = {}
    for cell in cells.findall("cell"):
        first = cell.find("references/ref")
        if first is None:
            references[_cell_key(cell)] = None
            continue
        try:
            trans = db.DCplxTrans.from_s(_text(first, "trans"))
        except RuntimeError as error:
            raise AntennaError(f"the report places cell {_cell_key(cell)} by a garbled transformation: "
                               f"{error}") from error
        references[_cell_key(cell)] = (_text(first, "parent"), trans)
    return references


def _shape_box(value):
    text = value.strip()
    if text.startswith("[") and "]" in text:
        text = text[text.index("]") + 1:].strip()
    try:
        item = rdb.RdbItemValue.from_s(text)
    except RuntimeError as error:
        raise AntennaError(f"garbled marker value {value.strip()!r}: {error}") from error
    if item.is_polygon():
        return item.polygon().bbox()
    if item.is_box():
        return item.box()
    if item.is_edge():
        return item.edge().bbox()
    if item.is_edge_pair():
        return item.edge_pair().bbox()
    if item.is_path():
        return item.path().bbox()
    return None


def _location(item, top, references):
    cell = _text(item, "cell")
    if cell not in references:
        raise AntennaError(f"a marker lies in cell {cell or '(none)'}, which the report does not list")
    box = None
    for value in item.findall("values/value"):
        box = _shape_box(value.text or "")
        if box is not None and not box.empty():
            break
        box = None
    if box is None:
        return f"in {cell} without a shape"

    # up the first placement of each cell to the top cell
    owner, seen = cell, set()
    while owner != top and references.get(owner) and owner not in seen:
        seen.add(owner)
        parent, trans = references[owner]
        box = trans * box
        owner = parent
    where = f"at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
    if owner != top:
        return f"{where} in cell {owner}"
    if cell != top:
        return f"{where} (in {cell})"
    return where


def read_report(path):
    """The rules of a report database and the locations of their markers, in the top cell's coordinates."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise AntennaError(f"no report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"garbled report {path}: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a report database (root element {root.tag})")

    top = _text(root, "top-cell")
    if not top:
        raise AntennaError(f"the report {path} names no top cell")
    categories = root.find("categories")
    rules = _categories(categories) if categories is not None else []
    missing = [family for family in FAMILIES
               if not any(rule == family or rule.startswith(family + "_") for rule in rules)]
    if len(missing) == len(FAMILIES):
        raise AntennaError(f"the report {path} names no antenna rule")
    if missing:
        raise AntennaError(f"the report {path} lacks the antenna rules {', '.join(missing)}")

    report = Report(path=path, top=top, rules=rules, markers={rule: [] for rule in rules})
    items = root.find("items")
    if items is None:
        raise AntennaError(f"the report {path} has no item list")
    references = _references(root)
    for item in items.findall("item"):
        rule = _unquote(_text(item, "category"))
        if rule not in report.markers:
            raise AntennaError(f"a marker of {rule or '(no rule)'} in {path} belongs to no rule of the report")
        report.markers[rule].append(_location(item, top, references))
    return report


# deck run

def deck_path(kit=pdk.KIT):
    path = pdk.kit_root(kit).joinpath(*DECK)
    if not path.is_file():
        raise AntennaError(f"the kit has no antenna deck at {path}")
    return path


def top_cell(gds, name=None):
    if not os.path.isfile(gds):
        raise AntennaError(f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise AntennaError(f"cannot read layout {gds}: {error}") from error
    if name is not None:
        if layout.cell(name) is None:
            raise AntennaError(f"{gds} has no cell named {name}")
        return name
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AntennaError(f"{gds} holds {len(tops)} top cells, name one with --cell")
    return tops[0].name


def run_deck(gds, runs=RUNS, cell=None, klayout=None, timeout=TIMEOUT, kit=pdk.KIT):
    """Run the kit's antenna deck on a GDS in a new folder under runs; return the report's path and the cell."""
    gds = os.fspath(gds)
    top = top_cell(gds, cell)
    try:
        deck = deck_path(kit)
    except pdk.KitError as error:
        raise AntennaError(str(error)) from error
    program = klayout or shutil.which("klayout")
    if program is None or shutil.which(program) is None:
        raise AntennaError(f"klayout ({program or 'not on PATH'}) cannot be run")

    os.makedirs(runs, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    folder = tempfile.mkdtemp(prefix=f"{stem}-{time.strftime('%Y%m%d-%H%M%S')}-", dir=runs)
    report = os.path.join(folder, f"{top}.lyrdb")
    log = os.path.join(folder, "deck.log")

    # the kit's run_drc.py exits 1 both for violations and for a crash, so the deck is run directly, with one
    # thread to stay on the core it is given
    command = [program, "-b", "-r", str(deck), "-rd", f"input={os.path.abspath(gds)}", "-rd", f"topcell={top}",
               "-rd", f"report={os.path.abspath(report)}", "-rd", f"log={os.path.abspath(log)}",
               "-rd", "run_mode=deep", "-rd", "threads=1"]
    with open(os.path.join(folder, "klayout.out"), "w") as output:
        try:
            finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise AntennaError(f"the antenna deck took longer than {timeout} s (run {folder})") from error
        except OSError as error:
            raise AntennaError(f"klayout cannot be started: {error}") from error
    if finished.returncode != 0:
        with open(os.path.join(folder, "klayout.out")) as output:
            tail = [line.rstrip() for line in output.readlines()[-3:]]
        raise AntennaError(f"the antenna deck exited with status {finished.returncode} (run {folder}): "
                           + " | ".join(tail))
    return report, top


def check(gds, runs=RUNS, cell=None, klayout=None, timeout=TIMEOUT, kit=pdk.KIT):
    path, top = run_deck(gds, runs=runs, cell=cell, klayout=klayout, timeout=timeout, kit=kit)
    report = read_report(path)
    if report.top != top:
        raise AntennaError(f"the report {path} is of cell {report.top}, not {top}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mesabias.checks.antenna",
        description="Run the kit's antenna deck on a layout and list the violated rules.",
    )
    parser.add_argument("gds", metavar="FILE.gds")
    parser.add_argument("--cell", help="cell to check, default the single top cell")
    parser.add_argument("--runs", default=RUNS, help=f"folder that holds one folder per run, default {RUNS}")
    parser.add_argument("--klayout", help="klayout program, default the one on PATH")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds, default {TIMEOUT}")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, runs=args.runs, cell=args.cell, klayout=args.klayout, timeout=args.timeout)
    except AntennaError as error:
        print(f"antenna {args.gds}: ERROR {error}")
        return 1
    for line in report.lines():
        print(line)
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
