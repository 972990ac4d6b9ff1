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
   * - ``pack``
     - let buses share a track where their spans lie 0.35 um or more apart, lowest track first, false by default

Rows of NMOS units from 0.3 um by 0.45 um to 10 um by 10 um and of PMOS units from 0.3 um by 0.45 um to 10 um by 0.8 um passed the kit's DRC deck in runs outside CI. CI checks the four sample cells. Multi-finger units are not drawn, so a wide device is made of several units.

Common-centroid pair
--------------------

``mesabias/primitives/centroid_pair.py`` stacks device rows of one-finger units, one row for each pattern string, with dummies at both ends of every row. Every second row is mirrored about its own bottom edge, so that units of different widths, which stand on a common edge within a row, still share a centroid in y. The buses of each net are joined by a vertical Metal2 strap left of the rows, one strap for each net, and each row's rail runs right onto the guard ring. One ThickGateOx region, and for PMOS one pSD region and one NWell, cover the whole grid.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``kind``, ``w``, ``l``, ``nets``, ``sizes``, ``dummies``
     - as for ``device_row``
   * - ``rows``
     - one pattern for each row, such as ``("ABBA", "BAAB")``; the rows must come out equally wide
   * - ``ring``
     - draw the guard ring around the grid, true by default

Device array
------------

``mesabias/primitives/device_array.py`` stacks NMOS device rows of one unit size, each drawn by ``device_row`` from its own pattern and centred on the widest row. A ptap tie row lies between every two rows, 0.3 um above the buses of the lower row and 1 um below the active of the upper one, and its Metal1 reaches up over the upper row's rail. Every N+ region is therefore within a few um of a substrate tie, well inside the 20 um of LU.b, and the guard ring ties the bottom and top rows. The buses of each net that appears in more than one row are joined by a Metal2 strap left of the rows, which carries that net's pin on 10/2 with its text on 10/25. Each rail runs right onto the ring, and one ThickGateOx region covers the rows, the ties and the gaps between them.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``kind``, ``w``, ``l``, ``nets``, ``dummies``, ``pack``
     - as for ``device_row``, with ``kind`` always ``nmos``
   * - ``rows``
     - one pattern for each row, bottom row first; a narrower row must be centred on the 5 nm grid
   * - ``centroid``
     - groups of letters whose units must share one centroid, computed exactly from the unit positions
   * - ``ports``
     - the nets whose labels stay, by default all; the labels of the other nets are removed, so that the inner nets of series stacks stay inner
   * - ``ring``
     - draw the guard ring around the array, true by default

A unit below the kit's minimum (0.3 um wide or 0.45 um long for nmosHV), a row that cannot be centred on the grid, centroid groups that do not coincide and a strap that would cross another bus of its row raise ``ValueError``.

Reference mirror group
----------------------

``mesabias/blocks/iref_mirror.py`` draws the layout group ``iref_mirror`` (schematic ``cells/iref_mirror.spice``) as one device array of 2.5 um by 10 um units. It reads the sizes from ``cells/iref/iref.spice`` through ``mesabias.blocks.iref_groups.read``, so every device is named as in the reference's netlist. M3, M4 and MO (16 units each) and the OTA tail MT (two units) fill the lower two rows. Each of M3, M4 and MO has eight units in each row, in mirrored halves, and MT has one unit in the middle of each row. The second row starts its interleave one device later, so no device keeps the same places.

.. list-table::
   :header-rows: 1

   * - row
     - pattern
     - devices
   * - 2 (top)
     - ``MNOPIJGFUFHKLQRST``
     - k devices: bit 0 (``M`` to ``T``), bit 1 (``I`` to ``L``), bit 2 (``G``, ``H``), bit 3 (``U``), bit 4 (``F``)
   * - 1
     - ``BCAACBBCAACBEBCAACBBCAACB``
     - M3 (``A``), M4 (``B``), MO (``C``), MT (``E``)
   * - 0
     - ``ABCCBAABCCBAEABCCBAABCCBA``
     - as row 1

The k devices take the top row, next to the switch group above. Bit 3 stands in the middle, and bits 4, 2, 1 and 0 follow outwards, each in two halves at equal distances from the middle. Each series stack runs from left to right, its first half left of the middle and its second half right of it, so that one inner net of each stack crosses the middle and the others join neighbouring units. Buses are packed, and the short inner nets share one track.

The gate centroids of M3, M4, MO and MT coincide exactly on the database grid. Those of the k devices lie on the same vertical axis, 12.5 um higher. The centroid check compares every group with the first, so on this cell it fails on the k devices (12502.5 nm apart), and ``make check`` leaves the cell out of it. ``tests/test_iref_mirror.py`` holds M3, M4, MO and MT to one centroid from the same extraction. The group is 313.605 um wide and 30.425 um high (9541 um², against 12000 um² allowed), ring included.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - ``x``, ``y``, ``iout``, ``vg``, ``tail``
     - Metal2
     - straps at the left edge
   * - ``kg[0]`` to ``kg[4]``
     - Metal1
     - buses of the top row, below the top of the ring
   * - ``vss``
     - Metal1
     - rails, joined to the ring at the right edge

The inner nets of the stacks (``k0[1]`` to ``k0[7]``, ``k1[1]`` to ``k1[3]``, ``k2``) carry no label. A device name that is not in the netlist, a unit below the kit's minimum, a size that is no whole number of units, a count that does not split into mirrored halves over the two lower rows, a stack of odd length, and two devices that both need the middle of a row raise ``ValueError``, which ``tests/test_iref_mirror.py`` checks.

OTA group
---------

``mesabias/blocks/iref_ota.py`` draws ``iref_ota`` (schematic ``cells/iref_ota.spice``). The input pair MA and MB is a ``centroid_pair`` of four units of 2.5 um by 2 um each in ``ABBA`` over ``BAAB`` with dummies, as in ``pair_ota``. The NMOS mirror MNC and MND is a device row (``CV``) on the pair's upper rail, shifted by one unit so that the dummy gates of the two rows stay apart, and it shares the pair's ptap ring, because both have their bulk on vss. The PMOS loads MPA to MPD are a device row (``CABV``) in an ntap ring above, turned over so that its buses face the mirror. The inner nets a and b rise from the pair's straps on Metal2, and c and vg run on Metal2 beside the rows, so the group uses Metal1 and Metal2 only. Every port is a Metal2 pin: tail, x and y on the lower side of the ptap ring, vg at the right edge between the rings, vss and vdd on the rings. The group is 28.7 um by 34.4 um (988.7 um2). ``make check`` holds the pair to one centroid (``--groups x+tail,y+tail``) and closes both rings (``--each``). Sizes come from ``cells/iref/iref.spice``, and an unknown device, a device of the wrong kind or bulk, a unit below the kit's minimum, a unit count that does not split the width on the 5 nm grid and rows that put the centroids apart raise ``ValueError`` (``tests/test_iref_ota.py``).

Switch group
------------

``mesabias/blocks/iref_switches.py`` draws ``iref_switches`` (schematic ``cells/iref_switches.spice``). The ntap ring holds the six R1 switches (24 fingers of 10 um by 0.45 um) above a channel of five Metal1 tracks that carries trimb[0] to trimb[5] to their gates, and below it the inverter PMOS MIP[0] to MIP[10], the two units of the start-up device (MSU[1] on vg and MSU[0] on vdd, 0.5 um by 10 um each, whose middle node sumid runs on a bus of its own) and the sense device MSE, turned over so that their buses face down. The ptap ring below holds the inverter NMOS MIN[0] to MIN[10] and the k gate switches, each MKP followed by its MKN. MIP[i] and MIN[i] share a column, so trim[i] and trimb[i] run as straight Metal2 lines between the rings. The pull-down MSD (10 um by 1 um) has a ptap ring of its own joined to the other on Metal1, and the start-up capacitor CSU (a ``capacitor_block`` of 15 um) stands to the right, reached through via stacks to its Metal5 pins. The pins r1 to r6 leave on Metal2 at the top edge, and trim[0] to trim[10], kg[0] to kg[4], vg and x on Metal2 at the bottom edge, in that order. The group is 76.8 um by 45.2 um (3470 um2). The start-up units must form one series stack on one gate, or the plan raises ``ValueError``. ``device_row`` gained two options for it, ``pack``, which lets buses of spans that do not overlap share a track, and ``reach``, which extends a bus to where a wire from another row lands. A unit below the kit's minimum, a finger count that does not split a width, an unknown device name and netlists whose devices the rows cannot take raise ``ValueError`` (``tests/test_iref_switches.py``).

Interdigitated rhigh array
--------------------------

``mesabias/primitives/resistor_array.py`` places rhigh PCells of one width and length (the PCell's ``l``) side by side, 0.6 um apart, in the order of a pattern string with one letter for each resistor. The units of a resistor are joined in series at their top and bottom ends in turn, by Metal2 risers and Metal1 tracks above and below the array, and overlapping links take separate tracks. Resistor ``X`` has the terminals ``x_1`` (the bottom end of its first unit) and ``x_2``. A dummy at each end has both ends on the rail, whose tracks run onto a ptap ring. The pSD, nSD, EXTBlock and SalBlock regions of the units are joined across the gaps, because the gaps of the single units are narrower than those layers' spacing rules.

With the argument ``chain``, the letters form one series chain instead. The chain alternates nets and letters, such as ``("vdd", "A", "mid", "B", "out")``, and each letter runs from the net before it to the net after it. Each letter starts at whichever of its outer units lies nearer the end of the letter before, on the same side of the array, so the two ends of a junction share one Metal1 track. Every net of the chain is labelled on its track and leaves on a Metal2 pin, 0.3 um wide, that runs from the track across the ring to the edge of the cell. The pin runs in the gap to the right of the net's rightmost unit, where no riser is placed. The dummies are tied by short Metal1 straps to the sides of the ring, so no rail track is drawn and the links start on the first track. Without ``chain`` every existing cell is drawn exactly as before.

Capacitor array
---------------

``mesabias/primitives/capacitor_array.py`` draws square cap_cmim units in a grid. Every row follows one pattern string, one letter for each column and one or two capacitors, and a ring of dummy units surrounds the grid. The bottom plates share one Metal5 sheet (``bot``). The top plate of each active unit rises through TopVia2 to a TopMetal2 strap along its column, and the straps of the first capacitor end on a TopMetal2 bus above the array (``ca``) and those of the second on a bus below it (``cb``). The straps cross the dummy rows in TopMetal2, clear of the dummies' top plates, and each dummy's top plate is tied to the sheet by a tab outside the array. A ptap ring (``vss``) surrounds the whole.

Capacitor block
---------------

``capacitor_block`` in the same file draws one capacitor that needs no matching as a grid of equal square units, with no dummies and no ring. The bottom plates share one Metal5 sheet and the top plates are joined by TopMetal1 straps across the gaps. Both plates come out as Metal5 pins left of the sheet. A single row of units needs a side of more than 6.8 um to leave room for both pins, and units under 3.28 um would narrow the straps below the 1.64 um of TM1.a.

Reference capacitors
--------------------

``mesabias/blocks/iref_capacitors.py`` draws the layout group ``iref_capacitors`` (Cx, Cc and the nulling resistor Rz of ``cells/iref_capacitors.spice``) as two capacitor blocks and an rhigh chain. The nets and plate areas are read from ``cells/iref/iref.spice``, and each capacitor is split into equal units whose total area must lie within 1 % of the schematic's, which is what LVS allows after it merges the parallel units.

.. list-table::
   :header-rows: 1

   * - capacitor
     - top / bottom plate
     - schematic (um)
     - units
     - drawn area (um2)
   * - Cx (XCX)
     - x / vdd
     - 57.7 by 57.7
     - 2 by 1 of 40.8
     - 3329.28
   * - Cc (XCC)
     - vg / yc
     - 25.8 by 25.8
     - 5 by 1 of 11.54
     - 665.86

Rz (XRZ[19:0]) runs from yc to y as 20 rhigh units of 0.5 um by 12.5 um, drawn by ``resistor_array`` as the chain ``("y", "Z", "yc")`` with a dummy at each end and a ptap ring of its own (26.6 um by 18.6 um). The unit count, unit size and ends are read from the netlist by the reader of the R1 group, and a resistor that does not end on Cc's bottom plate raises ``ValueError``. Cx lies along the bottom. Above it the resistor is turned over so that its pins face up, with its y pin at the left of the group, where the top cell's y column lands, and Cc stands to its right. Cc's row is placed so that its bottom-plate tab lies level with the resistor's yc pin, which a stack from Metal2 to Metal5 and a Metal5 strap join to the tab. The labels of yc are removed after the blocks are flattened, so yc is no port of the group, and the group's pins are vg, x and vdd on Metal5, y on Metal2 and vss on the resistor's ring. The group is 99.6 um wide and 63.8 um high (6356 um2), over its 5000 um2 of the floorplan, which ``tests/test_iref_capacitors.py`` holds as an expected failure. The two rows keep 0.6 um between the wide Metal5 sheets (M5.f).

A unit below the kit's minimum side (1.14 um), a unit above the largest (73.03 um, the PCell's 8 pF at 1.5 fF/um2, which is below the deck's 5625 um2 of MIM.g), a split more than 1 % off the schematic's area and a device name that is not a cap_cmim of ``cells/iref/iref.spice`` raise ``ValueError``. The extraction uses ``parasitics = "c"``.

MIM over devices
----------------

The kit's DRC deck has no rule between MIM and the front-end layers, apart from the recognition of an RF MIM (cap_rfcmim) by its own PWell block. The MIM rules (MIM.a to MIM.h and Slt.g) refer only to Metal5, TopMetal1, TopVia1 and Vmim. ``studies/mim_over_row/mim_over_row.py`` places one capacitor block over a row of four NMOS switches of 1 um by 0.45 um with its ptap ring, in four variants, and every variant passes the deck (see ``studies/mim_over_row/README.md``). The variant over the whole cell is the sample ``cap_over_row``, so that CI keeps checking it. A MIM over the devices couples its Metal5 bottom plate to the wiring below. In the extraction of ``cap_over_row`` in ``.ci/run`` at commit a848e9b this is 0.04 fF to 0.1 fF to each drain and gate net of the switches and 4.3 fF to vss.

Centroid check
--------------

``python3 -m mesabias.checks.centroid FILE.gds ...`` extracts the devices of each cell with KLayout's netlist extractor: MOS gates (GatPoly over Activ under ThickGateOx), rhigh bodies (PolyRes between GatPoly heads) and MIM plates over Metal5. Nets are named by the Metal1, Metal5 and TopMetal2 labels. Devices with every terminal on one net are dummies and are left out. The others form groups by kind and terminal nets, and units in series through a net without a label form one group: resistor units that share such a net, and MOS units that share it on their drain or source and have one gate net, such as the units of a stack. A diode load whose gate and drain sit on the unlabelled drain of a pair unit therefore stays a group of its own. Each group's centroid is the area-weighted mean of its units' positions (gate centres, body centres, plate centres), computed exactly in database units, and every group must lie on the centroid of the first. With ``--groups`` only the named groups are held, each named by the nets that it carries (``x+vg,y+vg,iout+vg`` holds M3, M4 and MO of the mirror group and leaves its k devices out), and a selector that names no group, more than one group or a group that another selector names fails the check. A selector may name the kind of device first (``mos:y+vg``) where a capacitor carries the same nets, as Cc does for M4. ``--flat`` flattens the cell before the extraction, so that the labels of its subcells name the nets of a block such as ``iref``, whose groups are subcells. A missing or unreadable GDS, a cell with fewer than two groups and any difference of centroids fail the check. ``make check`` runs it on ``pair_ota``, ``pair_core``, ``res_ratio``, ``cap_ratio`` and ``iref_resistor``, and ``tests/test_centroid.py`` compares it with a centroid computed by hand on a drawn layout.

Guard ring
----------

``mesabias/primitives/guard_ring.py`` draws a closed ring of ptap1 or ntap1 whose inner active edge is a given box. Each side carries one tap PCell for its contacts. The vertical taps stop 0.2 um short of the corners, which keeps their contacts clear of those of the horizontal taps, and rectangles of Activ, Metal1, the implant (pSD or NWell) and for ntap also nBuLay join the four sides into one ring. The ntap1 ring is at least 1 um wide, because its nBuLay grows with the tap and NBL.a asks for 1 um. Both kinds are 1 um wide by default. The ring is drawn in a subcell named ``guard_ring_*``, which the ring check looks for.

Ring check
----------

``python3 -m mesabias.checks.ring FILE.gds ...`` merges the Activ, Metal1 and implant shapes of the ``guard_ring*`` subcells, and requires each layer to form one polygon with one hole. Every device outside the ring cells must lie in the hole of the active ring. A device is one polygon of the layers of its kind taken together.

.. list-table::
   :header-rows: 1

   * - kind (``--kinds``)
     - layers
     - device
   * - ``gate``
     - GatPoly and Activ
     - the gate area of a MOS unit
   * - ``rhigh``
     - PolyRes, EXTBlock, SalBlock, pSD and nSD
     - the body of an rhigh unit between its heads
   * - ``mim``
     - MIM
     - the plate of a cap_cmim unit

The rhigh PCell draws its body on PolyRes and puts GatPoly only under its heads, so the body is found as the kit's LVS deck finds it. The command prints one line for each file with the count of each kind (``0 gates, 26 resistor bodies, 0 MIM plates inside`` for ``res_ratio``), and exits 1 when any file fails. A device outside the hole or across its inner edge fails the check with its kind and box, and a cell that holds no device of the kinds looked for fails with ``no device inside the ring``. A missing or unreadable GDS, a cell without a ring and a ring without an implant are errors. With ``--each``, for cells of several rings such as ``iref_ota`` and ``iref_switches``, every ring cell must close on its own and every device must lie in the hole of one of them. ``--kinds`` takes a comma-separated list of kinds, all three by default.

``make check`` runs the check on every sample cell with a ring and on the top cell ``iref`` (the ``RING``, ``RING_EACH``, ``RING_NO_MIM`` and ``RING_EACH_NO_MIM`` lists of the Makefile). The MIM of ``cap_over_row`` lies over its ring (MIM over devices), and the capacitors of ``iref_switches`` and ``iref`` stand beside the rings, so these cells are checked with ``--kinds gate,rhigh``. ``iref_capacitors`` has no ring and is not checked. The fault ``open_guard_ring`` of ``signoff/primitives.toml`` leaves out one side of the ring and requires the check to report ``open ring``.

Antenna check
-------------

The ``drc`` check of signoff leaves the antenna rules out, so the project runs the kit's own antenna deck (``libs.tech/klayout/tech/drc/rule_decks/antenna.drc``, unchanged) on the top cell. ``python3 -m mesabias.checks.antenna FILE.gds`` runs the deck in KLayout batch mode in deep mode with one thread, in a new folder under ``build/antenna`` for each run, and reads the report database that the deck writes there. The deck is called directly and not through the kit's ``run_drc.py``, because that script exits with 1 both for violations and for a crash of the deck.

The check prints one line for each violated rule with its count and the box of its first marker in the top cell's coordinates (through the first placement of the marker's cell), and then a verdict line. A marker of a subcell is counted once, however often the subcell is placed. The check exits 0 only when the deck ran and its report holds no marker. A missing or unreadable GDS, more than one top cell without ``--cell``, a missing klayout or deck, a deck that exits non-zero or runs longer than 600 s, and a report that is missing, garbled, of another cell or without one of the rule families Ant.a to Ant.i all fail the check. ``make antenna`` runs it on ``build/gds/iref.gds``, and ``make check`` runs it after the ring and centroid checks. ``tests/test_antenna.py`` reads small reports of ``tests/cases`` and runs the deck on a minimum nmosHV gate twice, with a Metal1 wire of twice the Ant.b ratio, which must be flagged, and with a short wire, which must be clean.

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
   * - ``pair_ota``
     - NMOS input pair of the OTA, 10 um by 2 um each, common centroid
     - 2.5 / 2
     - ``ABBA``, ``BAAB``
     - ptap
     - 555.25
   * - ``pair_core``
     - M1 (200 um by 5 um) and M2 (32 um by 0.8 um) of the reference, common centroid
     - 10 / 5 (A), 8 / 0.8 (B)
     - ``AAAAABBAAAAA`` twice
     - ntap
     - 2826.4
   * - ``mirror_k``
     - M4, M3 and the five k devices of the reference, bits 0 to 2 as series stacks of 8, 4 and 2
     - 2.5 / 10
     - M4 and M3 interleaved, the k units in the middle
     - ptap
     - 11677
   * - ``res_ratio``
     - the R1 segments of bits 4 and 3 (16 and 8 rhigh units)
     - 1 / 1.89
     - ``AABAABAABAABBAABAABAABAA``
     - ptap
     - 536.43
   * - ``cap_ratio``
     - a 2:1 pair of cap_cmim capacitors (8 and 4 units) in a ring of 20 dummies
     - 5 / 5
     - ``BABBAB`` in two rows
     - ptap
     - 3129.9
   * - ``iref_capacitors``
     - Cx and Cc of the reference as capacitor blocks, and its nulling resistor Rz
     - 40.8, 11.54 and 10
     - see above
     - none
     - 4892.1
   * - ``cap_over_row``
     - a cap_cmim of 15 um by 15 um over four NMOS switches and two dummies
     - 1 / 0.45 and 15 / 15
     - ``ABCE``
     - ptap
     - 320.76
   * - ``iref_mirror``
     - M3, M4, MO, MT and the five k devices of the reference, in three rows with tie rows between them
     - 2.5 / 10
     - see the reference mirror group
     - ptap
     - 9541.4
   * - ``iref_resistor``
     - R1 of the reference, 105 rhigh units in series, see R1 array
     - 1 / 1.89
     - ``HALF + "0" + HALF[::-1]``
     - ptap
     - 2489.6
   * - ``iref_ota``
     - the OTA of the reference, see OTA group
     - 2.5 / 2 (pair), 2 / 2
     - ``ABBA``, ``BAAB``, ``CV``, ``CABV``
     - ptap, ntap
     - 988.7
   * - ``iref_switches``
     - the switches, inverters and start-up devices of the reference, see Switch group
     - 10 / 0.45 to 0.5 / 20
     - rows by function
     - ntap, ptap, ptap
     - 3364.0

The schematics in ``cells/`` are written apart from the layout, except those of the groups of the reference (``cells/iref_*.spice``), which ``python -m mesabias.blocks.iref_groups`` writes from ``cells/iref/iref.spice`` and which say so in their first line. The first four sample cells passed drc, lvs and pex in ``signoff run signoff/primitives.toml`` of ``.ci/run`` at commit b7150b9 and the first nine at commit de51d24. All fifteen passed at commit a848e9b, which also gave the areas above. Each extracted netlist carries wire resistance (``parasitics = "rc"``) except those of ``iref_capacitors``, where Magic's resistance extraction can fail on a cell without MOS devices, and ``iref_mirror``, where it took about two minutes for a resistance that is negligible at 100 nA.

The pictures are made from the GDS of each new sample cell by ``make pictures`` (``mesabias/pictures.py`` with the kit's layer properties).

.. figure:: pictures/pair_ota.png

   ``pair_ota``: two rows, the upper one mirrored, with the net straps on the left.

.. figure:: pictures/pair_core.png

   ``pair_core``: twenty units of M1 around four of M2 in each of two rows.

.. figure:: pictures/mirror_k.png

   ``mirror_k``: 51 units of 2.5 um by 10 um in one row.

.. figure:: pictures/res_ratio.png

   ``res_ratio``: 24 rhigh units and two dummies, with link tracks above and below.

.. figure:: pictures/cap_ratio.png

   ``cap_ratio``: twelve active units inside twenty dummies, with the TopMetal2 buses of ca above and cb below.

.. figure:: pictures/iref_capacitors.png

   ``iref_capacitors``: Cx in two units below, the nulling resistor in its ptap ring and Cc in five units above, with the pins of each block on its left.

.. figure:: pictures/cap_over_row.png

   ``cap_over_row``: one MIM over the whole row and its ring, with its pins on the left.

.. figure:: pictures/iref_resistor.png

   ``iref_resistor``: 105 rhigh units and two dummies in one row, with the Metal2 pins of the taps across the ring.

.. figure:: pictures/iref_mirror.png

   ``iref_mirror``: M3, M4, MO and MT in the two lower rows, the k devices in the top row, with tie rows between the rows.

R1 array
--------

``mesabias/blocks/iref_resistor.py`` draws R1 of the reference (``iref_resistor``) as one ``resistor_array`` with a chain. The unit size and the unit count of each segment are read from ``cells/iref/iref.spice``, and the schematic ``cells/iref_resistor.spice`` is written from the same netlist by ``python -m mesabias.blocks.iref_groups``. Each segment is one letter of the pattern.

.. list-table::
   :header-rows: 1

   * - letter
     - devices
     - units
     - from
     - to
   * - ``0``
     - XRS0
     - 1
     - vdd
     - r1
   * - ``1``
     - XRS1
     - 2
     - r1
     - r2
   * - ``2``
     - XRS2
     - 4
     - r2
     - r3
   * - ``3``
     - XRS3
     - 8
     - r3
     - r4
   * - ``4``
     - XRS4
     - 16
     - r4
     - r5
   * - ``5``
     - XRS5
     - 32
     - r5
     - r6
   * - ``F``
     - XRF
     - 42
     - r6
     - src

The pattern is a palindrome of 105 letters with the single unit of segment 0 in the middle, so every segment has half of its units on each side and all seven segments share one centroid. A fixed part of an odd count (43 units) could not share that centroid, because segment 0 already takes the middle unit, so the fixed part is 42 units. The half ``HALF`` of the module comes from the half of the 46-unit design, from which two units of F were taken out and three pairs of units swapped, by a search that built each candidate and kept those with the same height. It needs five link tracks on each side of the row where the even spread needs six, and the mean square distance from the middle of segments 3, 4, 5 and F agrees within 0.2 %. The search itself is not part of the project. The cell is 175.06 um wide and 13.72 um high including the ring (2401.8 um²), and the pins of r1 to r6, vdd and src end on the top and bottom edges of the ring in Metal2, where wiring on Metal3 can reach them. The strap that ties the left dummy to the ring carries the label of vss.

``iref_resistor(layout)`` raises ``ValueError`` for a pattern that is not a palindrome or has an odd segment away from the middle, for a second segment of odd count when the pattern is spread from the counts (``pattern=None``), for a unit narrower than 0.5 um or shorter than 0.96 um (``rhigh_minW`` and ``rhigh_minL`` of the kit) and for a device name that is not in the netlist. The cases are in ``tests/test_iref_resistor.py``.

``iref_resistor`` passed drc, lvs and pex in ``signoff run signoff/primitives.toml`` at commit a24426d. ``signoff extract`` of the cell took 2.6 s to 3.3 s with ``parasitics = "rc"`` and 1.0 s to 1.1 s with ``"c"`` on the tree of commit 5d8c4cb.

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

Mirror bench of the reference group
-----------------------------------

The mirror bench runs ``iref_mirror`` in seven copies, each with M4 as the diode-connected input at 100 nA and every output held at the input's drain voltage. One copy has every k gate on vss (k code 0), one has every k gate on vg (k code 31), and each of the other five has one k bit on vg. Three ratios are held by the row mirror_ratio, and six are only reported.

.. list-table::
   :header-rows: 1

   * - mirror
     - output against M4
     - drawn ratio
     - row
   * - ``im3``
     - M3, k code 0
     - 1
     - held
   * - ``imo``
     - MO
     - 1
     - held
   * - ``ik31``
     - M3 with every k device, k code 31
     - 1.2421875
     - held
   * - ``imt``
     - MT
     - 0.125
     - reported
   * - ``ik0`` to ``ik4``
     - M3 with k bit 0 to 4 alone
     - 1.0078125, 1.015625, 1.03125, 1.0625, 1.125
     - reported

``python3 -m mesabias.benches.mirror --report NAMES`` prints the signed error of the reported mirrors (``ratio_NAME_signed_pct``) and leaves them out of ``ratio_error_pct``. A reported mirror that the log lacks fails the run, as a held one does. The stacks are not exact fractions of a unit, so the single bits are reported only.

The inner nodes of a stack that is off have no port, so they cannot be tied to vss as in ``mirror_k``. At ff they stopped the operating point. Gmin stepping and source stepping failed, and ngspice's transient fallback settled 35 % to 97 % away from the drawn ratios and also moved the other mirrors of the deck (n4 by -2.1 %). The deck therefore sets ``.option rshunt=1e14``, which puts 1e14 Ω from every node to ground. That draws at most 36 fA at 3.6 V, 4e-7 of the unit current, and every corner then converges by gmin stepping.

The figures below are signed errors in percent, from ``signoff run signoff/primitives.toml`` of ``.ci/run`` at commit 9d45520, on the extracted netlists, that of ``iref_mirror`` with capacitance only.

.. list-table::
   :header-rows: 1

   * - mirror
     - tt, 3.3 V, 27 °C
     - ss, 2.5 V, 125 °C
     - ff, 3.6 V, -40 °C
   * - ``im3``
     - -0.00021
     - 0.0093
     - -0.00026
   * - ``imo``
     - -0.00025
     - -0.00020
     - -0.00026
   * - ``ik31``
     - 0.0283
     - 0.0440
     - 0.0069
   * - ``imt``
     - -0.00021
     - -0.00017
     - -0.00022
   * - ``ik0``
     - 0.0074
     - 0.0201
     - 0.0025
   * - ``ik1``
     - 0.0122
     - 0.0272
     - 0.0034
   * - ``ik2``
     - 0.0146
     - 0.0315
     - 0.0021
   * - ``ik3``
     - -0.00022
     - 0.0065
     - -0.00026
   * - ``ik4``
     - -0.00024
     - 0.0041
     - -0.00027

``ik31`` is the worst held mirror of the deck at every corner (0.0283 % at tt, 0.0440 % at ss, 0.0069 % at ff), ahead of ``k31`` of ``mirror_k`` (0.0277 %, 0.0435 %, 0.0062 %). At ss the off k devices leak into x, which raises ``im3`` by 0.009 %. With M3 drawn 1 % wider (w=40.4u) in the schematic, ``im3`` reads 1.12 %, ``imo`` 0.00 % and ``ik31`` 0.93 % at tt, which ``tests/test_mirror_bench.py`` checks. Over the 40 mismatch samples at tt of the same run the signed errors spread by 1.23 % (``im3``), 0.95 % (``imo``) and 1.18 % (``ik31``). A run of the same bench with the wire resistance of ``iref_mirror`` extracted, made while the group was drawn, gave held errors within 0.003 % of ratio of these.

Pair, resistor and capacitor benches
------------------------------------

``benches/primitives/pair.sp`` biases ``pair_ota`` with a tail of 25 nA, holds both drains at 1.5 V and the common input at 1.0 V, and sweeps the differential input from -20 to 20 mV in steps of 20 uV. It prints ``offset_mv``, the magnitude of the input voltage at which the drain currents are equal. ``benches/primitives/resistors.sp`` applies 0.1 V across each resistor of ``res_ratio`` and prints ``ratio_signed_pct``, the error of the resistance ratio against the drawn 2:1. The same bench drives 1 uA from vdd to src through ``iref_resistor`` with every tap open, and takes the resistance of each segment from the voltages at its taps. ``seg5_signed_pct`` is the error of segment 5 (r5 to r6) against the fixed part (r6 to src) and the drawn 32:46, and ``seg0_signed_pct`` to ``seg4_signed_pct`` compare segments 0 to 4 with the fixed part in the same way. ``ratio_error_pct`` is the larger magnitude of ``ratio_signed_pct`` and ``seg5_signed_pct``. ``benches/primitives/capacitors.sp`` drives the bottom plate of ``cap_ratio`` at 1 MHz with both top plates held at ground, so that the parasitic capacitance of the top plates to the substrate carries no current, and prints ``ratio_error_pct`` of cb against twice ca. The mirror bench also holds the drawn ratio of the reference's k devices. ``mirror_k`` is run with M4 as the diode-connected input, once with every k gate on vss (M3 alone, ratio 1) and once with every k gate on vg (k code 31, ratio 1.2421875).

The figures below come from ``signoff run signoff/primitives.toml`` at commit de51d24, on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - row
     - tt, 3.3 V, 27 °C
     - ss, rhigh wcs, 2.5 V, 125 °C
     - ff, rhigh bcs, 3.6 V, -40 °C
     - limit
   * - mirror_ratio (worst mirror)
     - 0.0282 % (k code 31)
     - 0.0439 % (k code 31)
     - 0.0067 % (k code 31)
     - 0.5 %
   * - pair_offset
     - 1.1e-5 mV
     - 8.0e-6 mV
     - 9.1e-6 mV
     - 0.2 mV
   * - resistor_ratio
     - 0.0173 %
     - 0.0175 %
     - 0.0194 %
     - 0.5 %
   * - capacitor_ratio
     - 0.423 %
     - 0.387 %
     - 0.467 %
     - 0.5 %

The resistor_ratio row above was measured before the bench held the R1 array. The figures of the R1 array below come from ``signoff run signoff/primitives.toml`` at commit a24426d, on the extracted netlists with wire resistance, with the fixed part of 42 units. Segment 5 is held against 32/42 of the fixed part, and at every corner the ratio of ``res_ratio`` now decides resistor_ratio, by 0.0004 to 0.0005 points over segment 5.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 3.3 V, 27 °C
     - ss, rhigh wcs, 2.5 V, 125 °C
     - ff, rhigh bcs, 3.6 V, -40 °C
     - limit
   * - resistor_ratio (``ratio_error_pct``)
     - 0.0173 %
     - 0.0175 %
     - 0.0194 %
     - 0.5 %
   * - ``ratio_signed_pct`` (res_ratio)
     - -0.0173 %
     - -0.0175 %
     - -0.0194 %
     - in resistor_ratio
   * - ``seg5_signed_pct`` (32 units)
     - 0.0169 %
     - 0.0172 %
     - 0.0190 %
     - in resistor_ratio
   * - ``seg4_signed_pct`` (16 units)
     - 0.095 %
     - 0.097 %
     - 0.107 %
     - not held
   * - ``seg3_signed_pct`` (8 units)
     - 0.221 %
     - 0.225 %
     - 0.249 %
     - not held
   * - ``seg2_signed_pct`` (4 units)
     - 0.350 %
     - 0.356 %
     - 0.394 %
     - not held
   * - ``seg1_signed_pct`` (2 units)
     - 0.702 %
     - 0.714 %
     - 0.790 %
     - not held
   * - ``seg0_signed_pct`` (1 unit)
     - 0.248 %
     - 0.252 %
     - 0.279 %
     - not held

Each segment carries the wiring between its taps, which weighs more on a short segment. Segment 1 takes the longest junction tracks of the chain and reads 0.7 % high (0.8 % with the fixed part of 46 units at commit 9d45520, when its tracks were 51.2 um of Metal1 from the middle unit to r1 and 8 um to r2). The figures of segments 0 to 4 are printed and held by no row.

The stretch row pair_sigma gives 1.37 mV over 40 samples at tt (limit 2 mV), which is met. Its figure is the spread of a magnitude. The signed offset of a pair of 20 um² a side is expected at √2 times A_VT over the root of the area, 2.26 mV with the NMOS A_VT of 7.15 mV um in ``doc/sizing.rst``, and the spread of the magnitude of a normal variable is 0.60 times that, 1.36 mV.

The absolute values were compared once with hand figures from the kit's model cards. ca is 160.3 fF at tt against 150 fF from four units of 25 um² at 1.5 fF/um², the rest being fringe. Resistor a is 47.9 kΩ at tt against 41.1 kΩ for 16 units of 1.89 squares at 1360 Ω/sq, the rest being the ends of the units. Segment 5 of R1 is 95.8 kΩ at tt against 82.3 kΩ for 32 such units, larger by the same factor of 1.165. The capacitor ratio lies closest to its limit. Its error comes from the TopMetal2 straps over the Metal5 sheet, which add more to cb, whose four straps run down across the bottom dummy row, than to ca.
