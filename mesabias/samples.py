import argparse
import math
from pathlib import Path

import klayout.db as db

from mesabias import pdk
from mesabias.blocks.iref_capacitors import iref_capacitors
from mesabias.blocks.iref_mirror import iref_mirror
from mesabias.blocks.iref_ota import iref_ota
from mesabias.blocks.iref_resistor import iref_resistor
from mesabias.blocks.iref_switches import iref_switches
from mesabias.primitives.capacitor_array import capacitor_array, capacitor_block
from mesabias.primitives.centroid_pair import centroid_pair
from mesabias.primitives.mirror import device_row, mirror
from mesabias.primitives.resistor_array import resistor_array

UNIT_W = 2.0
UNIT_L = 2.0


def mirror_n4(layout):
    return mirror(layout, "mirror_n4", "nmos", UNIT_W, UNIT_L, "BBABB",
                  outputs={"A": "d_in", "B": "d_out"})


def mirror_p2(layout):
    return mirror(layout, "mirror_p2", "pmos", UNIT_W, UNIT_L, "BAB",
                  outputs={"A": "d_in", "B": "d_out"})


def row_p2(layout):
    # the core pair at W/L = 10: a long diode in two units around one short degenerated device
    nets = {"A": ("x", "x", "vdd"), "B": ("y", "x", "src")}
    sizes = {"A": (5.0, 1.0), "B": (4.5, 0.45)}
    return device_row(layout, "row_p2", "pmos", 5.0, 1.0, "ABA", nets, sizes=sizes)


def row_n3(layout):
    # three short switches at the smallest length of the thick oxide
    nets = {"A": ("d0", "g0", "vss"), "B": ("d1", "g1", "s1"), "C": ("d2", "g2", "vss")}
    return device_row(layout, "row_n3", "nmos", 0.6, 0.45, "ABC", nets)


def pair_ota(layout):
    # the OTA input pair, 10 um by 2 um each, as four units of 2.5 um
    nets = {"A": ("a", "inp", "tail"), "B": ("b", "inn", "tail")}
    return centroid_pair(layout, "pair_ota", "nmos", 2.5, 2.0, nets, rows=("ABBA", "BAAB"))


def pair_core(layout):
    # M1 (200 um by 5 um) and M2 (32 um by 0.8 um) in fingers of 10 um and 8 um
    nets = {"A": ("x", "x", "vdd"), "B": ("y", "x", "src")}
    sizes = {"A": (10.0, 5.0), "B": (8.0, 0.8)}
    return centroid_pair(layout, "pair_core", "pmos", 10.0, 5.0, nets, rows=("AAAAABBAAAAA",) * 2, sizes=sizes)


def mirror_k(layout):
    """M4, M3 and the five k devices of the reference in fingers of 2.5 um by 10 um, the smaller bits as
    series stacks (bit 0 of eight, bit 1 of four, bit 2 of two)."""
    nets = {"A": ("y", "vg", "vss"), "B": ("x", "vg", "vss")}
    order = ""
    letters = iter("CEFGHIJKLMNOPQRSTUVWXYZ")
    for bit, count in ((0, 8), (1, 4), (2, 2)):
        chain = ["x", *(f"k{bit}_{index}" for index in range(1, count)), "vss"]
        for index in range(count):
            letter = next(letters)
            nets[letter] = (chain[index], f"kg{bit}", chain[index + 1])
            order += letter
    for bit in (3, 4):
        letter = next(letters)
        nets[letter] = ("x", f"kg{bit}", "vss")
        order += letter * (bit - 2)
    half = order[: len(order) // 2], order[len(order) // 2:]
    pattern = "AB" * 4 + half[0] + "BA" * 8 + half[1] + "AB" * 4
    return device_row(layout, "mirror_k", "nmos", 2.5, 10.0, pattern, nets)


# the two largest R1 segments of the reference, 16 and 8 units of 1 um by 1.89 um, interleaved about the middle
RESISTOR_PATTERN = "AAB" * 4 + "BAA" * 4


def res_ratio(layout):
    return resistor_array(layout, "res_ratio", 1.0, 1.89, RESISTOR_PATTERN)


def cap_ratio(layout):
    # a 2:1 ratio of 5 um units, b in four columns and a in two, two rows inside a ring of dummies
    return capacitor_array(layout, "cap_ratio", 5.0, "BABBAB", 2)


COVERS = ("whole", "devices", "wiring", "ring")

# a single unit of capacitor_block needs more than 6.8 um to leave room for both pins
PART = 7.0


def cap_over_row(layout, cover="whole", name="cap_over_row"):
    """One cap_cmim over four switches of 1 um by 0.45 um and their ptap ring.

    cover places the MIM over the whole cell, from the lower left corner of the devices across their active and
    gates, over the buses above the devices, or over the right side of the ring alone.
    """
    if cover not in COVERS:
        raise ValueError(f"cover must be one of {', '.join(COVERS)}, not {cover}")
    nets = {letter: (f"d{index}", f"g{index}", "vss") for index, letter in enumerate("ABCE")}
    row = device_row(layout, f"{name}_row", "nmos", 1.0, 0.45, "ABCE", nets)
    outline = row.cell.dbbox()
    devices = row.cell.dbbox_per_layer(pdk.layer(layout, "ThickGateOx"))
    buses = db.DBox()
    for box in row.buses.values():
        buses += box.to_dtype(layout.dbu)

    # lower left corner of the MIM
    side, mirrored = PART, False
    if cover == "whole":
        side = float(math.ceil(max(outline.width(), outline.height())))
        corner = outline.center().x - side / 2, outline.center().y - side / 2
    elif cover == "devices":
        corner = devices.left, devices.bottom
    elif cover == "wiring":
        corner = buses.center().x - side / 2, devices.top + 0.3
    else:
        # pins face outward, so that the MIM alone lies over the ring
        corner, mirrored = (outline.right - 1.5, outline.center().y - side / 2), True
    block = capacitor_block(layout, f"{name}_cap", side, 1, 1)
    left, bottom = pdk.on_grid(corner[0]), pdk.on_grid(corner[1])
    if mirrored:
        trans = db.DTrans(db.DTrans.M90, db.DVector(left + side, bottom))
    else:
        trans = db.DTrans(db.DVector(left, bottom))

    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    top.flatten(1, False)
    for part in (row.cell, block.cell):
        layout.prune_cell(part.cell_index(), -1)
    row.cell = top
    return row


SAMPLES = {"mirror_n4": mirror_n4, "mirror_p2": mirror_p2, "row_p2": row_p2, "row_n3": row_n3,
           "pair_ota": pair_ota, "pair_core": pair_core, "mirror_k": mirror_k,
           "res_ratio": res_ratio, "cap_ratio": cap_ratio, "cap_over_row": cap_over_row,
           "iref_switches": iref_switches, "iref_capacitors": iref_capacitors,
           "iref_resistor": iref_resistor, "iref_ota": iref_ota,
           "iref_mirror": iref_mirror}


def write(name, folder):
    layout = pdk.new_layout()
    row = SAMPLES[name](layout)
    return pdk.write_cell(layout, row.cell, Path(folder) / f"{name}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the primitive sample cells")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", default=sorted(SAMPLES))
    args = parser.parse_args()
    for name in args.cells:
        print(write(name, args.folder))


if __name__ == "__main__":
    main()
