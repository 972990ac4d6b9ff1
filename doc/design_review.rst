Design review
=============

The plan of the reference was reviewed once before any design work, and its eleven findings are kept with the plan. The project's table of those findings, with the test or run that covers each, starts with the sizing study. This page holds the cases of the second review of the plan, the shortest run made for each, and the rule that the design must meet. A case that holds stays on ``signoff/pending`` under its own row until the part it concerns is built and meets the rule.

Second review
-------------

The runs are those of ``studies/second_review/second_review.py``, whose report is ``studies/second_review/README.md``. They use the bare four-transistor core of the plan (M1 100 um by 10 um, M2 8 um by 0.8 um, M4 16 um by 2 um, M3 scaled by k, R1 in rhigh 1 um wide, 3.3 V), because the OTA, start-up and trim network are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 10 30

   * - case
     - concern
     - run and result
     - verdict
     - rule and status
   * - 1
     - Trim cannot correct the temperature drift that mismatch causes, and no row measures it.
     - An offset source in series with the gate of M2 at tt with rhigh typ, R1 trimmed to 100 nA at every k. With the two k values 0.935 and 0.975, an offset that raises the threshold of M2 by 5.4 mV keeps at least 244 ppm/K, and the opposite offset 134 ppm/K. The best k moves by +0.05 and -0.04, less than the 0.07 of the case.
     - holds partly
     - The k trim and the areas of M2, M3 and M4 are sized from the box coefficient of mismatch samples after trim, and the coverage table and an own row hold 200 ppm/°C on those samples. Not built yet, row ``mesabias:review:tc_after_trim_mismatch``.
   * - 2
     - Five R1 bits are too coarse for the R1 span of 90 to 290 squares.
     - R1 trimmed to 100 nA at k = 1 needs 117.8 squares at ss with rhigh wcs. There two five-bit codes differ by 5.75 % in current, and for a die whose R1 lies within 10 % of that value the nearest code can be 2.96 % off. Six bits keep it at 1.48 %.
     - holds
     - For any die whose R1 lies within 10 % of a corner's value, the nearest code is within 2 % of 100 nA, which six binary R1 bits over the same span give. Not built yet, row ``mesabias:review:r1_code_step``.
   * - 3
     - The start-up row can pass when the reference never starts, because its DC value can be the zero state.
     - The bare core has no start-up circuit and no OTA, and ngspice finds its live point at 27 and 125 °C both without a nodeset and with a nodeset at the zero state. The case cannot be run before the start-up circuit is drawn. It holds on reading, because the error of the plan compares iout with a DC value that nothing requires to be the live one.
     - holds on reading, not simulated
     - The DC value of the start-up bench is solved from a live start (a nodeset on vg) and the row fails unless it lies in the current range of that code and corner. A fault with the start-up gate tied to vdd must fail the row. Not built yet, row ``mesabias:review:startup_live_dc``.

The mirror bench of the primitives adds to case 1. A 1:4 ratio of 2 um by 2 um sg13_hv_nmos units at 100 nA has a signed spread of 9.90 % over 40 mismatch samples on its extracted netlist (``doc/primitives.rst``), which is 8.9 % for one unit. M3 and M4 drawn from 15 and 16 such units would give k a spread of about 3 %, or 0.03, which the table of case 1 turns into drift of the same order as the M2 offset. The study ``studies/mirror_matching`` gives 0.92 % for the same ratio with units of 10 um by 20 um at a gate voltage of 0.58 V, which would bring the spread of k to about 0.3 %. These estimates of k were not simulated on the core.

The zero-state runs of case 3 also show that the operating point at 125 °C moves by 0.07 % with the starting point under the default tolerances of ngspice, which is about 4 ppm/K of box coefficient.
