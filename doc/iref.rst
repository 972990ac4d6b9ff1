Current reference
=================

``iref`` sinks a trimmed 100 nA at ``iout`` from a supply of 2.5 to 3.6 V over -40 to 125 °C. It is the delta-VGS loop of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm Bulk CMOS Technology" (Sections II and III) drawn as the complementary circuit, with the sizes and the trim plan of the sizing study (``doc/sizing.rst``). The schematic is ``cells/iref/iref.sch``, drawn in xschem with the kit's symbols, and ``make netlists`` writes its netlist, which is committed as ``cells/iref/iref.spice`` and compared with a fresh one by ``signoff run signoff/iref.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 2.5 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - iout
     - output
     - sinks the reference current
   * - trim[5:0]
     - input
     - R1 code, 0 or vdd; a 1 shorts its segment and raises the current
   * - trim[10:6]
     - input
     - k code, 0 or vdd; a 1 adds its device to M3 and raises the current

Code 0 gives the largest R1, the smallest k and the lowest current. The benches apply the power-on code 1065 (k code 16, R1 code 41), the code of the typical die of the sizing study.

Circuit
-------

M1 (sg13_hv_pmos, 200 um by 5 um in 20 fingers) is diode connected from vdd to x, and M2 (32 um by 0.8 um in four fingers) carries the current from src, the foot of R1, into y. R1 is 46 fixed rhigh units and six binary segments of 1 to 32 units, each unit 1 um wide and 1.89 um long, with the segments at the vdd end. Each segment is shorted by an sg13_hv_pmos switch of 40 um by 0.45 um whose gate is the complement of its bit. M4 is an sg13_hv_nmos of 40 um by 10 um in 16 fingers on y, M3 is its equal on x, and the five k devices in parallel with M3 are fingers of 2.5 um by 10 um (bit 0 eight in series, bit 1 four, bit 2 two, bit 3 one, bit 4 two in parallel). Each k device has its gate passed to vg by an NMOS switch and pulled to vss by a second one. The complements of the eleven bits come from inverters of the same devices. The output copy MO equals M4.

The OTA is a symmetrical OTA with an NMOS input pair (10 um by 2 um), y on the non-inverting side. Its tail is an NMOS of 5 um by 10 um in two fingers on vg, so it carries about 12.5 nA, half the 25 nA of the plan, because the full tail left 43 degrees at ff, -40 °C and code 2047. The PMOS loads and the NMOS mirror are 2 um by 2 um, small enough that the mirror poles lie well above the crossover. A cap_cmim Cc of 1.0 pF runs from vg to y, Cx of 5.0 pF from x to vdd and C1 of 0.15 pF from vg to vss. No nulling resistor is needed.

The start-up device (sg13_hv_pmos, 0.5 um by 20 um) injects into vg while its gate su is low. The sense device (2 um by 2 um, gate on x) pulls su to vdd once M1 carries current, and an NMOS of 10 um by 1 um with its gate on vss pulls su down by its leakage while the sense device is off. A cap_cmim of 0.34 pF holds su low while the supply ramps, because the coupling of the start-up device's gate otherwise lifted su to about 70 % of vdd and the reference stayed off at -40 °C.

Operating point
---------------

The table is made by ``python -m mesabias.operating`` with the power-on code at 27 °C and the corner's supply. The region is weak where VGS lies below the model's threshold, and saturated where VDS exceeds the model's saturation voltage. Equation 7 is evaluated with the thresholds of M1 and M2 at the operating point, the slope factor of the sizing study and k as the ratio of the currents of M1 and M2, and ``tests/test_iref.py`` requires it within 10 % of I R1 at every corner and repeats the tt column. The same run solves a second operating point at 3.6 V for every corner and gives the largest terminal voltages of each device in the last table. All three tables come from the run whose date and commit are stated in their first line.

.. include:: iref_op.rst

The kit gives two figures for the thick oxide. Its README ("IHP Open Source PDK", section "SG13G2 Process Node") describes "a thick oxide for a 3.3 V supply voltage". Its PSP 103.6 model parameters (library SG13G2_dev, revision 210511, section "High Voltage (hv) MOS Transistors") give sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp, the models of sg13_hv_nmos and sg13_hv_pmos, VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V and VDB_MAX and VSB_MAX of 1.6 V. The card switches its own check of these figures off (SWSOA = 0), and the header of the same section states a maximum drain-source voltage of 3.3. The project takes the 3.3 V supply of the README as the rating. The card's 1.6 V cannot be a rating at that supply, because an off NMOS with its drain at vdd already holds 3.3 V across its drain junction. Both figures are marked in the table.

At 3.6 V and the power-on code, the inverters, the k switches, the R1 switches that are on and the start-up pull-down hold the full 3.6 V across gate and channel or across drain and source, 0.3 V over the rating. M3, M4, MO, the k devices on x, the OTA and the start-up device reach 3.01 to 3.16 V at ff, over the card's 3.0 V but under the rating. VDB or VSB exceeds the card's 1.6 V in 27 of the 72 devices, by up to 2.0 V. These misses are listed in ``signoff/pending``.

Loop and start-up
-----------------

Bench ``loop`` (``mesabias/benches/loop.py``) breaks the loop at vg by Middlebrook's double injection between the OTA's output devices and the rest of vg, on the netlist that signoff supplies, and prints ``phase_margin_deg`` for code 0 and code 2047. For each code a first run follows the live state from 27 °C to the run's temperature by a DC sweep of temperature in steps of 1 K, from nodesets on vg, x, y, src and su, and the loop run sets a nodeset on every net of the cell at the end of that sweep (Layout, operating point of the extracted netlist). Bench ``startup`` (``mesabias/benches/startup.py``) ramps the supply and the trim pins over 1 ms with the power-on code and prints ``error_pct``, the largest deviation of the iout current over 2.0 to 2.2 ms from its DC value at the same code, corner, supply and temperature. The DC value is the end of the same sweep of temperature from 27 °C, and its first point is the 27 °C current. The DC value counts as live only when it lies within 10 % of the 27 °C current, the 27 °C current lies within 60 to 160 nA, and the start-up gate su ends within 0.2 V of vdd. Otherwise the error is taken against the 27 °C current clamped into that range and counts as at least 100 %, as does a DC value that cannot be solved. Because the band comes from the run itself and not from a table of corner names, the bench runs at any corner that a configuration or a crossing run names. Besides ``error_pct`` the bench prints ``startup_gate_v``, ``iout_dc_na``, the 27 °C current ``iout_live_na`` and whether each condition held.

The range is set by the 27 °C current of the power-on code at the five corners and the crossings ss_bcs and ff_wcs, each at 2.5 and 3.6 V, solved by the bench's DC run on the schematic at commit 2d0aa17. It ran from 69.5 nA (ss, 3.6 V) to 148.1 nA (ff, 2.5 V), and ``tests/test_startup.py`` repeats these two cases and requires each to lie at least 5 % inside the range. The zero state leaks below 1 nA, and with the start-up gate tied to vss the 27 °C current is 8.6 to 23.6 uA, so both lie far outside.

Every bench loads iout with a diode-connected sg13_hv_pmos of 40 um by 10 um to vdd.

``signoff run signoff/iref.toml`` on the schematic at commit 29aaec8, at the five corners, at -40 and 125 °C and at 2.5 and 3.6 V:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - stability
     - at least 45 degrees
     - 54.3 degrees (range 54.3 to 70.8)
     - ff, -40 °C, 2.5 V, code 2047
   * - startup
     - at most 2 %
     - 0.00014 %
     - ff, -40 °C, 3.6 V

The deliberate test bugs of ``tests/faults/`` are run by the same command. The capacitors cut to 0.1 pF fail the stability row (21.8 degrees at worst), and the start-up gate tied to vss or to vdd fails the start-up row. With the band of the 27 °C current, the start-up bench alone on a patched copy of the schematic (commit 2d0aa17, the five corners at -40 and 125 °C and at 2.5 and 3.6 V) gave at least 4100 % for the gate tied to vss in every case. The gate tied to vdd gave 100 % in 18 cases, while at ff and sf at 125 °C and 3.6 V leakage alone started the reference and the row was met. The capacitor cut does not fail the start-up row, because the loop stays stable with 22 to 55 degrees and the output settles well within 1 ms. ``tests/test_iref.py`` holds that case as an expected failure, and it is listed in ``signoff/pending``.

A loop run must report 1, 321 and 321 data rows for its operating point and its two AC analyses, and fails on an aborted analysis or on any of ngspice's error lines. A singular matrix alone is not a failure. ngspice warns of one when a pivot falls below its absolute tolerance (pivtol, 1e-13 by default) during the first Newton iterations of the operating point, then converges by gmin stepping. This was seen with two netlist changes that leave the loop alone (runs outside CI on 2026-12-24 at commit 2d0aa17, code 2047). With one k device (bit 3) held off, at fs, -40 °C and 2.5 V, the warning named the two internal nodes of the kit's resistor model in one unit of the fixed part of R1. With the fixed part shortened to 40 units, at sf, 125 °C and 3.6 V, it named a node inside the 4-unit segment, which its closed switch shorts at that code. No node floats. The warning goes with pivtol at 1e-18 (k device) or 1e-20 (R1), or with pivrel at 1e-2, and the operating point is the same (143.02 and 221.70 nA) with and without it. The bench then gave 58.41 and 58.22 degrees. Extraction changes the netlist in many such small ways, which is why the bench does not stop on the warning. Since the bench sets every net from the state that it followed from 27 °C, neither change brings the warning any more, and ``tests/test_loop_bench.py`` runs both and requires the same margins within 0.05 degrees.

The probe is compared in ``tests/test_iref.py`` with a hand calculation at tt, 27 °C and 3.3 V. The OTA's gm over 2π Cc gives the unity-gain frequency, and the crossover is where the gain falls to one with the poles at x (gm of M1 against Cx and the gate capacitance of M1 and the OTA input) and at the OTA's mirror node. Cc and Cx are taken from the drawn sizes of the netlist with the kit's typical 1.5 fF/um2 and 0.04 fF/um, and gm and the gate capacitances from an operating point. The hand figures are 28.9 kHz and 65.7 degrees, and the probe gives 24.9 kHz and 63.1 degrees (``make test`` on 2026-12-24, at the power-on code). The crossover must lie within 25 % of the hand figure and the margin within 10 degrees. The hand figure leaves out the signal that reaches the OTA's other input through x and the current of M2 into y, which take the 13 % off the crossover. A Cc of half or twice its area moves the probe's crossover to 45.7 and 13.9 kHz, ratios of 1.58 and 0.48, and both cases are tests that must fail the comparison. The margin must also lie within 15 degrees of the 58.3 degrees that the sizing study gave with its stand-in OTA.

C1 is not needed by the loop. The gates of M3, M4, MO and the OTA tail load vg with 1.77 pF at tt and 27 °C and 2.34 pF at ff and -40 °C besides Cc, so the 0.15 pF of C1 adds less than a tenth. A study script run outside CI on 2026-12-24 at commit 2d0aa17 compared the schematic netlist with a copy that lacks C1. The loop bench ran at the five corners and the crossings ss_bcs and ff_wcs, at -40, 27 and 125 °C and at 2.5 and 3.6 V, with codes 0 and 2047 in each of the 42 cases. Without C1 the margin of every case and code was 0.46 to 0.68 degrees higher and the crossover 0.6 to 1.2 % higher. The other figures were taken at tt, 27 °C and 3.3 V with the power-on code and at ff, -40 °C and 2.5 V, the case of least margin. The supply gain is the AC current in vload per volt on vdd relative to the DC current, with the trim pins at 1 following vdd. A code step switches the trim pins in 10 ns at the live operating point, and settling is counted until iout stays within 1 % of its value at the end of the run, 1 to 1.2 ms after the event. The transients used Gear integration, because the trapezoidal rule left a ringing of about 1 % on i(vload) after a code step.

.. list-table::
   :header-rows: 1

   * - figure
     - case
     - with C1
     - without C1
   * - least phase margin, crossover
     - ff, -40 °C, 2.5 V, code 2047
     - 54.27 degrees, 79.3 kHz
     - 54.81 degrees, 79.8 kHz
   * - range of margin, of crossover
     - all 42 cases, both codes
     - 54.27 to 70.75 degrees, 3.9 to 80.9 kHz
     - 54.81 to 71.26 degrees, 3.9 to 81.4 kHz
   * - supply gain, peak up to 1 MHz
     - tt
     - 10.40 dB at 32 kHz
     - 10.38 dB at 32 kHz
   * - supply gain, peak up to 1 MHz
     - ff, code 2047
     - 12.06 dB at 100 kHz
     - 12.03 dB at 100 kHz
   * - supply gain, peak up to 100 MHz
     - tt
     - 37.6 dB at 100 MHz
     - 37.5 dB at 100 MHz
   * - ``error_pct`` of bench ``startup``
     - tt, ff
     - 2.0e-5 %, 7.0e-5 %
     - 6.0e-5 %, 7.0e-5 %
   * - 1 ms ramp, overshoot and settling after the ramp
     - tt
     - 0.47 %, 13 us
     - 0.44 %, 12 us
   * - 1 ms ramp, overshoot and settling after the ramp
     - ff
     - 0.35 %, 4 us
     - 0.32 %, 3 us
   * - 1 us supply step, peak of vg and settling
     - tt
     - 0.824 V, 315 us
     - 0.825 V, 314 us
   * - 1 us supply step, peak of vg and settling
     - ff
     - 0.763 V, 137 us
     - 0.764 V, 136 us
   * - code 1065 to 1087 (R1 code 41 to 63), overshoot of vg and settling
     - tt
     - 1.5 mV, 18.6 us
     - 1.5 mV, 18.4 us
   * - code 1065 to 1129 (k code 16 to 17), dip of vg, least iout, settling
     - tt
     - 95 mV, 9.7 nA, 34 us
     - 102 mV, 8.1 nA, 34 us
   * - code 1065 to 1129 (k code 16 to 17), dip of vg, least iout, settling
     - ff
     - 79 mV, 13.0 nA, 23 us
     - 85 mV, 10.6 nA, 23 us
   * - code 0 to 2047, dip of vg and settling
     - tt
     - 287 mV, 116 us
     - 301 mV, 110 us
   * - code 2047 to 0, dip of vg and settling
     - tt
     - 88 mV, 52 us
     - 99 mV, 35 us
   * - line sensitivity and supply current after trim (bench ``supply``)
     - tt
     - 0.171 %/V, 239.6 nA
     - 0.171 %/V, 239.6 nA

Above 1 MHz the supply gain rises by 20 dB a decade. It is the current into about 12 fF at iout, which follows vdd through the diode load of the bench. When a k switch closes, the gate of its k device shares charge with vg, so iout falls to about a tenth, recovers over about 10 us and overshoots by about 20 % before it settles. C1 makes the dip of vg at a k code step 5 to 30 % smaller and leaves the settling time the same or longer. C1 costs about half a degree of margin, and apart from the code steps it moves no figure by more than 0.4 dB, 1 mV on vg, 0.05 % of iout or 2 us of settling. No row of the specification fails without C1, and the removal is listed in ``signoff/pending``.

The loop-breaking sweep in ``tests/test_iref.py`` drives vg from a source inside a copy of the cell and reads the current that the OTA returns into vg. The source ramps from 1.2 V down to 0 over 1e4 s in a transient run, read at 481 points (2.5 mV apart). At every corner and at -40, 27 and 125 °C the returned current changes sign once above the leakage of the zero state, and at 27 °C that point lies within 2 mV of vg in the table above with the iout current within 3 %. A case fails if any point gives a negative iout, which no sinking output can, or if ngspice reaches the first point only by its transient fallback.

The sweep was a DC sweep before, and it failed in two ways, both at the start-up gate's switching point (vg between 0.1 and 0.24 V, where the sense device turns off and the gate swings across the supply at currents of picoamperes). Newton's method, gmin stepping and source stepping all failed there, and the transient operating point that ngspice then took was no solution: the same vg solved alone gave iout of -1.55 uA at tt and -40 °C, against 0.1 pA on the ramp. At tt and -40 °C the sweep had also stopped on a singular matrix at the nodes of one rhigh unit of R1. Raising itl1 and itl2 to 1000, gminsteps to 50, a tighter reltol or a smaller step did not remove these points, and rshunt removed most of them only by moving the current (by 40 % at 1e10 Ohm). On the ramp no point needs the fallback. Its crossings matched those of the DC sweep within 0.1 mV at all 15 cases, and a ramp of 1e3 s moved them by up to 1.7 mV and the current there by up to 4.6 %, so 1e4 s is used (runs outside CI on 2026-12-24, on the schematic netlist of commit 2d0aa17).

Trim
----

The trim search (``mesabias/trim.py``) works on one die at a time and aims at the current in iout. It first finds the R1 code nearest 100 nA at k code 16, by bisection on the rising current at 27 °C and the run's supply. At that R1 code it looks for the k code of smallest box coefficient, and then finds the R1 code nearest 100 nA at that k code by a second bisection. A temperature sweep of the final code gives the coefficient that is reported. A result whose current lies more than 2 % from 100 nA is reported with its code and current as a failure of the search.

The k codes are bracketed by golden-section steps down to four codes, and every code within two of that bracket is then swept. The window grows while its best code lies on its edge. The bracketing alone would rely on the order of k over the codes, which mismatch can break at a carry: the sigma of the k difference between the largest k device and the sum of the smaller ones is 0.0041 against a step of 0.0078 (``doc/sizing.rst``), so three sigma exceed one step. ``tests/test_trim.py`` checks that the bracketing picks the code of the full 32-code scan on made-up maps in order and with the carries at bits 3 and 4 broken, for 130 positions of the best k across and beyond the range.

Each sweep that chooses k runs in ten steps each way from 27 °C (6.7 K down to -40 °C and 9.8 K up to 125 °C). The reported coefficient comes from a sweep in 1 K steps. A search is limited to 50 simulations, where an operating point and a temperature sweep count as one each, and stops with an error beyond that.

The whole search of a die runs in one ngspice process in pipe mode (``spice.Session``), so that a mismatch sample keeps the draws made when its deck was loaded. Each trim pin is a controlled source of gain 0 or 1 from vdd, so the pins follow a supply sweep, and the cell's vdd pin has a source of its own, so the supply current excludes the output current drawn through the load. The deck carries nodesets for vg, x, y, src and the start-up gate at the live state and a reltol of 1e-6. Without the nodesets every operating point went through gmin stepping (about 0.28 s each, against 0.02 s), and with them alone at the default reltol the current stopped 3e-4 short of the gmin-stepped value. Every point of every analysis must carry a live current with the start-up device off, or the run fails, and an operating point that ngspice reaches only by its transient fallback fails the session. The supply bench trims in one session and sweeps the supply in a second, whose nodesets hold every net at the live state of the trimmed code followed from 27 °C to the run's temperature.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - rows
   * - ``trim`` (``mesabias/benches/trim.py``)
     - ``iref_na``, ``tc_ppm`` and the chosen ``code``, with ``k_code`` and ``r1_code``
     - iref_typical, tc, search, mismatch, tc_mismatch
   * - ``supply`` (``mesabias/benches/supply.py``)
     - ``line_pct_per_v`` by equation 15 from 2.5 to 3.6 V at the run's temperature, ``idd_na`` at the run's supply
     - line, supply_current

The supply bench trims at 27 °C and the run's supply, then sweeps the supply from the run's supply down to 2.5 V and up to 3.6 V in 50 mV steps at the run's temperature. The supply current is that of the cell's vdd pin at the run's supply.

Trimmed figures
---------------

``signoff run signoff/iref.toml`` on the schematic at commit c469f5d gave the figures below. The line sensitivity is the largest of -40, 27 and 125 °C at the corner's supply, and the supply current the range over the same temperatures at 3.3 V.

.. list-table::
   :header-rows: 1

   * - corner
     - code (k, R1)
     - iout (nA)
     - box coefficient (ppm/K)
     - line sensitivity (%/V)
     - supply current (nA)
   * - tt
     - 1066 (16, 42)
     - 100.73
     - 99.9
     - 0.327 at 125 °C
     - 236.2 to 239.6
   * - ss
     - 1339 (20, 59)
     - 99.08
     - 102.4
     - 0.284 at 125 °C
     - 235.3 to 238.6
   * - ff
     - 717 (11, 13)
     - 99.73
     - 92.1
     - 0.424 at 125 °C
     - 230.4 to 233.7
   * - sf
     - 871 (13, 39)
     - 99.97
     - 98.7
     - 0.360 at 125 °C
     - 232.4 to 235.4
   * - fs
     - 1197 (18, 45)
     - 100.60
     - 89.6
     - 0.311 at 125 °C
     - 237.8 to 240.8

The limits are 98 to 102 nA (iref_typical at tt, search at every corner), 200 ppm/K, 2 %/V and 600 nA. The worst cases are 99.08 nA at ss, 102.4 ppm/K at ss, 0.424 %/V at ff and 125 °C and 240.8 nA at fs and 27 °C. The supply current is close to (1 + k) times the current of R1 plus twice the OTA tail, about 236 nA at tt, and ``tests/test_iref_trim.py`` holds the bench figure within 3 % of the sum of the currents of M1, M2 and twice the tail from a separate operating point.

The 40 mismatch samples at tt (rows mismatch and tc_mismatch, seeds 1 to 40 of signoff) trim to 99.21 to 100.79 nA, and their box coefficients run from 79.3 ppm/K (sample 12) to 114.0 ppm/K (sample 22). The trimmed Monte Carlo of the sizing study, with the held core and the stand-in OTA, gave 82.9 to 105.9 ppm/K.

A trimmed die is characterised at 27 °C for its current and at -40 and 125 °C as well for its k code, so the trim of a real die needs the current at those three temperatures at least.

``tests/test_iref_trim.py`` compares each kind of figure once with a second simulation at tt and the power-on code: the current with a batch operating point and with the operating-point table, the current at eight temperatures from -40 to 125 °C with fresh operating points (within 1e-4) and the box coefficient of those eight points with that of the 1 K sweep (within 2 ppm/K), and the current and supply current at 2.5, 3.3 and 3.6 V with fresh operating points.

Coverage, code map and search time
----------------------------------

The coverage table of the sizing study is repeated on the schematic, with the drawn OTA, start-up and switches, by ``python -m mesabias.trim_report``. Each case is trimmed by the search of the trim bench.

.. include:: iref_trim.rst

The worst case of the table is -0.92 % (ss, nominal die) for the current and 109.2 ppm/K (ff with rhigh wcs, plus die) for the coefficient. The die at minus three sigma at ss uses R1 code 63, the end of the range, as it did in the sizing study.

The spare range of a case is the distance of its R1 code from 0 and 63 and of its k code from 0 and 31, whichever is less. The report requires at least 3 R1 codes and 2 k codes in every case of the table. Three sigma of offset moves the chosen code by 4 to 7 R1 codes and 3 to 4 k codes, so a die at four sigma needs about two R1 codes and one or two k codes beyond the table, and one more R1 code is kept for the drawn R1, whose resistance the schematic table cannot show. ``python -m mesabias.trim_report --spare doc/iref_trim.json`` checks a saved table alone and exits 1 when it misses a limit or cannot read the table.

The design misses the R1 limit. The die at minus three sigma at ss takes R1 code 63 and has no code to spare, while the die at plus three sigma at ff keeps 7 R1 codes and every case keeps at least 7 k codes. The run of the report with the fixed part of R1 at 43 units instead of 46, outside CI on 2026-12-24 on the schematic netlist of commit 2d0aa17, trimmed all 21 cases within 0.80 % of 100 nA and at most 109.3 ppm/K and left 3 R1 codes at ss minus and 4 at ff plus, which keeps both limits. The fixed part is not changed before the layout, and the miss is listed in ``signoff/pending``. With the fixed part shortened to 40 units (``tests/cases/r1_fixed_40_units.patch``), ``tests/test_spare_range.py`` runs the report's 21 cases and requires the die at plus three sigma at ff to fall below 3 spare R1 codes, where the design keeps 7. The check alone cannot tell that case from the design, because both miss the limit at present.

A search takes 17 to 23 simulations, 28 to 34 ngspice analyses and about 400 DC points, and 1.9 to 3.2 s on one core on the schematic (``python -m mesabias.trim_report`` at commit a9ff4c2), of which about 0.3 s is the loading of the deck. The plan allows 15 s on one core on the extracted netlist, so the extraction may slow each analysis by a factor of about five.

Run times
---------

The times below are those of ``signoff sim signoff/iref.toml BENCH -j 1``, once with ``--schematic`` and once on the extracted netlist, each pinned to one core of its own (``taskset -c N``) at commit fb3b88d, with other runs on the remaining cores. ``signoff sim`` runs the 27 °C point of the tc and search rows and the 3.3 V point of the supply current apart from the corner's own run, so it counts more runs than ``signoff run`` makes.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - schematic, one core (s)
     - extracted, one core (s)
     - per run, schematic (s)
     - per run, extracted (s)
     - extracted over schematic
   * - trim (5 corners twice and 40 samples)
     - 50
     - 108.5
     - 180.3
     - 2.17
     - 3.61
     - 1.66
   * - supply (5 corners at 3 temperatures, at the corner's supply and at 3.3 V)
     - 30
     - 93.6
     - 84.9
     - 3.12
     - 2.83
     - 0.91
   * - startup (5 corners, 2 temperatures, 2 supplies)
     - 20
     - 25.8
     - 34.6
     - 1.29
     - 1.73
     - 1.34
   * - loop (5 corners, 2 temperatures, 2 supplies, codes 0 and 2047 in each run)
     - 20
     - 46.4
     - 54.9
     - 2.32
     - 2.74
     - 1.18

Every bench stays within twice its time on the schematic. Three changes of the benches brought them there (Layout, operating point of the extracted netlist). At commit ad6187a, whose DC runs kept the wiring capacitors and whose start-up ramp ran with the sparse solver, the start-up bench took 110.2 s and the supply bench 296.9 s on the extracted netlist, 4.5 and 3.6 times their times on the schematic, and 35 trim runs took 10.5 minutes before the run was stopped. The trim search on the extracted netlist now takes about 3.0 s at tt (17 simulations, 28 analyses, 393 DC points), against 1.5 s on the schematic.

The fault entries run their rows again on their own extracted layouts: the S3/S4 and R1 faults seven trim runs, the capacitor cut 20 loop runs and the two start-up faults 20 start-up runs each. On two cores (``taskset -c 0,1``) ``signoff run signoff/iref.toml`` took 5 minutes 19 s at commit fb3b88d, of which 216 s for the rows and 103 s for the six fault entries.

Faults
------

Each fault is a patch of the schematic and its committed netlist, and where a group generator does not follow the netlist by reading it, of the generator too. Signoff applies the patch to a copy of the project, rebuilds ``build/gds/iref.gds`` there with ``make build/gds/iref.gds``, extracts the faulted layout and runs the row that the fault must break. Each was run by ``signoff run signoff/iref.toml`` at commit fb3b88d on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - fails
   * - ``compensation_cut_stability``
     - Cc, Cx and C1 cut to 0.1 pF each, in the schematic and in the capacitor group's units (``tests/faults/compensation_cut.patch``)
     - stability, 19.35 degrees at ff, -40 °C and 2.5 V, 33 of 40 values under 45
   * - ``startup_gate_vss``
     - the start-up gate tied to vss, in the schematic and by a riser from its bus to the ptap ring in the switch group (``tests/faults/startup_gate_vss.patch``)
     - startup, 4135 to 17947 % in all 20 cases
   * - ``startup_gate_vdd``
     - the start-up gate tied to vdd, in the schematic, which the switch group follows (``tests/faults/startup_gate_vdd.patch``)
     - startup, 100 % in 13 of 20 cases
   * - ``s3s4_times_four``
     - M3 four times wider, which the mirror group follows (``tests/faults/s3s4_times_four.patch``)
     - tc, 3969.5 to 4068.4 ppm/K at the five corners
   * - ``s3s4_times_four_current``
     - the same patch
     - iref_typical, 174.7 nA
   * - ``r1_half_width``
     - R1 and its segments at half their width, which the resistor group follows (``tests/faults/r1_half_width.patch``)
     - iref_typical, 67.4 nA with R1 code 63 (code 1151)

R1 at half width keeps its temperature coefficient, and the search still finds k code 17 at 105.7 ppm/K, so that fault has no entry on the tc row. With the start-up gate on vdd, leakage alone starts the reference in 7 of the 20 cases, and the row fails on the other 13.

Floorplan
---------

The layout is drawn in groups, each a sample cell of ``signoff/primitives.toml`` with its own schematic, and the top cell will only place and wire them. The schematic of each new group is written from ``cells/iref/iref.spice`` by ``python -m mesabias.blocks.iref_groups``, which puts every device of the reference in exactly one group and makes the nets that leave a group its ports, so LVS of a group holds its layout to the sizes of the reference. The group generators read the sizes from the same netlist through its ``length`` and ``count``, which refuse a missing size, a length without its unit (u or n) and a count that is no whole number. The core pair is the sample ``pair_core``, whose units already have the sizes of M1 and M2. Every group passed drc, lvs and pex in ``signoff run signoff/primitives.toml`` of ``.ci/run`` at commit a848e9b, which also gave the areas below (each the bounding box of the cell, rings included).

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - generator
     - width by height (um)
     - area (um2)
     - budget (um2)
   * - ``iref_mirror``
     - M3, M4, MO, MT, the five k devices
     - ``mesabias/blocks/iref_mirror.py``
     - 313.6 by 30.4
     - 9541.4
     - 12000
   * - ``pair_core``
     - M1, M2
     - ``mesabias/samples.py``
     - 87.8 by 32.2
     - 2826.4
     - 3000
   * - ``iref_ota``
     - MA, MB, MPA to MPD, MNC, MND
     - ``mesabias/blocks/iref_ota.py``
     - 28.7 by 34.4
     - 988.7
     - 1000
   * - ``iref_resistor``
     - R1: XRF, XRS0 to XRS5
     - ``mesabias/blocks/iref_resistor.py``
     - 181.5 by 13.7
     - 2489.6
     - 2500
   * - ``iref_switches``
     - MS, MIP, MIN, MKP, MKN, MSE, MSU, MSD, CSU
     - ``mesabias/blocks/iref_switches.py``
     - 75.5 by 44.5
     - 3364.0
     - 2500
   * - ``iref_capacitors``
     - Cx, Cc, C1
     - ``mesabias/blocks/iref_capacitors.py``
     - 88.4 by 55.3
     - 4892.1
     - 5000
   * - groups
     -
     -
     -
     - 24102.2
     - 26000
   * - routing, supply ring
     -
     -
     -
     - not drawn yet
     - 3000

The groups take 24102 um2 against 26000 um2, which leaves 4898 um2 of the 29000 um2 budget for the wiring and the supply ring of the top cell, and 15898 um2 under the stretch row of 40000 um2. The switch group is 864 um2 (35 %) over its 2500 um2. Its NMOS pull-down of the start-up gate (10 um by 1 um) is one finger as tall as ten inverter devices, so it sits in a ptap ring of its own (about 11 um by 16 um). The start-up capacitor (15 um by 15 um) stands beside the rows, the k gate switches take their gates from five of the inverters, so their trim and complement buses nest over about ten tracks, and the complements of the R1 bits cross from the inverters to the switch gates in a channel of five more tracks. The capacitors are drawn beside the devices. The kit's deck allows a cap_cmim over active devices, gates, wiring and rings (``doc/primitives.rst``, MIM over devices), so the top cell may place them over other groups and save up to their 4892 um2.

The long groups set the shape of the top cell. The mirror is a strip of 313.6 um, because its 67 units of 10 um length sit in three device rows, and the resistor is one row of 111 units. The switches face the mirror with kg[0] to kg[4] and the resistor with r1 to r6, and the trim pins leave the switch group in order along its lower edge.

The groups already load the high-impedance nodes before any routing of the top cell. Their extracted netlists of ``.ci/run`` at commit a848e9b put 172.1 fF on y (74.4 fF of it to vg), 396.1 fF on vg and 323.0 fF on x, most of it on the buses of the mirror group, whose M4 and M3 units spread over two rows of 280 um. ``studies/group_wiring/group_wiring.py`` adds every wiring capacitance of the groups to the schematic and runs the loop bench at code 2047. At ff, -40 °C and 2.5 V the margin falls from 54.27 to 50.24 degrees with the groups' wiring, and to 46.96 degrees with twice that wiring, which stands for routing of the top cell as large again (``studies/group_wiring/README.md``). The stability row therefore leaves room for routing of the top cell of about the groups' own wiring on y and vg, and the routing of step 8 must keep the y and vg wires short, as the layout plan requires.

.. figure:: pictures/iref_mirror.png

   ``iref_mirror``: M3, M4, MO and MT in the two lower rows, the k devices in the top row, with a tie row between each two rows.

.. figure:: pictures/pair_core.png

   ``pair_core``: twenty units of M1 around four of M2 in each of two rows.

.. figure:: pictures/iref_ota.png

   ``iref_ota``: the input pair in two rows with the NMOS mirror above it in one ptap ring, and the PMOS loads in an ntap ring on top.

.. figure:: pictures/iref_resistor.png

   ``iref_resistor``: 109 rhigh units and two dummies in one row, with the Metal2 pins of the taps across the ring.

.. figure:: pictures/iref_switches.png

   ``iref_switches``: the R1 switches and the inverter PMOS in the ntap ring, the inverter NMOS and k gate switches in the ptap ring below, the start-up pull-down in its own ring and the start-up capacitor on the right.

.. figure:: pictures/iref_capacitors.png

   ``iref_capacitors``: Cx in two units below, Cc in five units and C1 above, with the pins of each block on its left.

Layout
------

``mesabias/blocks/iref.py`` draws the top cell ``iref`` (``python -m mesabias.blocks.iref build/gds/iref.gds``, a step of ``make``) from the six groups and the helpers of ``mesabias/routing.py``. The top cell holds only the groups, the wiring and the supply rings. Metal1 and Metal2 stay inside the groups, Metal3 runs vertically and Metal4 horizontally between them, and ``tests/test_iref_block.py`` requires both, the pins at the edge and the trim pins in order.

The mirror group lies along the bottom, mirrored so that its pins face up. Above it a channel of thirteen tracks of 0.8 um carries the trim nets to the left edge and kg[0] to kg[4], vg, x, y and the tail to their groups. The band above the channel holds, from left to right, the switches, the core pair, the OTA and the capacitors, with 5 um columns between the capacitor blocks for vg, x, y and vdd. The resistor lies over the switches, the pair and the OTA, with its own channel for r1 to r6 and src. A vss ring closes around the groups and a vdd ring around it, each on Metal3 at the sides and Metal4 at the top and bottom with Via3 in the corners. trim[0] to trim[10] leave on Metal4 in order along the left edge, vss on Metal4 and vdd on Metal3 at the left, and iout on Metal4 at the right. ``tests/test_iref_block.py`` also requires that y, vg, x and src run on Metal3 or Metal4 nowhere within 2 um of a trim net or its complement over more than 1 um.

.. figure:: pictures/iref.png

   ``iref``: the mirror at the bottom, the channel, then the switches, the core pair, the OTA and the capacitors, the resistor at the top left, inside the vss and vdd rings.

The top cell is 323.8 um by 115.7 um, 37461 um2 (``iref.area_um2`` of ``signoff run signoff/iref.toml`` at commit fb3b88d). That meets the stretch row of at most 40000 um2 and misses the plan's budget of about 29000 um2 by 8461 um2, which ``signoff/pending`` lists. The groups take 24102 um2 and the channels, the gaps and the two rings the rest. The mirror sets the width: at 313.6 um plus the rings, 29000 um2 leaves 89.5 um of height, while the mirror, the capacitor group and the resistor alone stack 99.4 um. Meeting the budget needs the capacitors over other groups, which the kit's deck allows (Floorplan), or a mirror of another shape.

``signoff run signoff/iref.toml`` at commit fb3b88d passed drc, lvs and pex on ``iref`` (185 devices and 14 ports in LVS). ``make check`` runs the ring check with ``--each`` on the top cell, and the centroid check on the flattened top cell for M3, M4, MO and MT of the mirror on vg, for M1 and M2 of the core pair and for the OTA's input pair, and all pass. The kit's antenna deck (Antenna check of the primitives' manual) found no marker on any of its 31 rules (``make antenna`` at commit fb3b88d).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``python -m mesabias.wiring NETLIST --nets y,vg,x,src`` sums the capacitors of the extracted netlist on each net and names the largest shares. On the netlist that pex wrote in ``signoff run signoff/iref.toml`` at commit fb3b88d:

.. list-table::
   :header-rows: 1

   * - net
     - top cell (fF)
     - largest shares (fF)
     - groups alone (fF)
   * - y
     - 218.9
     - vg 76.9, vss 42.5, iout 27.5
     - 172.1
   * - vg
     - 452.3
     - vss 243.0, y 76.9, x 73.3
     - 396.1
   * - x
     - 381.8
     - vdd 149.7, vg 73.3, vss 56.9
     - 323.0
   * - src
     - 34.2
     - x 12.3, y 11.5, vss 4.3
     -

The groups alone are the figures of their own extracted netlists (Floorplan). The wiring of the top cell adds 46.8 fF on y, 56.2 fF on vg and 58.8 fF on x.

Operating point of the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An op straight at ss, -40 °C, 2.5 V and code 2047 on the extracted netlist, from the nodesets on vg, x, y, src and su or on vg alone, ended at a point with y near 0.01 V, the start-up gate at 1.78 V and iout of 445 nA with KLU or 478 nA with the sparse solver. The schematic at the same point, and at ff, solved the live state from every nodeset tried. Two solvers that disagree by 7 % on iout do not describe one solution, and a transient of 3 ms from that point, with every net of the cell set there, returned to the live state (114.4 nA, the start-up gate at vdd), so the point is not a state that the cell keeps. These runs were made outside CI at commit 6e31119 and are not repeated by a test, because a test has no extracted netlist.

The benches therefore find the live state by following it. A DC sweep of temperature from 27 °C, where every corner's op lands in the live state from the nodesets on vg, x, y, src and su, runs in steps of 1 K to the run's temperature, and its end must be live. The loop bench then sets a nodeset on every net of the cell at that state, except the taps inside R1, whose voltages follow from their ends and on which KLU cannot set a nodeset in the schematic. The start-up bench takes the DC value and the 27 °C current from the same sweep. The supply bench trims as before and sweeps the supply in a second session from the followed state of the trimmed code. The trim search keeps the nodesets on five nets: a nodeset on every net from the power-on code sent the op at code 805 (sf, 27 °C) to ngspice's transient fallback, which a session and the sweep that follows the live state now reject. ``tests/test_live_state.py`` holds the sweep, the reader of its raw file, and the supply sweep from the followed state against the session of five nodesets at ss, -40 °C and 2.5 V (within 1e-5).

Three more changes keep the extracted benches within twice their time on the schematic:

- KLU runs the AC and transient analyses only. The AC sweeps of the loop ran nine times faster with it and gave the same margin, and the start-up ramp at tt, -40 °C and 2.5 V ran in 1.0 s against 7.6 s, with the same current to 3e-7. At fs, 3.3 V and code 1199 and at sf, 3.3 V and code 1055, the op of the trim session with its reltol of 1e-6 failed every gmin and source step with KLU and converged in 0.5 s with the sparse solver.
- The DC runs (the trim and supply sessions, the sweeps that follow the live state and the start-up's DC value) drop the 1594 wiring capacitors of the extraction, which are open at DC. An op and two temperature sweeps at sf took 1.2 s without them and 2.9 s with them, and ``tests/test_live_state.py`` requires the followed state of the schematic with wiring capacitors added on y, vg, x and src to equal that without them within 1 uV on every net.
- The loop, start-up and supply benches merge the fingers that the extraction writes as devices of their own into one device of the same model, length and nets, with the widths, finger counts, junction areas and perimeters added. On the extracted netlist at ff, -40 °C, 2.5 V and code 2047 the loop gave 49.672 degrees with the fingers apart and 49.677 degrees merged, at the same current, and the merged run took 1.4 s against 2.5 s (outside CI at commit 6e31119). ``tests/test_live_state.py`` splits the schematic into fingers and requires the merged netlist to give their current within 1e-4 and their margin within 0.15 degrees (54.13 against 54.05). The trim bench keeps the fingers apart, because each finger of a mismatch sample draws its own width error, which one merged device would draw only once.

Schematic and extracted figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic column is ``signoff sim signoff/iref.toml BENCH --schematic`` at commit fb3b88d, the run of the run times above, and the extracted column ``signoff run signoff/iref.toml`` at commit fb3b88d. Both cover the same corners, temperatures, supplies and 40 samples. The worst figure of each row is given with where it occurred.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
   * - iref_typical
     - 98 to 102 nA
     - 100.728 nA (tt)
     - 100.728 nA (tt)
   * - tc
     - at most 200 ppm/K
     - 102.42 ppm/K (ss)
     - 103.41 ppm/K (ss)
   * - line
     - at most 2 %/V
     - 0.4239 %/V (ff, 125 °C)
     - 0.4245 %/V (ff, 125 °C)
   * - supply_current
     - at most 600 nA
     - 240.84 nA (fs, 27 °C, 3.3 V)
     - 241.79 nA (ss, 27 °C, 3.3 V)
   * - startup
     - at most 2 %
     - 0.0127 % (ss, 125 °C, 3.6 V)
     - 0.0140 % (ss, 125 °C, 3.6 V)
   * - mismatch
     - 97 to 103 nA
     - 99.21 nA (sample 20), 40 from 99.21 to 100.79
     - 100.717 nA (sample 4), 40 from 99.33 to 100.72
   * - tc_mismatch
     - at most 200 ppm/K
     - 113.98 ppm/K (sample 22)
     - 120.51 ppm/K (sample 32)
   * - search
     - 98 to 102 nA
     - 99.082 nA (ss)
     - 99.082 nA (ss)
   * - stability
     - at least 45 degrees
     - 54.27 degrees (ff, -40 °C, 2.5 V, code 2047)
     - 49.68 degrees (ff, -40 °C, 2.5 V, code 2047)
   * - monotonic
     - no step down
     - not built (the trim register)
     - not built
   * - tc_stretch (stretch)
     - at most 50 ppm/K
     - 102.42 ppm/K (ss), missed
     - 103.41 ppm/K (ss), missed
   * - area (stretch)
     - at most 40000 um2
     - 
     - 37461 um2

The stability margin is the one figure that extraction moved by much: from 54.27 to 49.68 degrees at ff, -40 °C, 2.5 V and code 2047, about half of the 9.27 degrees that the schematic kept above the limit. The study of the groups' wiring predicted 50.24 degrees from the groups' capacitance alone (Floorplan), and the top cell's wiring on y and vg adds about 0.6 degrees more. The drop comes from the capacitance on vg and y, which the loop sees at its output and at the OTA's input; the row holds with about 4.7 degrees to spare. The mismatch rows give other samples than the schematic's, because the extraction writes each finger as a device of its own with its own draws: the 40 samples trim within 99.33 to 100.72 nA, and their worst coefficient is 120.51 ppm/K (sample 32) against 113.98 ppm/K. The other rows moved by at most 1 % of their figure, except the start-up error, which went from 0.0127 to 0.0140 % against its limit of 2 %.
