# Wiring of the groups and the loop

The layout groups of the reference carry wiring capacitance on the high-impedance nodes before the top cell adds any routing. `group_wiring.py` reads the extracted netlists of the groups that `signoff run signoff/primitives.toml` writes (`build/signoff/primitives/netlists/`), keeps every wiring capacitance between two nets of the reference (the substrate taken as vss), and adds them as capacitors to the schematic netlist of the reference, once (scale 1) and twice (scale 2, which stands for routing of the top cell as large again). It then runs the loop bench at code 2047 on each case. The capacitors are ideal elements of the study and never part of the block. The 206 fF on inner nets of the R1 array, which the reference does not name, are left out.

`python studies/group_wiring/group_wiring.py build/signoff/primitives/netlists RUNFOLDER` was run on the netlists of `.ci/run` at commit a848e9b. The groups put 172.1 fF on y, 396.1 fF on vg and 323.0 fF on x, counting every capacitance that touches the node (74.4 fF of those on y couple it to vg).

| corner | temperature (°C) | vdd (V) | schematic (degrees) | groups' wiring | twice the groups' wiring |
|---|---|---|---|---|---|
| ff | -40 | 2.5 | 54.27 | 50.24 | 46.96 |
| ff | -40 | 3.6 | 54.30 | 50.24 | 46.93 |
| tt | -40 | 2.5 | 57.55 | 53.61 | 50.32 |
| ss | -40 | 2.5 | 59.95 | 56.13 | 52.89 |
| fs | -40 | 2.5 | 57.62 | 53.67 | 50.38 |

With `--only NODE` the study keeps the capacitances on one node alone. At ff, -40 °C and 2.5 V those on y cost 1.6 degrees (2.9 at twice), those on vg 0.8 (1.4) and those on x 0.2 (0.4). The rest of the 4.0 degrees comes from the capacitances on the other nets of the loop (the OTA's inner nodes and tail, iout and the k gates) and from their sum.
