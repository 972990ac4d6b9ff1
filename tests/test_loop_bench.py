import re

import pytest

from mesabias import trim_report
from mesabias.benches import loop
from mesabias.sizing import devices

NETLIST = devices.ROOT / "cells" / "iref" / "iref.spice"
CORNERS = {corner.name: corner for corner in devices.corners()}


def k_device_held_off(text):
    held = text.replace("XMK3 x kg[3] vss vss", "XMK3 x vss vss vss")
    assert held != text
    return held


def r1_fixed_part_of_40_units(text):
    lines = [line for line in text.splitlines() if not re.match(r"XRF\[4[01]\] ", line)]
    shortened = "\n".join(line.replace("XRF[39] f[2] f[3]", "XRF[39] r6 f[3]") for line in lines) + "\n"
    assert shortened.count("\nXRF[") == 40 and "XRF[39] r6 f[3]" in shortened
    return shortened


# Both changes leave the loop alone. With the nodeset of x, y, vg, src and su alone, ngspice warned of a singular
# matrix at a node of R1 while it solved the operating point and recovered by gmin stepping; the margins are
# those recomputed from the complete output when the bench still failed on that warning. Since the bench follows
# the live state from 27 C and sets every net, neither run of these cases warns, and the cases hold the margins.
@pytest.mark.parametrize("edit, corner, temp, vdd, margin", [
    (k_device_held_off, "fs", -40, 2.5, 76.15),
    (r1_fixed_part_of_40_units, "sf", 125, 3.6, 67.89),
], ids=["k_device_held_off", "r1_fixed_40_units"])
def test_loop_bench_holds_the_margin_of_cases_that_once_hit_a_singular_matrix(tmp_path, edit, corner, temp, vdd,
                                                                              margin):
    netlist = tmp_path / "iref.spice"
    netlist.write_text(edit(NETLIST.read_text()))
    run = trim_report.make_run(tmp_path, CORNERS[corner], netlist, temp, vdd=vdd)
    results = loop.measure(run, codes=(2047,))
    assert results[2047][1].phase_margin == pytest.approx(margin, abs=0.05)
