import argparse
from pathlib import Path

from mesabias import pdk
from mesabias.primitives.mirror import device_row, mirror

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


SAMPLES = {"mirror_n4": mirror_n4, "mirror_p2": mirror_p2, "row_p2": row_p2, "row_n3": row_n3}


def write(name, folder):
    layout = pdk.new_layout()
    row = SAMPLES[name](layout)
    # keep only the sample and what it instantiates
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != row.cell.cell_index()]:
        layout.delete_cell_rec(index)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the primitive sample cells")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", default=sorted(SAMPLES))
    args = parser.parse_args()
    for name in args.cells:
        print(write(name, args.folder))


if __name__ == "__main__":
    main()
