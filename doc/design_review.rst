Design review
=============

The plan of the reference was reviewed four times. The first review read the whole plan before any design work and gave findings 1 to 11. A second reading gave findings 12 to 14, which the project's own study ran on the bare core. The third review followed the change to an eleven-bit trim and mismatch-sized devices and gave findings 15 to 19, and the review of the layout plan gave findings 20 to 24. The failing cases, severities and fixes are those of the design review of the plan, and every fix is now part of the plan. The tables below add the test or run that must show each fix. A test that is not written yet is marked as planned, with the step of the order of work in the plan that builds it.

Later findings changed the trim, so the fixes are given as the plan now holds them. The trim word has six R1 bits (``trim[5:0]``) and five k bits (``trim[10:6]``), k spans about 1.0 to 1.25 in steps near 0.008, and there are 2048 codes. The failing cases keep the figures of the review that found them. Parts of the plan on which the hand calculations of a review held gave no finding and have no row here. Equation numbers are those of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm Bulk CMOS Technology".

The plan's review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 26 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Four R1 bits cannot hold 2 % at every corner. At one code ss with rhigh wcs and ff with rhigh bcs differ by 2.1 to 1, and 16 levels leave at best an error of 2.6 % against the 98 to 102 nA of the search row.
     - blocks the search row
     - Six R1 bits and five k bits (findings 13 and 15). The search keeps only a code within 2 % of 100 nA and fails the row when there is none.
     - Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K. Coverage table with the drawn OTA ``python -m mesabias.trim_report`` at commit a9ff4c2 (step 5, ``doc/iref.rst``): all 21 cases within 0.92 % of 100 nA and at most 109.2 ppm/K. Bench ``trim``, row search, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): 99.08 to 100.73 nA at the five corners. At the crossings in the crossing runs (planned, step 10).
   * - 2
     - Two k bits on an M4 of eight units cannot reach the best k. With M2 at 0.5 um, ss needs k of 1.15 to 1.18 and ff 0.90 to 0.93, while the grid offers 0.875, 1.0, 1.125 and 1.25, which leaves 210 to 280 ppm/K.
     - blocks the tc row
     - M2 at 0.8 um, which narrows the spread of the best k over the corners. Five k devices built from fingers of one width (findings 15 and 19).
     - Delta-VGS tables over L and the predicted (S3/S4)opt against a fine k sweep of the held core at each corner in the sizing study ``python -m mesabias.sizing`` (step 2). Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K. Bench ``trim``, row tc, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): 89.6 to 102.4 ppm/K at the five corners, with k codes 11 to 20 of 0 to 31. Coverage table with the drawn OTA ``python -m mesabias.trim_report`` at commit a9ff4c2 (step 5, ``doc/iref.rst``): all 21 cases within 0.92 % of 100 nA and at most 109.2 ppm/K.
   * - 3
     - C1 on vg does not make a dominant pole. Node y is a second high-impedance node (20 to 300 MΩ, 30 to 50 fF), so 1 to 2 pF on vg leaves a phase margin of 0 to 25 degrees, and the DC benches cannot see an oscillation.
     - risks every row
     - Miller capacitor Cc from vg to y, with an rhigh nulling resistor if needed, and Cx from x to vdd (finding 17). The stability row requires 45 degrees.
     - Bench ``loop``, row stability, in ``signoff run signoff/iref.toml`` on the schematic at commit 29aaec8 (step 4, ``doc/iref.rst``): at least 54.3 degrees at every corner, both temperature ends, both supply ends and codes 0 and 2047, with Cc from vg to y, Cx and a C1 of 0.15 pF. ``tests/test_iref.py`` compares the probe with the hand calculation of the poles at tt. The schematic with the extracted wiring of the layout groups added gives 50.24 degrees at ff, -40 °C, 2.5 V and code 2047 (``studies/group_wiring`` on the netlists of commit a848e9b, ``doc/iref.rst``, Floorplan). On the extracted netlist of the top cell (planned, step 8). The fault ``compensation_cut_stability`` (Cc, Cx and C1 at 0.1 pF) fails the row with 21.8 degrees.
   * - 4
     - The starting size of R1 cannot reach 100 nA. The study core gave 51 nA with 565 squares at tt, so 500 squares give at most 59 nA with every segment shorted.
     - blocks the iref_typical row
     - The R1 span is set by the coverage table from the held core with three sigma of offset (about 144 squares at tt).
     - The second review study trimmed the bare core at k = 1 to 100 nA with 117.8 squares at ss with rhigh wcs, 167.2 at tt and 250.3 at ff with rhigh bcs. The schematic carries 99.2 nA at tt with the power-on code and 69.7 to 147.8 nA over the five corners, and equation 7 lies within 5 % of I R1 at each (``doc/iref.rst``, ``python -m mesabias.operating``). Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K, with R1 of 46 fixed units and six binary segments of 1.89 um units of 1 um wide rhigh, R1 codes 7 to 63 in use. The sizing study compares the current of equation 7, with the body effect of M2, with the 100 nA of the held core at its best k at the five corners, and ``tests/test_sizing.py`` requires them within 10 % (step 2, figures in ``doc/sizing.rst``).
   * - 5
     - CI does not close in 60 minutes. The runs counted per row, combination, sample and fault come to 84 to 93 minutes on one core.
     - risks the CI limit
     - A count table in the plan, binary trim searches and one thread for each ngspice run. Finding 18 adds the fault entries to the count.
     - The ngspice runner (``mesabias/spice.py`` with ``tests/test_spice.py``, step 2) sets one thread for every run. ``.ci/run`` on a clean clone on two cores took 13.1 minutes at commit 2506278 (``README.md``), with every row and fault entry of ``signoff/iref.toml`` on the schematic. CI on two cores with the layout groups took 14.0 minutes at commit a848e9b. CI timed after the reference layout (planned, step 8).
   * - 6
     - The trim polarity and the monotonic check were wrong. The plan had each R1 bit lowering the current, while the paper's bit shorts a segment and raises it, and a check bit by bit passes two shorted bits that resolve high.
     - risks the monotonic row and its fault
     - Polarity in the pin table of the plan, where a 1 shorts its segment or adds its k device and raises I_REF. Monotonic means strict order over the 64 R1 codes at k codes 0 and 31 and over the 32 k codes at R1 codes 0 and 63.
     - Bench ``codes``, row monotonic, prints 1 on the design and 0 with the fault ``shorted_trim_bit`` (planned, step 8). Code map of all 2048 codes on the schematic at tt by DC in ``tests/test_iref_trim.py`` and ``python -m mesabias.trim_report`` at commit a9ff4c2: strict order over the 64 R1 codes at every k code and over the 32 k codes at every R1 code, with the smallest R1 step 0.90 % and the smallest k step 0.76 % of the current.
   * - 7
     - The shorted trim-bit fault would stop ngspice. Two ideal bridge outputs joined on one net make a singular matrix, and a crash is not a catch.
     - risks the fault list
     - Each trim pin is driven through 10 kΩ in the bench.
     - The fault ``shorted_trim_bit`` must give monotonic = 0 with no ngspice error (planned, step 8).
   * - 8
     - The start-up figure can pass for the wrong reason. One sample at 2 ms passes a 4 % limit cycle at a third of its phases, and a start-up device that stays on scores 0 % against its own settled value.
     - risks the startup row
     - The error is the largest deviation over 2.0 to 2.2 ms from the DC value at the same code. The start-up gate voltage is printed, and the start-up device must be off.
     - Bench ``startup``, row startup, in ``signoff run signoff/iref.toml`` on the schematic at commit 29aaec8 (step 4, ``doc/iref.rst``): at most 0.00014 % at every corner, both temperature ends and both supply ends. The start-up gate tied to vss fails the row. The capacitors cut to 0.1 pF do not, because the loop stays stable with 22 to 55 degrees and settles within 1 ms; ``tests/test_iref.py`` holds the case as an expected failure and ``signoff/pending`` lists it.
   * - 9
     - 3.6 V exceeds the 3.3 V rating of the model card. The R1 switches, the inverters and gates tied to vdd see 3.6 V, and signoff does not check device voltages.
     - risks reliability, no row
     - The datasheet lists the largest gate-source, drain-source and gate-bulk voltage of every device at 3.6 V and states the rating.
     - Operating point of the extracted netlist at 3.6 V at every corner, written to the datasheet (planned, step 9).
   * - 10
     - The trim search aimed at the current of R1. The copy from M4 to iout has a sigma of about 5 % of its own at tt.
     - risks the mismatch row
     - The search aims at the current in iout.
     - Trim search ``mesabias/trim.py``, which bisects on the current of iout, and bench ``trim``, row mismatch, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): the 40 samples at tt trim to 99.21 to 100.79 nA against 97 to 103 nA.
   * - 11
     - A study deck drew M1 as one finger of 50 um, while the model card covers 0.3 to 10 um per finger.
     - minor
     - The deck of the shared studies was corrected to five fingers and rerun, and its figures moved by at most 30 ppm/K. The project's own decks keep fingers of at most 10 um.
     - The second review study draws M1 of 100 um in ten fingers (``studies/second_review/README.md``). The mirror generator draws one-finger units, and rows of units up to 10 um wide passed the kit's DRC deck (``doc/primitives.rst``). Decks of the sizing study (step 2).

Second review
-------------

The runs are those of ``studies/second_review/second_review.py``, whose report is ``studies/second_review/README.md`` and which calls findings 12 to 14 cases 1 to 3. They use the bare four-transistor core of the plan (M1 100 um by 10 um, M2 8 um by 0.8 um, M4 16 um by 2 um, M3 scaled by k, R1 in rhigh 1 um wide, 3.3 V), because the OTA, start-up and trim network are not drawn yet. M4 is diode connected in that core and x and y are not held equal, so its values of k lie below those of the held core (finding 15). The runs have not been repeated on the held core.

Each of these findings keeps a row of its own on ``signoff/pending`` until the part it concerns is built and meets the rule.

.. list-table::
   :header-rows: 1
   :widths: 6 13 8 27 8 21 17

   * - finding
     - failing case
     - severity
     - run and result
     - verdict
     - fix, rule and status
     - test or run
   * - 12 (case 1)
     - Trim cannot correct the temperature drift that mismatch causes, and no row measures it. The tc row had no mismatch, and the mismatch row ran only at 27 °C.
     - blocks the tc row on real dies
     - An offset source in series with the gate of M2 at tt with rhigh typ, R1 trimmed to 100 nA at every k. With the two k values 0.935 and 0.975, an offset that raises the threshold of M2 by 5.4 mV keeps at least 244 ppm/K, and the opposite offset 134 ppm/K. The best k moves by +0.05 and -0.04, less than the 0.07 of the case.
     - holds partly
     - Five k bits over about 1.0 to 1.25 (finding 15). M2, M3 and M4 are sized from the mismatch budget (finding 16), and the k trim and the areas are set from the box coefficient of mismatch samples after trim. The locked row tc_mismatch, the coverage table and an own row hold 200 ppm/°C on those samples. Met on the schematic, and the own row ``mesabias:review:tc_after_trim_mismatch`` is closed.
     - Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K. Trimmed Monte Carlo of the held core in the same run, section Trimmed Monte Carlo: 40 dies at tt (seeds 1 to 40), each trimmed with the plan's codes, from 82.9 to 105.9 ppm/K with the largest current error 0.80 %. ``tests/test_held_coverage.py`` trims the typical die and seed 1 again in CI and compares them with the committed rows. Bench ``trim``, row tc_mismatch, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): the 40 samples at tt, each trimmed by the search, from 79.3 to 114.0 ppm/K. Coverage table with the drawn OTA ``python -m mesabias.trim_report`` at commit a9ff4c2 (step 5, ``doc/iref.rst``): all 21 cases within 0.92 % of 100 nA and at most 109.2 ppm/K.
   * - 13 (case 2)
     - Five R1 bits are too coarse for the R1 span of 90 to 290 squares.
     - blocks the search row on real dies
     - R1 trimmed to 100 nA at k = 1 needs 117.8 squares at ss with rhigh wcs. There two five-bit codes differ by 5.75 % in current, and for a die whose R1 lies within 10 % of that value the nearest code can be 2.96 % off. Six bits keep it at 1.48 %.
     - holds
     - Six R1 bits over a span of about 2.6 to 1, which gives a step of 2.5 % at the low end and a worst error of 1.3 %. For any die whose R1 lies within 10 % of a corner's value, the nearest code must be within 2 % of 100 nA. Met in the sizing study (step 3), and the own row ``mesabias:review:r1_code_step`` is closed.
     - Quantisation check of the eleven-bit trim (``mesabias/sizing/trimplan.py`` with ``tests/test_trimplan.py``) over the whole R1 range that the corners, the crossings and three sigma of offset need, in the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Trim plan: the worst current error to the nearest code is 1.06 % (rhigh wcs), within 1.5 %, so the own row is closed. Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K. Bench ``trim``, rows search and mismatch, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): 99.08 to 100.73 nA at the corners and 99.21 to 100.79 nA on the 40 samples. The code map gives R1 steps of 0.90 to 2.17 % at tt, so the nearest code lies within 1.09 %.
   * - 14 (case 3)
     - The start-up row can pass when the reference never starts, because its DC value can be the zero state.
     - risks the startup row
     - The bare core has no start-up circuit and no OTA, and ngspice finds its live point at 27 and 125 °C both without a nodeset and with a nodeset at the zero state. The case cannot be run before the start-up circuit is drawn. It holds on reading, because the error of the plan compares iout with a DC value that nothing requires to be the live one.
     - holds on reading, not simulated
     - The DC value of the start-up bench is solved from a live start (a nodeset on vg) and the row fails unless it lies in the current range of that code and corner. A fault with the start-up gate tied to vdd must fail the row. Not built yet, row ``mesabias:review:startup_live_dc``.
     - Bench ``startup``, row startup, in ``signoff run signoff/iref.toml`` on the schematic at commit 29aaec8 (step 4, ``doc/iref.rst``). Its DC value is solved with a nodeset on vg and counts only within 10 % of the current that the same run solves with the power-on code at the corner's supply and 27 °C, which must itself lie within 60 to 160 nA. The fault ``startup_gate_vdd`` fails the row. The bench alone on the patched schematic at commit 2d0aa17 gave 100 % in 18 of the 20 cases of the five corners at -40 and 125 °C and 2.5 and 3.6 V, while at ff and sf at 125 °C and 3.6 V leakage started the reference and the row was met (``doc/iref.rst``). The own row ``mesabias:review:startup_live_dc`` is closed.

The mirror bench of the primitives adds to finding 12. A 1:4 ratio of 2 um by 2 um sg13_hv_nmos units at 100 nA has a signed spread of 9.90 % over 40 mismatch samples on its extracted netlist (``doc/primitives.rst``), which is 8.9 % for one unit. M3 and M4 drawn from 15 and 16 such units would give k a spread of about 3 %, or 0.03, which the table of finding 12 turns into drift of the same order as the M2 offset. The study ``studies/mirror_matching`` gives 0.92 % for the same ratio with units of 10 um by 20 um at a gate voltage of 0.58 V, which would bring the spread of k to about 0.3 %. These estimates of k were not simulated on the core.

The zero-state runs of finding 14 also show that the operating point at 125 °C moves by 0.07 % with the starting point under the default tolerances of ngspice, which is about 4 ppm/K of box coefficient.

Review of the trim change
-------------------------

The third review ran short ngspice decks of the core with x and y held equal by an ideal transconductor (0.357 uS, 400 MΩ, one pole at 1 MHz) in place of the OTA. Its figures come from those decks, and none of them has been run in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 15
     - The k trim range came from a core without the OTA. With M4 diode connected, y sits near 0.5 V and x near vdd - 0.65 V. With x and y held equal (M1 400/10 um, M2 32/0.8 um, M3 and M4 20 um long) the best k is 1.125 at tt, 1.175 at ss with rhigh wcs and 1.075 at ff with rhigh bcs, while the top k code gave 1.04, where the coefficient at tt is 665 to 917 ppm/K.
     - blocks the tc and tc_mismatch rows at every corner
     - Every core study holds x and y equal, k spans about 1.0 to 1.25, and thresholds are extracted at the drain voltages of the loop.
     - The reviewer's deck was run again before the plan was changed, and the held-core study reported with the review gives a best k of 1.10 to 1.175 at every corner and crossing with M2 at 0.8 um. The (S3/S4)opt test in ``tests/test_sizing.py`` requires the predicted k within a factor of 1.5 of the best k of a 0.01-step sweep of the held core at tt (step 2). VTH(L) at the loop's drain voltage and the fine k sweep at each corner in the sizing study, which finds the best k of the project's own held core inside 1.05 to 1.20 at every corner with its baseline lengths (step 2, ``doc/sizing.rst``). Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K, at k codes 7 to 25 of a span of 1.0 to 1.242. Bench ``trim`` in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): k codes 11 to 20 at the five corners, and 7 to 24 over the 21 cases of the coverage table with the drawn OTA. The (S3/S4)opt test is repeated on the drawn core in ``tests/test_iref_trim.py``: the full k scan at tt finds its smallest box coefficient where M1 carries 1.1250 times the current of M2, a factor of 1.077 from the predicted 1.0445.
   * - 16
     - The mismatch budget was set against 27 mV. In the held core I·R1 is about 21 mV at tt. M2 at 32/0.8 um gives 1.0 mV and the mirror about 0.4 mV, so three sigma is about 15 % of I·R1 rather than 12 %, and at a W/L of 20 the total of 1.27 mV exceeds the plan's 1.1 mV.
     - risks the coverage table and the mismatch and tc_mismatch rows
     - A budget of 0.85 mV sigma against I·R1 of the held core. M2 at about twice that area (W/L of 40 or more). The mirror in strong inversion, with units near 10 um long (finding 17).
     - A_VT against a two-device Monte Carlo in ``tests/test_sizing.py``, and A_VT in the sizing study (step 2). The mismatch budget of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Mismatch budget: W/L 40, M1 200 um by 5 um, M2 32 um by 0.8 um and M4 of two units of 20 um by 10 um give a predicted sigma of I R1 of 0.698 mV (three sigma 10.3 % of I R1), against 0.661 mV from a 40-sample Monte Carlo of the held core at tt. Coverage table of the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Coverage, with the stand-in OTA: all 21 cases (the five corners and the crossings ss with rhigh bcs and ff with rhigh wcs, each for the nominal die and at plus and minus three sigma of offset) within 0.83 % of 100 nA and at most 110.8 ppm/K. Bench ``trim``, rows mismatch and tc_mismatch, in ``signoff run signoff/iref.toml`` on the schematic at commit c469f5d (step 5, ``doc/iref.rst``): 99.21 to 100.79 nA and 79.3 to 114.0 ppm/K on the 40 samples. The spread of mirror units so far is that of the mirror bench and ``studies/mirror_matching`` (second review).
   * - 17
     - Mismatch-sized devices cost the loop 15 to 20 degrees. With the ideal OTA at tt the margin falls from 61 degrees (earlier sizes, Cc 0.3 pF) to 37 to 46 degrees with M1 200 to 400 um wide and mirror units of 10 by 20 um, to 34 to 40 at ss, 2.5 V and -40 °C, and to 18 degrees in one sizing. More Cc or C1 does not restore it.
     - risks the stability row
     - The loop has a positive-feedback path through x, into the inverting input of the OTA and through the gate of M2 into y. A cap_cmim Cx of about 5 pF from x to vdd filters it, which gave 61 to 62 degrees at tt, ss cold and ff hot in the held-core loop study against 17 to 48 without it. Mirror units stay near 10 um long, and the areas and Cx are chosen with the stability row in view.
     - Loop probe of the held core with the stand-in OTA in the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Loop of the sized core: with Cx of 5 pF and Cc of 1 pF, 58.3 degrees at tt, 59.1 at ss cold at 2.5 V and 58.1 at ff hot at 3.6 V, against 24.6 to 44.2 without Cx; the hand calculation of the poles gives 59.5 degrees at 41.9 kHz against the probe's 58.3 at 40.9 kHz. Bench ``loop``, row stability, in ``signoff run signoff/iref.toml`` on the schematic at commit 29aaec8 (step 4, ``doc/iref.rst``): 54.3 to 70.8 degrees with the drawn OTA, whose tail carries 12.5 nA, half the plan's, because 25 nA left 43 degrees at ff, -40 °C and code 2047. The schematic with the extracted wiring of the layout groups added gives 50.24 degrees at ff, -40 °C, 2.5 V and code 2047 (``studies/group_wiring`` on the netlists of commit a848e9b, ``doc/iref.rst``, Floorplan). On the extracted netlist of the top cell (planned, step 8). The fault ``compensation_cut_stability`` fails the row.
   * - 18
     - The CI count left out the plan's own fault entries. ``signoff`` simulates a row again for each ``[[fault]]`` entry, and the capacitor cut (stability and startup) and the start-up gate at vss and at vdd add about 23 minutes, for about 110 minutes on one core.
     - risks the CI limit
     - A count table with every entry. Each run must beat its estimate by about a factor of two, and a trim search must take at most 15 s on one core.
     - The capacitor cut has one entry, ``compensation_cut_stability``, on the stability row, because the start-up row does not catch the cut (finding 8). ``.ci/run`` on a clean clone on two cores took 13.1 minutes at commit 2506278 (``README.md``) with the six fault entries of ``signoff/iref.toml``. CI on two cores with the layout groups took 14.0 minutes at commit a848e9b (``README.md``). CI timed after the top cell (planned, step 8). Search benchmark of ``python -m mesabias.trim_report`` at commit a9ff4c2 on one core: 17 to 23 simulations and 1.9 to 3.2 s a search on the schematic (``doc/iref.rst``), against 15 s on the extracted netlist. Measured run times of every bench in ``doc/iref.rst``.
   * - 19
     - The smallest k devices are not binary. With M4 of 40 um the least significant k device of 0.48 um carries only 56 % of its drawn share at 27 °C (41 % at -40 °C, 74 % at 125 °C) because of narrow-channel effects, and a 10 um M4 would need a 0.12 um device, below the kit's minimum of 0.3 um.
     - minor
     - The k devices are built from fingers of one width, with the smaller bits as series stacks. The k of every code is taken from simulation.
     - The k of every code at -40, 27 and 125 °C in the sizing study ``python -m mesabias.sizing`` at commit f232500 (step 3, ``doc/sizing.rst``), section Trim plan, with the smaller bits as series stacks of 2.5 um by 10 um fingers; ``tests/test_held_coverage.py`` requires each within a quarter step (0.002) of the plan and in strict order at each temperature. Code map of all 2048 codes on the schematic at tt in strict order (``tests/test_iref_trim.py``, step 5).

Trim on the schematic
---------------------

The trim split of six R1 bits and five k bits holds on the schematic with the drawn OTA, switches and start-up. Every corner, both crossings and both dies at three sigma of offset trim to within 0.92 % of 100 nA and at most 109.2 ppm/K (``doc/iref.rst``), and the die at minus three sigma at ss needs the last R1 code, as in the sizing study. The k grid of 0.0078 leaves the chosen codes 11 to 20 at the corners and 7 to 24 over the 21 cases, with at least seven codes to spare at each end. The report's spare-range check requires 3 R1 codes and 2 k codes from each end in every case, and the design misses it at that die at ss, which is listed in ``signoff/pending``. A run with 43 instead of 46 fixed units kept 3 and 4 R1 codes at the two ends of the table (``doc/iref.rst``). At tt the codes either side of the best k code raise the box coefficient by 7.6 and 34.1 ppm/K.

The search aims at the current of iout, and the current it reaches is the one the rows judge. The code map of all 2048 codes keeps strict order at tt on the nominal die. Mismatch can still break the order of k at a carry, so the search sweeps a window of codes around its bracket instead of relying on that order.

Two smaller points came up while the trim was built. The supply current of the operating-point table included the current drawn through the diode load on iout, so it read about 100 nA high (335 instead of 236 nA at tt). The table now gives the current of the cell's vdd pin alone. R1 at half width doubles R1 and fails the current rows, but its temperature coefficient is that of R1 at full width, so the trimmed coefficient (105.7 ppm/K at tt) stays within the tc row and that fault is held by iref_typical alone.

Review of the layout plan
-------------------------

The fourth review read the layout section, the area budget, the start-up band, the fault list and the voltage rating before the layout was drawn, and gave findings 20 to 24. The runs of findings 20 and 23 are made with the layout groups. The others are planned for the step of the order of work in the plan that builds what they test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 20
     - The mirror array in one ptap ring breaks LU.b once folded. Four rows with ties only in the outer ring gave 36 violations in the kit's deck, the farthest N+ 27.3 um from a tie.
     - blocks the group's DRC and every extracted row
     - A ptap tie row between every two device rows (``mesabias/primitives/device_array.py``), and a row carries only the buses of its own devices.
     - drc of ``iref_mirror`` (three device rows, two tie rows and a ptap ring) in ``signoff run signoff/primitives.toml`` of ``.ci/run`` at commit a848e9b: no violation of the kit's deck, whose LU.b rule runs on every cell. The own LU.b measurement on every layout is planned (step 11).
   * - 21
     - The shorted trim-bit fault cannot pass LVS when two ports of the cell are joined.
     - blocks the named fault
     - The short joins the complements trimb[2] and trimb[3] in the schematic and the generator. Both are inner nets of ``iref_switches``, where the inverters of the R1 bits drive the switch gates.
     - Planned (step 9): LVS of the faulted copy, and the codes bench printing monotonic = 0 with no ngspice error.
   * - 22
     - The CI count did not fit with a 15 s extracted trim search.
     - risks the 60-minute CI limit
     - Every extracted run at most twice its schematic time, the reference extracted with capacitance only, and the group samples, the codes bench, the rebuilds and the filter in the count table.
     - ``.ci/run`` on a clean clone on two cores at commit a848e9b with the six groups among the primitives' cells: 14.0 minutes (841 s), with primitives ending in SIGNOFF PASS (``README.md``). The count table of the extracted reference and its CI time are planned (steps 8 and 9).
   * - 23
     - The mirror's area budget was two to three times too small (about 8000 um2 with five buses a row, 14100 um2 with the k buses in every row, against 5000).
     - minor (stretch row)
     - Mirror budget of 12000 um2 with its tie rows and the k buses only in their rows, about 29000 um2 in all.
     - Area of ``iref_mirror`` from signoff at commit a848e9b: 9541.4 um2 (313.6 um by 30.4 um) against 12000 um2, with the k devices in the top row alone. The groups add up to 24102 um2 against 26000 um2 for the groups and 3000 um2 for routing and rings (``doc/iref.rst``, Floorplan). The area of the top cell is planned (step 8).
   * - 24
     - The voltage sentence quoted limits that the datasheet would not use.
     - minor
     - All six voltages at 2.5, 3.3 and 3.6 V, each marked against the card's figures and the README's 3.3 V, with the figure taken as the rating stated.
     - The schematic's largest terminal voltages at 3.6 V against both figures, with the rating stated, in ``doc/iref_op.rst`` (``python -m mesabias.operating`` at commit a9ff4c2). Operating points of the extracted netlist at three supplies and the marking test are planned (step 10).

The review's checked points hold in the groups as drawn. ``cap_over_row`` places a cap_cmim over a row of NMOS switches and its ptap ring and passes the kit's deck (``doc/primitives.rst``, MIM over devices), and Cx is drawn as two units of 40.8 um, below the deck's largest capacitor.
