# MIM over a device row

One cap_cmim, drawn by `capacitor_block`, is placed over `device_row` of four NMOS switches of 1 um by 0.45 um (pattern `ABCE`, one dummy at each end) with its ptap ring. `cap_over_row` in `mesabias/samples.py` draws each variant, and the variants differ only in where the MIM lies. A single unit has a side of 7 um, the smallest round value that leaves room for both pins of the block, except in the variant over the whole cell, which uses 15 um.

`python3 studies/mim_over_row/mim_over_row.py` writes the variants to `build/mim_over_row/`, writes a configuration there that lists them, and runs `signoff run build/mim_over_row/mim_over_row.toml --only drc`, which checks each with the kit's KLayout decks (`ihp-sg13g2.drc` and `sg13g2_maximal.drc`). The report is `build/signoff/mim_over_row/report.json`.

The table comes from a run of the script on the tree of commit f1948ed.

| variant | MIM over | drc |
|---|---|---|
| mim_whole | the whole cell: devices, gates, buses, rail and ring (15 um) | no violation |
| mim_devices | active and gates of the dummy and three switches from the row's lower left corner, and the buses above them | no violation |
| mim_wiring | the Metal1 buses and Metal2 risers above the devices, and the top side of the ring | no violation |
| mim_ring | the right side of the ring alone, clear of the devices | no violation |

Every variant is clean. This agrees with the deck itself, whose MIM rules (MIM.a to MIM.h and Slt.g) involve only MIM, Metal5, TopMetal1, TopVia1, Vmim and the metal slits. The only link between MIM and the front-end layers is the recognition of a cap_rfcmim by its PWell block, which a cap_cmim does not have. The deck read the four MIM polygons, and its MIM, latch-up, Activ and GatPoly rules ran on the same file.

A MIM over the gates cannot be told apart from one over the active at this size, because the source and drain of a 0.45 um switch are narrower than the smallest MIM (1.14 um). The variant over the whole cell is kept as the sample `cap_over_row`, with the schematic `cells/cap_over_row.spice`. It passed drc, lvs and pex in `signoff run signoff/primitives.toml` of `.ci/run` at commit a848e9b.
