# mesabias

mesabias is a Python library of layout generators for the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rhigh, cap_cmim and the substrate and well taps), with sample cells that are signed off on their own, and the 100 nA current reference `iref` drawn from the same devices. The generators draw with klayout.db and the SG13_dev PCells of the kit, and every sample cell has a schematic in `cells/` that is written apart from its layout.

## Required tools

The kit ihp-sg13g2 must be installed under `PDK_ROOT`. The flow uses ngspice, xschem, Magic, Netgen and KLayout, and Python 3.11 or newer with the packages of `pyproject.toml`. The trim register needs Verilator, a C++ compiler and make, which ngspice's vlnggen script calls, and Icarus Verilog for its tests. The versions in use are ngspice 45, Verilator 5.046 and Icarus Verilog 13.0.

The sign-off command `signoff` is required. A configuration is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, and that is not a sign-off.

## Use

On a fresh machine, from the root of a clone:

| command | does |
|---|---|
| `make` | builds every layout, netlist and view from source into `build/`, including the netlist of each xschem schematic and the trim register's d_cosim library |
| `make test` | runs the tests, the ring check on the sample cells with a ring, the centroid check on the pairs and arrays, the kit's antenna deck on the top cell `iref` and `signoff run` on every configuration |

`make` creates the virtual environment `.venv` when it is missing, installs the package with its test extras into it, and runs every Python step of the flow through it. No other set-up is needed.

## Primitives

| generator | draws |
|---|---|
| `mesabias/primitives/mirror.py` | a ratioed mirror of one-finger units with a dummy at each end, a chosen unit pattern and a shared gate, and a device row with a gate for each device |
| `mesabias/primitives/guard_ring.py` | a closed ptap1 or ntap1 ring with Metal1 around a given box |
| `mesabias/primitives/centroid_pair.py` | stacked device rows of one-finger units, such as `ABBA` over `BAAB`, every second row mirrored, with dummies, net straps and a guard ring |
| `mesabias/primitives/resistor_array.py` | interleaved rhigh units of one size in series chains, with dummies at both ends and a ptap ring |
| `mesabias/primitives/capacitor_array.py` | unit cap_cmim cells in columns for one or two capacitors, inside a ring of dummies and a ptap ring, and a capacitor block of a few large units with no dummies |
| `mesabias/primitives/device_array.py` | NMOS device rows stacked with a ptap tie row between every two rows and a ptap ring, for arrays that LU.b would otherwise refuse |
| `mesabias/checks/centroid.py` | the centroid check: area-weighted centroids of the device groups extracted from the GDS must coincide |
| `mesabias/checks/antenna.py` | the antenna check: the kit's antenna deck run on a GDS, one line for each violated rule |

The sample cells (a 1:4 NMOS mirror in a ptap ring, a 1:2 PMOS mirror and a PMOS device row in ntap rings, an NMOS row of short switches in a ptap ring, the OTA pair and the core pair of the reference as common-centroid grids, the reference's M3, M4 and k devices, a 2:1 rhigh array, a 2:1 cap_cmim array and a cap_cmim over a row of switches) and the layout groups of the reference are listed in `signoff/primitives.toml`. `doc/primitives.rst` is the manual of the generators and gives the figures of their benches. `make check` runs the ring check on every sample and group with a ring and on the top cell `iref`, and the centroid check on the pairs, the arrays, the R1 array, the OTA pair and M3, M4, MO and MT of the mirror group, and again on the mirror, the core pair and the OTA pair as placed in `iref`. `make antenna`, the last step of `make check`, runs the kit's antenna deck on `build/gds/iref.gds`. `make pictures` draws the pictures of the manual. `doc/design_review.rst` holds the cases of the reviews of the plan.

## Current reference

The schematic of the reference is `cells/iref/iref.sch` (xschem, kit symbols). `make netlists` writes its netlist to `build/xschem/iref.spice`, and the committed copy `cells/iref/iref.spice` must equal it (the `rebuilt` check of `signoff/iref.toml`). `doc/iref.rst` is the start of its manual.

The trim register `rtl/trim_register.v` shifts a code in serially and loads it into the reference's trim pins on a strobe, with a power-on code at reset. `doc/trim_register.rst` gives its ports and timing, and `tests/test_trim_register.py` runs it in Icarus Verilog.

The reference is laid out in groups, each a sample cell of `signoff/primitives.toml` signed off on its own. `python -m mesabias.blocks.iref_groups` writes the schematic of each group (`cells/iref_mirror.spice`, `iref_ota`, `iref_resistor`, `iref_switches`, `iref_capacitors`) from `cells/iref/iref.spice`, and `tests/test_iref_groups.py` requires the committed files to equal its output. The floorplan with the area of each group is in `doc/iref.rst`.

| module | draws |
|---|---|
| `mesabias/blocks/iref_mirror.py` | `iref_mirror`: M3, M4, MO, the OTA tail and the five k devices in one device array of three rows, M3, M4, MO and the tail on one centroid |
| `mesabias/blocks/iref_ota.py` | `iref_ota`: the common-centroid input pair, the NMOS mirror and the PMOS loads of the OTA |
| `mesabias/blocks/iref_resistor.py` | `iref_resistor`: R1 as one interleaved rhigh chain of its fixed part and six segments, with a pin at every tap |
| `mesabias/blocks/iref_switches.py` | `iref_switches`: the R1 switches, the inverters, the k gate switches and the start-up devices with the start-up capacitor |
| `mesabias/blocks/iref_capacitors.py` | `iref_capacitors`: Cx and Cc as capacitor blocks, and the nulling resistor in series with Cc as an rhigh chain in a ptap ring |
| `mesabias/blocks/iref.py` | `iref`: the top cell, which places the six groups, wires them on Metal3 and Metal4 and closes the vss and vdd rings around them (`python -m mesabias.blocks.iref build/gds/iref.gds`) |
| `mesabias/routing.py` | the wiring helpers of the blocks: straight wires, via stacks, labelled pins, the landing of a wire on a group's pin and a supply ring |
| `mesabias/wiring.py` | the capacitance of each named net in an extracted netlist with its largest shares (`python -m mesabias.wiring NETLIST --nets y,vg,x,src`) |
| `mesabias/loop_probe.py` | the loop bench on an extracted netlist with a capacitor added from a named net, at the five corners, both temperatures and both supplies (`python -m mesabias.loop_probe NETLIST RUNFOLDER --net y --add 0 150f 400f`) |

| module | does |
|---|---|
| `mesabias/benches/loop.py` | bench `loop`: the loop broken at vg by Middlebrook's double injection, `phase_margin_deg` for codes 0 and 2047 |
| `mesabias/benches/startup.py` | bench `startup`: a 1 ms supply ramp with the power-on code, `error_pct` against the DC value, which counts only within 10 % of the 27 °C current of the same run and with that current within 60 to 160 nA, and `startup_leak_pa`, the start-up branch's current into vg at the DC value |
| `mesabias/benches/trim.py` | bench `trim`: the trim search, then `iref_na`, `tc_ppm` and the chosen `code` |
| `mesabias/benches/codes.py` | bench `codes`: 192 codes loaded through the trim register in co-simulation, `monotonic` and `smallest_step_pct`, every reading against the DC current of its code, and the trim search's code loaded last (`confirm_error_pct`) |
| `mesabias/benches/supply.py` | bench `supply`: the trim search, then `line_pct_per_v` from 2.5 to 3.6 V and `idd_na`, the current of the cell's vdd pin |
| `mesabias/benches/die.py` | one die in one ngspice session: the trim pins on sources that follow vdd, operating points, temperature and supply sweeps, the code map |
| `mesabias/benches/iref.py` | what the benches share: the cell's sources and load, the live state followed from 27 °C by a sweep of temperature, the loop broken at vg, the extracted fingers merged and the wiring capacitors dropped for the DC runs |
| `mesabias/cosim.py` | builds `rtl/trim_register.v` into `build/cosim/trim_register.so` with ngspice's vlnggen script and reads the port order of the built model (`python -m mesabias.cosim`, run by `make`) |
| `mesabias/trim.py` | the trim search on the eleven-bit word (R1 code by bisection, k code by golden-section bracketing and a window, R1 code again, confirming sweep) and the order check of the code map |
| `mesabias/operating.py` | the operating-point table of the schematic at the five corners with equation 7 and the largest terminal voltages of each device at 3.6 V against the model card and the rating (`doc/iref_op.rst`, `doc/iref_op.json`, `make operating`) |
| `mesabias/trim_report.py` | the coverage table of the sizing study repeated on the schematic, the full k scan against (S3/S4)opt, the code map at tt, the search benchmark and the spare range of the chosen codes (`doc/iref_trim.rst`, `doc/iref_trim.json`, `make trim_report`) |

`signoff/iref.toml` signs off the top cell `iref` from `build/gds/iref.gds`, extracted with capacitance only, and runs every row on the extracted netlist. Its faults are the patches `tests/faults/compensation_cut.patch`, `startup_gate_vss.patch`, `startup_gate_vdd.patch`, `s3s4_times_four.patch`, `r1_half_width.patch` and `shorted_trim_bit.patch`, each of which changes the schematic and, where the group generators do not follow it by reading the netlist, the generator too, and each rebuilds the layout with `make build/gds/iref.gds`. The layout, its extracted figures and the times of its runs are in `doc/iref.rst`.

## Simulation and sizing

| module | does |
|---|---|
| `mesabias/spice.py` | runs ngspice decks in batch mode, each in a run folder of its own, with one thread and a fixed seed, and raises an error naming the folder when a run fails or its output is missing or unparsed. `Session` keeps one ngspice process in pipe mode for a search on one mismatch sample, limited by a count of analyses |
| `mesabias/measure.py` | box temperature coefficient (equation 9) and line sensitivity (equation 15) of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm Bulk CMOS Technology" |
| `mesabias/sizing/` | threshold, K_T, slope factor and A_VT of both thick-oxide devices, the coefficients of rhigh, equations 7, 9 and 12 for the PMOS pair over rhigh, and a k sweep of the core with x and y held equal; the mismatch budget of the pair and the mirror, the loop probe of the held core with a stand-in OTA and its hand calculation, the trim plan of six R1 bits and five k bits with its quantisation check, the coverage table over corners, crossings and three sigma of offset, a trimmed Monte Carlo of 40 dies, and the curvature of the thresholds over temperature against equation 12 |

`make sizing` (or `python -m mesabias.sizing`) runs the whole sizing study and writes `doc/sizing.json` and `doc/sizing.rst`, which are committed. `tests/test_sizing.py` repeats a short form of it at the typical corner and compares it with the committed figures, and `tests/test_held_coverage.py`, `tests/test_trimplan.py` and `tests/test_loop.py` repeat the budget's Monte Carlo, the trim of the typical die and of one mismatch die, the quantisation check and the loop probe at tt against them. The committed figures were made at commit f232500, where the study took 250 s on six cores (`taskset -c 0-5`). Apart from the thresholds at each temperature and the section on the curvature of the thresholds they equal those made at commit 06f34a9.

## CI

`.ci/run` checks the tools and the kit, requires a clone without `.venv`, runs `make` and `make test`, and prints `signoff/pending` at the end. It fails when a tool or the kit is missing, when a test fails and when `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR.

On two cores (`taskset -c 0,1`) with an empty HOME, `.ci/run` on a clean clone took 50.9 minutes (3055 s) at commit 28a6923 on 2026-12-25, with `make` setting up `.venv` from PyPI and building the trim register, 615 tests with four expected failures (503 s), `make check` with the kit's antenna deck on `iref`, `signoff run signoff/primitives.toml` with the fifteen cells ending in SIGNOFF PASS, and `signoff run signoff/iref.toml` on the extracted top cell with its seven fault entries ending in SIGNOFF PASS (1034 s for the rows and 1293 s for the faults). The codes bench and its fault take most of the two iref figures, ten runs of four to five minutes of one core each. The commit after it changed only the handling of a reading that is not live, the comments and the manual.
