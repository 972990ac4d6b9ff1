Primitives
==========

The primitives draw the thick-oxide devices of IHP SG13G2 with ``klayout.db`` and the SG13_dev PCells of the kit. Each generator returns a cell with its pins labelled on Metal1 in the top cell, as text on 8/25 over a pin shape on 8/2. No cell of the kit's libraries is copied. The PCells themselves are instantiated, and the kit's names for them (``nmosHV``, ``ptap1`` and so on) stay on their subcells.

Kit set-up
----------

``mesabias/pdk.py`` puts the kit's ``python`` folder and its ``pycell4klayout-api`` source folder on ``sys.path`` and loads the PCell library into a standalone ``klayout.db``. It stops with ``KitError`` when ``PDK_ROOT`` is unset or the kit is missing.

.. list-table::
   :header-rows: 1

   * - function
     - returns
   * - ``library()``
     - the SG13_dev PCell library
   * - ``new_layout()``
     - a layout of 1 nm database unit with the sg13g2 technology
   * - ``pcell(layout, name, **params)``
     - a PCell variant, with lengths given as strings such as ``"2u"``
   * - ``layer(layout, name)``
     - the layer index of a named drawing layer (``LAYERS`` holds the GDS numbers)
   * - ``rule(name)``
     - a rule value in um from the kit's DRC deck, such as ``rule("M1.b")``
   * - ``tech_value(name)``
     - a value of the PCell technology file, such as ``ptap1_minLW``
   * - ``on_grid(x)``, ``snap(x)``
     - a coordinate rounded to the 5 nm grid, and a size rounded up to it

Ratioed mirror and device row
-----------------------------

``mesabias/primitives/mirror.py`` draws a row of unit devices, each one finger of sg13_hv_nmos or sg13_hv_pmos, in the order of a pattern string with one letter for each device. A dummy with every terminal on the rail is placed at each end. The units stand on a common bottom edge, 0.6 um apart in active, under one ThickGateOx region, and for PMOS under one pSD region and one NWell that also covers the ring.

Terminals on the rail (vss for NMOS, vdd for PMOS) run down in Metal1 to a rail under the row. Every other net rises in Metal2 from a Via1 on its contact column or gate pad to a horizontal Metal1 bus of its own above the row, one bus for each net in the order of first use. A gate and a drain on the same net make a diode. Dummy gates are contacted under the row and tied to the rail.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``kind``
     - ``nmos`` (inside a ptap ring) or ``pmos`` (inside an ntap ring)
   * - ``w``, ``l``
     - width and length of one unit in um, one finger each
   * - ``pattern``
     - unit order, such as ``BBABB`` for a centred 1:4 mirror; ``D`` is kept for the dummies
   * - ``nets``
     - ``device_row`` only: the drain, gate and source net of each letter
   * - ``sizes``
     - ``device_row`` only: a unit ``(w, l)`` of its own for some letters, each dummy taking the size of its neighbour
   * - ``outputs``, ``gate``
     - ``mirror`` only: the drain net of each letter and the shared gate net, with every source on the rail
   * - ``dummies``
     - dummies at each end, 1 by default
   * - ``ring``
     - draw the guard ring and tie it to the rail at both ends of the rail, true by default

Rows of NMOS units from 0.3 um by 0.45 um to 10 um by 10 um and of PMOS units from 0.3 um by 0.45 um to 10 um by 0.8 um passed the kit's DRC deck in runs outside CI. CI checks the four sample cells. Multi-finger units are not drawn, so a wide device is made of several units.

Guard ring
----------

``mesabias/primitives/guard_ring.py`` draws a closed ring of ptap1 or ntap1 whose inner active edge is a given box. Each side carries one tap PCell for its contacts. The vertical taps stop 0.2 um short of the corners, which keeps their contacts clear of those of the horizontal taps, and rectangles of Activ, Metal1, the implant (pSD or NWell) and for ntap also nBuLay join the four sides into one ring. The ntap1 ring is at least 1 um wide, because its nBuLay grows with the tap and NBL.a asks for 1 um. Both kinds are 1 um wide by default. The ring is drawn in a subcell named ``guard_ring_*``, which the ring check looks for.

Ring check
----------

``python3 -m mesabias.checks.ring FILE.gds ...`` merges the Activ, Metal1 and implant shapes of the ``guard_ring*`` subcells, and requires each layer to form one polygon with one hole. Every gate area (GatPoly over Activ) outside the ring cells must lie in the hole of the active ring. A missing or unreadable GDS, a cell without a ring and a ring without an implant are errors. The command prints one line for each file and exits 1 when any file fails. ``make check`` runs it on every sample cell, and the fault ``open_guard_ring`` of ``signoff/primitives.toml`` leaves out one side of the ring and requires the check to report ``open ring``.

Sample cells
------------

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - unit (um)
     - pattern
     - ring
     - area (um2)
   * - ``mirror_n4``
     - NMOS 1:4 mirror
     - 2 / 2
     - ``BBABB``
     - ptap
     - 254.58
   * - ``mirror_p2``
     - PMOS 1:2 mirror
     - 2 / 2
     - ``BAB``
     - ntap
     - 211.65
   * - ``row_p2``
     - PMOS diode and degenerated device of equal W/L, as the core pair
     - 5 / 1 (A), 4.5 / 0.45 (B)
     - ``ABA``
     - ntap
     - 204.97
   * - ``row_n3``
     - three NMOS switches with a gate each
     - 0.6 / 0.45
     - ``ABC``
     - ptap
     - 134.62

The schematics in ``cells/`` are written apart from the layout. Every sample cell passed drc, lvs and pex in ``signoff run signoff/primitives.toml`` of ``.ci/run`` at commit b7150b9, which also gave the areas above, and its extracted netlist carries wire resistance (``parasitics = "rc"``).

Mirror bench
------------

``benches/primitives/mirror.sp`` feeds 100 nA into the input unit of each mirror, ties the gate to the input drain and holds the output at the input's drain voltage with a controlled source. ``mesabias/benches/mirror.py`` reads the currents from the run log and prints ``ratio_error_pct``, the magnitude of the larger of the two mirrors' errors of the drawn ratio, and the signed error of each mirror. A bench with the output units drawn 1 % wider reads 0.97 % for the NMOS mirror and 0.93 % for the PMOS mirror in ``tests/test_mirror_bench.py``, which is the second simulation that the figure is compared with.

The figures below come from ``.ci/run`` at commit b7150b9 on 2026-12-24, on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - figure
     - limit
   * - mirror_ratio
     - tt, 3.3 V, 27 °C
     - 0.00034 %
     - 0.5 %
   * - mirror_ratio
     - ss, rhigh wcs, 2.5 V, 125 °C
     - 0.00027 %
     - 0.5 %
   * - mirror_ratio
     - ff, rhigh bcs, 3.6 V, -40 °C
     - 0.00040 %
     - 0.5 %
   * - mirror_sigma (stretch)
     - tt, 40 samples
     - 5.79 %
     - 1.0 %

The systematic error holds only the effects that the extracted netlist carries, which are the drawn device sizes and the wire resistance. The kit's models take no stress or well-proximity parameters from the extraction.

The stretch row mirror_sigma is missed. Its figure is the spread of a magnitude, the larger of two errors in each sample, and reads lower than the spread of either mirror's signed error. Over the same 40 samples (``python3 -m mesabias.benches.mirror --spread build/signoff/primitives/spec/mirror``) the signed error of the 1:4 NMOS mirror has a mean of 1.18 % and a standard deviation of 9.90 %, and that of the 1:2 PMOS mirror a mean of 1.25 % and a standard deviation of 4.18 %. Units of 2 um by 2 um at 100 nA are too small for a 1 % ratio. ``studies/mirror_matching/mirror_matching.py`` runs the same mirrors from their schematic with larger units, 40 seeds each, and its report ``studies/mirror_matching/README.md`` gives the table below. The 1:4 NMOS mirror reaches 1 % with units of 10 um by 20 um, at a gate voltage of 0.58 V.

.. list-table::
   :header-rows: 1

   * - unit W / L (um)
     - NMOS 1:4 spread
     - NMOS VGS (V)
     - PMOS 1:2 spread
     - PMOS VSG (V)
   * - 2 / 2
     - 8.01 %
     - 0.576
     - 4.41 %
     - 0.687
   * - 4 / 8
     - 2.30 %
     - 0.589
     - 1.24 %
     - 0.747
   * - 10 / 20
     - 0.92 %
     - 0.582
     - 0.49 %
     - 0.749
   * - 10 / 40
     - 0.53 %
     - 0.624
     - 0.27 %
     - 0.812

The schematic spread of the 2 um units (8.01 %) differs from the extracted one (9.90 %) with the same seeds, because the extracted netlist orders its devices differently and so draws other random values for them. With 40 samples the spread itself is uncertain by about 11 %.
