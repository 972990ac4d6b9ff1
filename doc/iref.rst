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
     - sinks the reference current. The line row holds with iout loaded by a diode-connected sg13_hv_pmos to vdd, as in every bench, and fails at 125 °C with iout held at a fixed voltage.
   * - trim[5:0]
     - input
     - R1 code, 0 or vdd, switching within 10 ns as the codes bench drives it; a 1 shorts its segment and raises the current
   * - trim[10:6]
     - input
     - k code, 0 or vdd, switching within 10 ns as the codes bench drives it; a 1 adds its device to M3 and raises the current

Code 0 gives the largest R1, the smallest k and the lowest current. The benches apply the power-on code 1062 (k code 16, R1 code 38), the code that the trim search chooses for the typical die on the schematic (Coverage, code map and search time).

Circuit
-------

M1 (sg13_hv_pmos, 200 um by 5 um in 20 fingers) is diode connected from vdd to x, and M2 (32 um by 0.8 um in four fingers) carries the current from src, the foot of R1, into y. R1 is 42 fixed rhigh units and six binary segments of 1 to 32 units, each unit 1 um wide and 1.89 um long, with the segments at the vdd end. Each segment is shorted by an sg13_hv_pmos switch of 40 um by 0.45 um whose gate is the complement of its bit. M4 is an sg13_hv_nmos of 40 um by 10 um in 16 fingers on y, M3 is its equal on x, and the five k devices in parallel with M3 are fingers of 2.5 um by 10 um (bit 0 eight in series, bit 1 four, bit 2 two, bit 3 one, bit 4 two in parallel). Each k device has its gate passed to vg by an NMOS switch and pulled to vss by a second one. The complements of the eleven bits come from inverters of the same devices. The output copy MO equals M4.

The OTA is a symmetrical OTA with an NMOS input pair (10 um by 2 um), y on the non-inverting side. Its tail is an NMOS of 5 um by 10 um in two fingers on vg, so it carries about 12.5 nA, half the 25 nA of the plan, because the full tail left 43 degrees at ff, -40 °C and code 2047. The PMOS loads and the NMOS mirror are 2 um by 2 um, small enough that the mirror poles lie well above the crossover. A cap_cmim Cc of 1.0 pF runs from vg to yc, and the nulling resistor Rz, 20 rhigh units of 0.5 um by 12.5 um in series (about 0.74 MOhm at 27 °C), from yc to y. Rz is larger than 1/gm of M4 (about 0.3 to 0.4 MOhm), so the zero of Cc lies in the left half plane. Cx of 5.0 pF runs from x to vdd. There is no capacitor from vg to vss (C1, below).

The start-up device, two sg13_hv_pmos units of 0.5 um by 10 um in series with one gate (the PCell's largest length is 10 um), injects into vg while its gate su is low. The sense device (2 um by 2 um, gate on x) pulls su to vdd once M1 carries current, and an NMOS of 10 um by 1 um with its gate on vss pulls su down by its leakage while the sense device is off. A cap_cmim of 0.34 pF holds su low while the supply ramps, because the coupling of the start-up device's gate otherwise lifted su to about 70 % of vdd and the reference stayed off at -40 °C.

Operating point
---------------

The table is made by ``python -m mesabias.operating`` with the power-on code at 27 °C and the corner's supply. The region is weak where VGS lies below the model's threshold, and saturated where VDS exceeds the model's saturation voltage. Equation 7 is evaluated with the thresholds of M1 and M2 at the operating point, the slope factor of the sizing study and k as the ratio of the currents of M1 and M2, and ``tests/test_iref.py`` requires it within 10 % of I R1 at every corner and repeats the tt column. The same run solves a second operating point at 3.6 V for every corner and gives the largest terminal voltages of each device in the last table. All three tables come from the run whose date and commit are stated in their first line.

.. include:: iref_op.rst

The kit gives two figures for the thick oxide. Its README ("IHP Open Source PDK", section "SG13G2 Process Node") describes "a thick oxide for a 3.3 V supply voltage". Its PSP 103.6 model parameters (library SG13G2_dev, revision 210511, section "High Voltage (hv) MOS Transistors") give sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp, the models of sg13_hv_nmos and sg13_hv_pmos, VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V and VDB_MAX and VSB_MAX of 1.6 V. The card switches its own check of these figures off (SWSOA = 0), and the header of the same section states a maximum drain-source voltage of 3.3. The project takes the 3.3 V supply of the README as the rating. The card's 1.6 V cannot be a rating at that supply, because an off NMOS with its drain at vdd already holds 3.3 V across its drain junction. Both figures are marked in the table.

At 3.6 V and the power-on code, the inverters, the k switches, the R1 switches that are on and the start-up pull-down hold the full 3.6 V across gate and channel or across drain and source, 0.3 V over the rating. M3, M4, MO, the k devices on x, the OTA and the upper unit of the start-up device reach 3.01 to 3.16 V at ff, over the card's 3.0 V but under the rating. VDB or VSB exceeds the card's 1.6 V in 27 of the 74 devices, by up to 2.0 V. These misses are listed in ``signoff/pending``.

Loop and start-up
-----------------

Bench ``loop`` (``mesabias/benches/loop.py``) breaks the loop at vg by Middlebrook's double injection between the OTA's output devices and the rest of vg, on the netlist that signoff supplies, and prints ``phase_margin_deg`` for code 0 and code 2047. For each code a first run follows the live state from 27 °C to the run's temperature by a DC sweep of temperature in steps of 1 K, from nodesets on vg, x, y, src and su, and the loop run sets a nodeset on every net of the cell at the end of that sweep (Layout, operating point of the extracted netlist). Bench ``startup`` (``mesabias/benches/startup.py``) ramps the supply and the trim pins over 1 ms with the power-on code and prints ``error_pct``, the largest deviation of the iout current over 2.0 to 2.2 ms from its DC value at the same code, corner, supply and temperature. The DC value is the end of the same sweep of temperature from 27 °C, and its first point is the 27 °C current. The DC value counts as live only when it lies within 10 % of the 27 °C current, the 27 °C current lies within 60 to 160 nA, and the start-up gate su ends within 0.2 V of vdd. Otherwise the error is taken against the 27 °C current clamped into that range and counts as at least 100 %, as does a DC value that cannot be solved. Because the band comes from the run itself and not from a table of corner names, the bench runs at any corner that a configuration or a crossing run names. Besides ``error_pct`` the bench prints ``startup_gate_v``, ``iout_dc_na``, the 27 °C current ``iout_live_na``, whether each condition held, and ``startup_leak_pa``, the current of the start-up branch into vg at the DC value. The DC run measures it through a source of 0 V that the bench places between vg and the start-up device's end on vg (``iref.split_startup``), and ``tests/test_startup.py`` compares it once with the two start-up units alone at the bias of the followed state (within 2 %).

The ramp runs with KLU, a reltol of 1e-4, gmin at 1e-15 S and Gear integration. With the trapezoidal rule the ramp of a start-up fault stopped on a time step too small in up to two of the 20 cases of the row, in cases that moved with the tolerances: at tt and ss, -40 °C and 3.6 V on the schematic with the start-up gate tied to vss at the default chgtol, and at ss, -40 °C and 2.5 V and sf, -40 °C and 3.6 V on the extracted netlist with a chgtol of 1e-16 C, while an abstol of 1e-14 A stopped the ramp with the gate tied to vdd. With Gear integration the ramp completed in all 20 cases of the row for the design and for both start-up faults, on the schematic and on the extracted netlists of the faults, and the design's worst error stayed at 0.0140 % (runs outside CI on the tree of commit 711d747 with Gear in place). The node between the two start-up units is held by their leakage alone once su reaches vdd, and with KLU at the default gmin of 1e-12 S it drifted to vss in the transient while iout settled 0.8 % from its DC value at ss, -40 °C and 3.6 V (1.17 % on the extracted netlist). The sparse solver, KLU at 1e-15 S and KLU with the source of 0 V in place all settled at the DC value, within 0.01 %, so the error was the solver's and not the circuit's (runs outside CI at commit 8d550a6). ``tests/test_startup.py`` runs the bench's ramp at that case with KLU and with the sparse solver and requires the same current within 0.1 %.

The range is set by the 27 °C current of the power-on code at the five corners and the crossings ss_bcs and ff_wcs, each at 2.5 and 3.6 V, solved by the bench's DC run on the schematic at commit 8d550a6. It ran from 70.6 nA (ss, 3.6 V) to 150.4 nA (ff, 2.5 V), and ``tests/test_startup.py`` repeats these two cases and requires each to lie at least 5 % inside the range. The zero state leaks below 1 nA, and with the start-up gate tied to vss the 27 °C current is 8.6 to 23.6 uA, so both lie far outside.

Every bench loads iout with a diode-connected sg13_hv_pmos of 40 um by 10 um to vdd.

``signoff sim signoff/iref.toml BENCH --schematic`` at commit 92e90e8, at the five corners, at -40 and 125 °C and at 2.5 and 3.6 V:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - stability
     - at least 45 degrees
     - 64.57 degrees (range 64.57 to 78.50)
     - ff, 125 °C, 2.5 V, code 2047
   * - startup
     - at most 2 %
     - 0.0126 %
     - ss, 125 °C, 3.6 V

Before the nulling resistor (commit 29aaec8) the schematic kept 54.3 degrees at worst, at ff, -40 °C, 2.5 V and code 2047. The deliberate test bugs of ``tests/faults/`` are run by ``signoff run signoff/iref.toml`` on the extracted layout (Faults). Cc and Cx cut to 0.1 pF fail the stability row (20.27 degrees at worst), and the start-up gate tied to vss or to vdd fails the start-up row. With the band of the 27 °C current, the start-up bench alone on a patched copy of the schematic (commit 2d0aa17, the five corners at -40 and 125 °C and at 2.5 and 3.6 V) gave at least 4100 % for the gate tied to vss in every case. The gate tied to vdd gave 100 % in 18 cases, while at ff and sf at 125 °C and 3.6 V leakage alone started the reference and the row was met. The capacitor cut does not fail the start-up row, because the loop stays stable with 20.3 to 50.5 degrees and the output settles well within 1 ms. ``tests/test_iref.py`` holds that case as an expected failure, and it is listed in ``signoff/pending``.

The start-up branch's current into vg at 125 °C, ``startup_leak_pa`` of the start-up bench at the power-on code, from ``signoff sim signoff/iref.toml startup --schematic`` and ``signoff run signoff/iref.toml`` at commit 92e90e8. The plan allows 1 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic, 2.5 V (pA)
     - schematic, 3.6 V (pA)
     - extracted, 2.5 V (pA)
     - extracted, 3.6 V (pA)
   * - tt
     - 2.86
     - 5.00
     - 2.80
     - 4.08
   * - ss
     - 2.47
     - 3.43
     - 2.47
     - 3.34
   * - ff
     - 4.01
     - 10.24
     - 3.48
     - 6.06
   * - sf
     - 3.18
     - 6.58
     - 3.02
     - 4.71
   * - fs
     - 2.66
     - 3.96
     - 2.65
     - 3.64

The largest is 10.2 pA, a hundredth of the allowance, so the split of the start-up device into two units of 10 um leaves its leakage far below the limit. At -40 °C the extracted branch carries 1 to 90 fA. At 3.6 V the extracted figures lie up to 40 % below the schematic's, which was not traced further.

A loop run must report 1, 321 and 321 data rows for its operating point and its two AC analyses, and fails on an aborted analysis or on any of ngspice's error lines. A singular matrix alone is not a failure. ngspice warns of one when a pivot falls below its absolute tolerance (pivtol, 1e-13 by default) during the first Newton iterations of the operating point, then converges by gmin stepping. This was seen with two netlist changes that leave the loop alone (runs outside CI on 2026-12-24 at commit 2d0aa17, code 2047). With one k device (bit 3) held off, at fs, -40 °C and 2.5 V, the warning named the two internal nodes of the kit's resistor model in one unit of the fixed part of R1. With the fixed part of 46 units then drawn shortened to 40, at sf, 125 °C and 3.6 V, it named a node inside the 4-unit segment, which its closed switch shorts at that code. No node floats. The warning goes with pivtol at 1e-18 (k device) or 1e-20 (R1), or with pivrel at 1e-2, and the operating point is the same (143.02 and 221.70 nA) with and without it. The bench then gave 58.41 and 58.22 degrees. Extraction changes the netlist in many such small ways, which is why the bench does not stop on the warning. Since the bench sets every net from the state that it followed from 27 °C, neither change brings the warning any more. ``tests/test_loop_bench.py`` runs both on the present schematic, with the fixed part of 42 units cut to 40, and holds their margins (76.15 and 67.89 degrees) within 0.05 degrees.

The probe is compared in ``tests/test_iref.py`` with a hand calculation at tt, 27 °C and 3.3 V. The OTA's gm over 2π Cc gives the unity-gain frequency, and the crossover is where the gain falls to one with the poles at x (gm of M1 against Cx and the gate capacitance of M1 and the OTA input) and at the OTA's mirror node, and the zero that Rz places at 1/(2π Cc (Rz - 1/gm4)). Cc and Cx are taken from the drawn sizes of the netlist with the kit's typical 1.5 fF/um2 and 0.04 fF/um, Rz from its drawn squares and the sizing study's 1480 Ohm per square (0.74 MOhm), and gm and the gate capacitances from an operating point. With 1/gm of M4 at 0.39 MOhm the zero lies at 448 kHz. The hand figures are 29.3 kHz and 69.4 degrees, and the probe gives 25.0 kHz and 71.5 degrees (the deck and probe of ``tests/test_iref.py`` at commit 163678e, at the power-on code). The crossover must lie within 25 % of the hand figure and the margin within 10 degrees. The hand figure leaves out the signal that reaches the OTA's other input through x and the current of M2 into y, which take the 13 % off the crossover. A Cc of half or twice its area moves the probe's crossover to 46.1 and 13.7 kHz, ratios of 1.57 and 0.47, and both cases are tests that must fail the comparison. The margin must also lie within 15 degrees of the 58.3 degrees that the sizing study gave with its stand-in OTA.

The loop-breaking sweep in ``tests/test_iref.py`` drives vg from a source inside a copy of the cell and reads the current that the OTA returns into vg. The source ramps from 1.2 V down to 0 over 1e4 s in a transient run, read at 481 points (2.5 mV apart). At every corner and at -40, 27 and 125 °C the returned current changes sign once above the leakage of the zero state, and at 27 °C that point lies within 2 mV of vg in the table above with the iout current within 3 %. A case fails if any point gives a negative iout, which no sinking output can, or if ngspice reaches the first point only by its transient fallback.

The sweep was a DC sweep before, and it failed in two ways, both at the start-up gate's switching point (vg between 0.1 and 0.24 V, where the sense device turns off and the gate swings across the supply at currents of picoamperes). Newton's method, gmin stepping and source stepping all failed there, and the transient operating point that ngspice then took was no solution: the same vg solved alone gave iout of -1.55 uA at tt and -40 °C, against 0.1 pA on the ramp. At tt and -40 °C the sweep had also stopped on a singular matrix at the nodes of one rhigh unit of R1. Raising itl1 and itl2 to 1000, gminsteps to 50, a tighter reltol or a smaller step did not remove these points, and rshunt removed most of them only by moving the current (by 40 % at 1e10 Ohm). On the ramp no point needs the fallback. Its crossings matched those of the DC sweep within 0.1 mV at all 15 cases, and a ramp of 1e3 s moved them by up to 1.7 mV and the current there by up to 4.6 %, so 1e4 s is used (runs outside CI on 2026-12-24, on the schematic netlist of commit 2d0aa17).

C1
~~

The first schematic had a cap_cmim C1 of 0.15 pF from vg to vss, and the design has removed it, because the loop does not need it. The gates of M3, M4, MO and the OTA tail load vg with 1.77 pF at tt and 27 °C and 2.34 pF at ff and -40 °C besides Cc, so C1 added less than a tenth. A study script run outside CI on 2026-12-24 at commit 2d0aa17, before the nulling resistor, compared the schematic netlist with a copy that lacks C1. The loop bench ran at the five corners and the crossings ss_bcs and ff_wcs, at -40, 27 and 125 °C and at 2.5 and 3.6 V, with codes 0 and 2047 in each of the 42 cases. Without C1 the margin of every case and code was 0.46 to 0.68 degrees higher and the crossover 0.6 to 1.2 % higher. The other figures were taken at tt, 27 °C and 3.3 V with the power-on code and at ff, -40 °C and 2.5 V, the case of least margin. The supply gain is the AC current in vload per volt on vdd relative to the DC current, with the trim pins at 1 following vdd. A code step switches the trim pins in 10 ns at the live operating point, and settling is counted until iout stays within 1 % of its value at the end of the run, 1 to 1.2 ms after the event. The transients used Gear integration, because the trapezoidal rule left a ringing of about 1 % on i(vload) after a code step.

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

Above 1 MHz the supply gain rises by 20 dB a decade. It is the current into about 12 fF at iout, which follows vdd through the diode load of the bench. When a k switch closes, the gate of its k device shares charge with vg, so iout falls to about a tenth, recovers over about 10 us and overshoots by about 20 % before it settles. C1 makes the dip of vg at a k code step 5 to 30 % smaller and leaves the settling time the same or longer. C1 costs about half a degree of margin, and apart from the code steps it moves no figure by more than 0.4 dB, 1 mV on vg, 0.05 % of iout or 2 us of settling. No row of the specification fails without C1, so it is removed, and its 100 um2 of MIM leave the capacitor group. On the extracted netlist of commit a32d311 the removal raised the least margin from 49.68 to 50.15 degrees, and with a nulling resistor of 0.5 um by 300 um from 58.24 to 58.75 degrees (Compensation after extraction). The deeper dip of vg at a k code step (102 against 95 mV at tt) lasts about 10 us and recovers within the 34 us of settling, and no row holds it. The fault ``compensation_cut`` now cuts Cc and Cx alone.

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

``signoff sim signoff/iref.toml trim --schematic`` and ``signoff sim signoff/iref.toml supply --schematic`` at commit 92e90e8 gave the figures below. The line sensitivity is the largest of -40, 27 and 125 °C at the corner's supply, and the supply current the range over the same temperatures at 3.3 V. It holds with iout loaded by a diode-connected sg13_hv_pmos to vdd, as in every bench, so that the drain of MO follows vdd as the drain of M4 does. With iout held at a fixed voltage the output conductance of MO adds to the line sensitivity, and the line row fails at 125 °C (probes outside CI on the extracted netlist).

.. list-table::
   :header-rows: 1

   * - corner
     - code (k, R1)
     - iout (nA)
     - box coefficient (ppm/K)
     - line sensitivity (%/V)
     - supply current (nA)
   * - tt
     - 1062 (16, 38)
     - 100.73
     - 99.9
     - 0.327 at 125 °C
     - 236.2 to 239.6
   * - ss
     - 1335 (20, 55)
     - 99.08
     - 102.2
     - 0.285 at 125 °C
     - 235.3 to 238.6
   * - ff
     - 713 (11, 9)
     - 99.78
     - 93.3
     - 0.447 at 125 °C
     - 230.5 to 233.8
   * - sf
     - 867 (13, 35)
     - 100.03
     - 97.3
     - 0.384 at 125 °C
     - 232.5 to 235.6
   * - fs
     - 1193 (18, 41)
     - 100.68
     - 87.9
     - 0.335 at 125 °C
     - 238.0 to 241.0

The limits are 98 to 102 nA (iref_typical at tt, search at every corner), 200 ppm/K, 2 %/V and 600 nA. The worst cases are 99.08 nA at ss, 102.2 ppm/K at ss, 0.447 %/V at ff and 125 °C and 241.0 nA at fs and 27 °C. The k codes are those of the first schematic, and each R1 code is four lower, because the fixed part is four units shorter. The supply current is close to (1 + k) times the current of R1 plus twice the OTA tail, about 236 nA at tt, and ``tests/test_iref_trim.py`` holds the bench figure within 3 % of the sum of the currents of M1, M2 and twice the tail from a separate operating point.

The 40 mismatch samples at tt (rows mismatch and tc_mismatch, seeds 1 to 40 of signoff) trim to 99.27 to 100.72 nA on the schematic at commit 92e90e8, and their box coefficients run from 81.8 to 117.3 ppm/K (sample 1). The trimmed Monte Carlo of the sizing study, with the held core and the stand-in OTA, gave 82.9 to 105.9 ppm/K.

A trimmed die is characterised at 27 °C for its current and at -40 and 125 °C as well for its k code, so the trim of a real die needs the current at those three temperatures at least.

``tests/test_iref_trim.py`` compares each kind of figure once with a second simulation at tt and the power-on code: the current with a batch operating point and with the operating-point table, the current at eight temperatures from -40 to 125 °C with fresh operating points (within 1e-4) and the box coefficient of those eight points with that of the 1 K sweep (within 2 ppm/K), and the current and supply current at 2.5, 3.3 and 3.6 V with fresh operating points.

Coverage, code map and search time
----------------------------------

The coverage table of the sizing study is repeated on the schematic, with the drawn OTA, start-up and switches, by ``python -m mesabias.trim_report``. Each case is trimmed by the search of the trim bench.

.. include:: iref_trim.rst

The worst case of the table is -0.92 % (ss, nominal die) for the current and 109.6 ppm/K (ff with rhigh wcs, plus die) for the coefficient. With the fixed part of 42 units the die at minus three sigma at ss takes R1 code 59, where the 46 units of the first schematic pushed it to code 63, the end of the range.

The spare range of a case is the distance of its R1 code from 0 and 63 and of its k code from 0 and 31, whichever is less. The report requires at least 3 R1 codes and 2 k codes in every case of the table. Three sigma of offset moves the chosen code by 4 to 7 R1 codes and 3 to 4 k codes, so a die at four sigma needs about two R1 codes and one or two k codes beyond the table, and one more R1 code is kept for the drawn R1, whose resistance the schematic table cannot show. ``python -m mesabias.trim_report --spare doc/iref_trim.json`` checks a saved table alone and exits 1 when it misses a limit or cannot read the table.

The design keeps both limits. The least R1 spare is 3 codes, at the die at plus three sigma at ff (R1 code 3), and the die at minus three sigma at ss keeps 4 (R1 code 59), while every case keeps at least 7 k codes. The first schematic, with 46 fixed units, left the die at minus three sigma at ss at R1 code 63 with no code to spare. A run of the report with 43 fixed units, outside CI on 2026-12-24 on the schematic netlist of commit 2d0aa17, kept 3 codes at ss minus and 4 at ff plus, and 42 units keep 4 and 3. 42 is taken because the fixed part must have an even count to share the centroid of the array with segment 0 (R1 array in ``doc/primitives.rst``). With the fixed part shortened to 40 units (``tests/cases/r1_fixed_40_units.patch``), ``tests/test_spare_range.py`` runs the report's 21 cases and requires the die at plus three sigma at ff to fall below 3 spare R1 codes, where the design keeps 3, and the check of the committed table to pass. The spare-range check alone therefore tells the short fixed part from the design.

A search takes 17 to 23 simulations, 28 to 34 ngspice analyses and 377 to 399 DC points, and 2.4 to 3.8 s of wall time on the schematic (``python -m mesabias.trim_report`` at commit d10ac88, pinned to two cores while other runs used the rest of the machine), of which about 0.3 s is the loading of the deck. The plan allows 15 s on one core on the extracted netlist, so the extraction may slow each analysis by a factor of about five.

Trim through the register
-------------------------

The ``codes`` bench (``mesabias/benches/codes.py``) loads trim codes into the extracted reference through the trim register (``doc/trim_register.rst``). ``make`` builds the register with Verilator through ngspice's vlnggen script into ``build/cosim/trim_register.so``, and the bench places it in the deck as a d_cosim instance. An XSPICE d_source plays the register's reset, shift clock, data and strobe. Each of the eleven outputs passes through a dac_bridge, which gives 0 or vdd with edges of 10 ns, and a unity buffer, and drives its trim pin through a series resistor of 10 kΩ that stands for the register's output driver. The bridges, buffers and resistors belong to the bench.

After the reset the register holds the power-on code. The bench then loads 192 codes: every R1 code at k code 0 upwards, every k code at R1 code 63 upwards, every R1 code at k code 31 downwards and every k code at R1 code 0 downwards, so that each of these loads after the first moves the code by one step. Last it loads the code that the trim search finds for the corner. Each code is shifted in at 1 MHz while the previous one is still applied, and the current in iout is read a quarter clock period before the next strobe.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``monotonic``
     - 1 when the current rises in strict order over the 64 R1 codes at k codes 0 and 31 and over the 32 k codes at R1 codes 0 and 63, else 0
   * - ``smallest_step_pct``
     - the smallest step between neighbouring codes on those four lines, negative where the order is broken
   * - ``settle_error_pct``
     - the largest difference between a reading and the DC current of its code, which must stay within 0.05 % for ``monotonic`` to be 1
   * - ``search_code``, ``confirm_error_pct``
     - the search's code, and the current read through the register against the search's figure at 27 °C

A load that turns on a k device connects the gate of that device, which was held at vss, to vg. The charge shared pulls vg down by about 0.1 V, and the output current falls to a few nA or below before the loop restores it. The table gives the error of one such load, applied by sources through the 10 kΩ resistors on the extracted netlist of commit 5c061fa, against the current 2 ms after the load (probe outside CI, reltol 1e-4; the script is not part of the project). Code 128 to 64 turns on the k device of bit 0, and 1024 to 960 turns on four devices.

.. list-table::
   :header-rows: 1

   * - corner
     - 128 to 64, after 100 us
     - 128 to 64, after 200 us
     - 128 to 64, after 300 us
     - 1024 to 960, after 200 us
     - 1024 to 960, after 300 us
   * - tt
     - -1.50 %
     - -0.0024 %
     - +0.0010 %
     - +0.019 %
     - +0.0022 %
   * - ss
     - +4.40 %
     - -0.108 %
     - +0.0041 %
     - -0.818 %
     - -0.0093 %
   * - ff
     - +0.230 %
     - +0.0020 %
     - +0.0011 %
     - -2.28 %
     - -0.0007 %
   * - sf
     - -1.43 %
     - -0.0051 %
     - -0.0001 %
     - -0.287 %
     - +0.0025 %
   * - fs
     - -1.07 %
     - +0.0151 %
     - +0.0013 %
     - -0.179 %
     - +0.0017 %

Loads that turn on no k device, including a step of all six R1 bits (31 to 32) and of R1 from 0 to 63, were within 0.01 % after 200 us in the same probe. The fall can be deeper than the table shows. In the codes bench on the faulted copy of the shorted trim bit at ff, the load from 1536 to 1472, which turns on three k devices at R1 code 0 where the bits of the fault agree, took vg from 0.45 to 0.09 V, and the output stayed below 25 nA for 450 us and settled 500 us after the load. The start-up device stays off through such a fall. With slower edges on the trim pins, a k switch and its pull-down conduct together while the edge passes and discharge vg further, and the core then recovers only from the small currents that remain with the start-up device still off. Such loads were seen to leave the reference off when cold (probes outside CI on the extracted netlist), so the pins must switch within the 10 ns of the bench. ``signoff/pending`` lists the fall with edges of 10 ns as a miss of the design.

The bench holds a code for 1 ms after a load that turns on a k device or moves the k code by more than one, and for 200 us after any other load, which makes 78 ms of transient for the 194 codes. With 400 us the design itself read 0.36 nA at code 960 at sf and had an unsettled reading at ff (``signoff sim`` on commit 28a6923 with the hold set to 400 us), while with 1 ms every reading of the design settled at all five corners. A fall as deep as that of the faulted copy can outlast even 1 ms, and its reading then counts as not settled, so it sets ``monotonic`` to 0 rather than pass unseen. Forty loads at tt took 56 s with a hold of 1 ms and 34 s with 400 us (probe outside CI). A tester should wait at least 1 ms after a load that changes the k code before it reads the current.

Every reading is compared with the DC current of its code at the run's temperature, by an operating point of each code in one ngspice session of the netlist without its wiring capacitors. A reading more than 0.05 % from it, a fourteenth of the least step of the map, has not settled, and a code that is loaded twice (0, 63, 1984 and 2047) must read the same within that share too. ``monotonic`` is 1 only when every reading has settled, so a bench that reads too early can never pass the row. The transient runs with Gear integration, reltol 1e-3 and vntol 10 uV, which took 5.7 s for twelve loads at ss where reltol 1e-4 and the default vntol took 18.7 s, and read within 1.9e-4 of the DC currents against 6.5e-5. An operating point at time zero that ngspice reaches only by its transient fallback fails the bench, because the register's outputs then stayed at 0 through every load, and so does a register that d_cosim cannot load, after which ngspice runs on with the outputs at 0.

``tests/test_codes.py`` replays the bench's stimulus through a model of the register and requires the codes strobed to be the codes planned, loads five codes through the register on the schematic at tt and compares each reading with a DC operating point of its code, and checks the judgement of the order, the slots and the settling with made-up currents. A register that is not built, a build without Verilator and a build of garbled Verilog fail with a message.

``signoff run signoff/iref.toml`` at commit 9407c44 gave the figures below on the extracted netlist at 27 °C and each corner's supply.

.. list-table::
   :header-rows: 1

   * - corner
     - monotonic
     - smallest step
     - largest settling error
     - transient (s)
   * - tt
     - 1
     - 0.759 % (1920 to 1984)
     - 0.027 % (code 40)
     - 228.2
   * - ss
     - 1
     - 0.855 % (1920 to 1984)
     - 0.041 % (code 2024)
     - 172.1
   * - ff
     - 1
     - 0.675 % (1920 to 1984)
     - 0.029 % (code 1994)
     - 265.0
   * - sf
     - 1
     - 0.715 % (1920 to 1984)
     - 0.026 % (code 40)
     - 228.5
   * - fs
     - 1
     - 0.807 % (1920 to 1984)
     - 0.028 % (code 2025)
     - 218.1

The smallest step lies at the carry of k code 30 to 31 at R1 code 0 at every corner, as on the schematic's code map. The transients ran on one core each, six benches at once on six cores, so one load took 0.89 to 1.37 s. With the search, the operating point at time zero and the 189 DC points, a corner took 199 to 292 s.

The code that the search finds is loaded last through the register, and its current is compared with the search's figure.

.. list-table::
   :header-rows: 1

   * - corner
     - code (k, R1)
     - search (nA)
     - through the register, against the search
   * - tt
     - 1062 (16, 38)
     - 100.728
     - +0.0015 %
   * - ss
     - 1335 (20, 55)
     - 99.083
     - +0.0014 %
   * - ff
     - 713 (11, 9)
     - 99.776
     - -0.0054 %
   * - sf
     - 867 (13, 35)
     - 100.028
     - 0.0000 %
   * - fs
     - 1193 (18, 41)
     - 100.676
     - +0.0059 %

Every difference lies within 0.006 %, well inside the 0.1 % asked of it, so the co-simulation confirms the search's result at every corner.

Run times
---------

The times below are those of ``signoff sim signoff/iref.toml BENCH -j 1``, once with ``--schematic`` and once on the extracted netlist, each pinned to one core of its own (``taskset -c N``) at commit 92e90e8. The supply, start-up and loop benches ran beside the other benches and a sign-off run on the remaining cores. The two trim runs of the table ran together on two cores with the rest of the machine idle, and an earlier pair beside other runs gave 159.8 and 320.0 s. ``signoff sim`` runs the 27 °C point of the tc and search rows and the 3.3 V point of the supply current apart from the corner's own run, so it counts more runs than ``signoff run`` makes.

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
     - 150.2
     - 306.0
     - 3.00
     - 6.12
     - 2.04
   * - supply (5 corners at 3 temperatures, at the corner's supply and at 3.3 V)
     - 30
     - 127.2
     - 134.2
     - 4.24
     - 4.47
     - 1.06
   * - startup (5 corners, 2 temperatures, 2 supplies)
     - 20
     - 40.8
     - 41.3
     - 2.04
     - 2.06
     - 1.01
   * - loop (5 corners, 2 temperatures, 2 supplies, codes 0 and 2047 in each run)
     - 20
     - 78.5
     - 90.9
     - 3.92
     - 4.54
     - 1.16

The supply, start-up and loop benches stay within twice their time on the schematic, and the trim bench does not (2.04 and 2.00 in the two pairs of runs, against 1.66 at commit fb3b88d), which ``signoff/pending`` lists. One trim search at tt took 5.2 and 6.2 s in two runs on the extracted netlist, 2.3 and 2.5 s on the schematic, and 4.9 s on the extracted netlist of the first layout (runs on one core at commit dc091e6). The first layout's search took 3.0 s at commit fb3b88d, so this machine ran about 1.6 times slower than the one of those figures. With the nulling resistor and its capacitor taken out of the extracted netlist the search took 4.9 s, and what else the extracted search spends its time on was not traced. The trim bench keeps the fingers apart for mismatch, so its extracted netlist holds every finger as a device of its own. Three changes of the benches brought the others within the factor (Layout, operating point of the extracted netlist). At commit ad6187a, whose DC runs kept the wiring capacitors and whose start-up ramp ran with the sparse solver, the start-up bench took 110.2 s and the supply bench 296.9 s on the extracted netlist, 4.5 and 3.6 times their times on the schematic, and 35 trim runs took 10.5 minutes before the run was stopped.

The fault entries run their rows again on their own extracted layouts: the S3/S4 and R1 faults seven trim runs, the capacitor cut 20 loop runs and the two start-up faults 20 start-up runs each. In ``.ci/run`` on two cores (``taskset -c 0,1``) at commit ae4e527 the checks of ``signoff run signoff/iref.toml`` took 448 s, of which 298 s for the rows and 134 s for the six fault entries, against 216 s and 103 s at commit fb3b88d. With the codes bench and the shorted trim bit at commit 28a6923 the rows took 1034 s and the seven fault entries 1293 s, and the whole of ``.ci/run`` 50.9 minutes.

Faults
------

Each fault is a patch of the schematic and its committed netlist, and where a group generator does not follow the netlist by reading it, of the generator too. Signoff applies the patch to a copy of the project, rebuilds ``build/gds/iref.gds`` there with ``make build/gds/iref.gds``, extracts the faulted layout and runs the row that the fault must break. Each was run by ``signoff run signoff/iref.toml`` on the extracted netlist, the first six at commit 92e90e8 and the shorted trim bit at commit 9407c44.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - fails
   * - ``compensation_cut_stability``
     - Cc and Cx cut to 0.1 pF each, in the schematic and in the capacitor group's units (``tests/faults/compensation_cut.patch``)
     - stability, 20.27 degrees at ff, -40 °C and 2.5 V, 35 of 40 values under 45
   * - ``startup_gate_vss``
     - the start-up gate tied to vss, in the schematic and by a riser from its bus to the ptap ring in the switch group (``tests/faults/startup_gate_vss.patch``)
     - startup, 4202 to 18220 % in all 20 cases
   * - ``startup_gate_vdd``
     - the start-up gate tied to vdd, in the schematic, which the switch group follows (``tests/faults/startup_gate_vdd.patch``)
     - startup, 100 % in 13 of 20 cases
   * - ``s3s4_times_four``
     - M3 four times wider, which the mirror group follows (``tests/faults/s3s4_times_four.patch``)
     - tc, 3976.9 to 4074.7 ppm/K at the five corners
   * - ``s3s4_times_four_current``
     - the same patch
     - iref_typical, 181.8 nA
   * - ``r1_half_width``
     - R1 and its segments at half their width, which the resistor group follows (``tests/faults/r1_half_width.patch``)
     - iref_typical, 73.9 nA
   * - ``shorted_trim_bit``
     - the complements trimb[2] and trimb[3] joined, in the schematic, which the switch group follows (``tests/faults/shorted_trim_bit.patch``)
     - monotonic, 0 at all five corners, with 16 pairs of R1 codes out of order and a least step of -6.5 to -6.6 % (commit 9407c44)

The two ports trim[2] and trim[3] cannot be joined instead, because LVS then reports the ports as shorted and the row never runs. With the short on the complements the faulted copy passes LVS and DRC (``signoff run signoff/iref.toml --only lvs,drc`` on a faulted copy of commit 5c061fa), and where the two bits differ the joined net sits at 0.97 V at tt, so both R1 switches conduct and the codes 4 and 8 give the same current (DC operating points of the faulted schematic). The pairs out of order are 7 to 8, 11 to 12 and the same pairs in each block of 16 R1 codes, at k codes 0 and 31. ``tests/test_codes.py`` checks the order of the R1 codes at k code 0 on the faulted schematic by DC.

R1 at half width keeps its temperature coefficient, so that fault has no entry on the tc row (at commit fb3b88d the search found k code 17 at 105.7 ppm/K with it). With the start-up gate on vdd, leakage alone starts the reference in 7 of the 20 cases, and the row fails on the other 13.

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
     - 175.1 by 13.7
     - 2401.8
     - 2500
   * - ``iref_switches``
     - MS, MIP, MIN, MKP, MKN, MSE, MSU, MSD, CSU
     - ``mesabias/blocks/iref_switches.py``
     - 76.8 by 45.2
     - 3470.2
     - 2500
   * - ``iref_capacitors``
     - Cx, Cc, Rz
     - ``mesabias/blocks/iref_capacitors.py``
     - 99.6 by 63.8
     - 6355.9
     - 5000
   * - groups
     -
     -
     -
     - 25584.4
     - 26000
   * - routing, supply rings
     -
     - ``mesabias/blocks/iref.py``
     -
     - 12083.8
     - 3000
   * - top cell ``iref``
     -
     -
     - 323.8 by 116.3
     - 37668.2
     - 29000

The groups take 25584 um2 against 26000 um2, which leaves 3416 um2 of the floorplan's budget of 29000 um2 for the wiring and the supply rings of the top cell, and 14416 um2 under the stretch row of 40000 um2. The switch group is 970 um2 (39 %) over its 2500 um2, and the capacitor group 1356 um2 (27 %) over its 5000 um2, because the nulling resistor stands beside Cc in a ptap ring of its own (27 um by 19 um) and Cc's row sits level with it. Its NMOS pull-down of the start-up gate (10 um by 1 um) is one finger as tall as ten inverter devices, so it sits in a ptap ring of its own (about 11 um by 16 um). The start-up capacitor (15 um by 15 um) stands beside the rows, the k gate switches take their gates from five of the inverters, so their trim and complement buses nest over about ten tracks, and the complements of the R1 bits cross from the inverters to the switch gates in a channel of five more tracks. The capacitors are drawn beside the devices. The kit's deck allows a cap_cmim over active devices, gates, wiring and rings (``doc/primitives.rst``, MIM over devices), so the top cell may place them over other groups and save up to the 4790 um2 of their blocks.

The long groups set the shape of the top cell. The mirror is a strip of 313.6 um, because its 67 units of 10 um length sit in three device rows, and the resistor is one row of 107 units. The switches face the mirror with kg[0] to kg[4] and the resistor with r1 to r6, and the trim pins leave the switch group in order along its lower edge.

The groups already load the high-impedance nodes before any routing of the top cell. Their extracted netlists of ``.ci/run`` at commit a848e9b put 172.1 fF on y (74.4 fF of it to vg), 396.1 fF on vg and 323.0 fF on x, most of it on the buses of the mirror group, whose M4 and M3 units spread over two rows of 280 um. ``studies/group_wiring/group_wiring.py`` adds every wiring capacitance of the groups to the schematic and runs the loop bench at code 2047. At ff, -40 °C and 2.5 V the margin falls from 54.27 to 50.24 degrees with the groups' wiring, and to 46.96 degrees with twice that wiring, which stands for routing of the top cell as large again (``studies/group_wiring/README.md``). The stability row therefore leaves room for routing of the top cell of about the groups' own wiring on y and vg, and the routing of step 8 must keep the y and vg wires short, as the layout plan requires.

.. figure:: pictures/iref_mirror.png

   ``iref_mirror``: M3, M4, MO and MT in the two lower rows, the k devices in the top row, with a tie row between each two rows.

.. figure:: pictures/pair_core.png

   ``pair_core``: twenty units of M1 around four of M2 in each of two rows.

.. figure:: pictures/iref_ota.png

   ``iref_ota``: the input pair in two rows with the NMOS mirror above it in one ptap ring, and the PMOS loads in an ntap ring on top.

.. figure:: pictures/iref_resistor.png

   ``iref_resistor``: 105 rhigh units and two dummies in one row, with the Metal2 pins of the taps across the ring.

.. figure:: pictures/iref_switches.png

   ``iref_switches``: the R1 switches and the inverter PMOS in the ntap ring, the inverter NMOS and k gate switches in the ptap ring below, the start-up pull-down in its own ring and the start-up capacitor on the right.

.. figure:: pictures/iref_capacitors.png

   ``iref_capacitors``: Cx in two units below, the nulling resistor in its ptap ring and Cc in five units above, with the pins of each block on its left.

Layout
------

``mesabias/blocks/iref.py`` draws the top cell ``iref`` (``python -m mesabias.blocks.iref build/gds/iref.gds``, a step of ``make``) from the six groups and the helpers of ``mesabias/routing.py``. The top cell holds only the groups, the wiring and the supply rings. Metal1 and Metal2 stay inside the groups, Metal3 runs vertically and Metal4 horizontally between them, and ``tests/test_iref_block.py`` requires both, the pins at the edge and the trim pins in order.

The mirror group lies along the bottom, mirrored so that its pins face up. Above it a channel of thirteen tracks of 0.8 um carries the trim nets to the left edge and kg[0] to kg[4], vg, x, the tail and y to their groups. y takes the lowest track, with a free track between it and the tail, so that it runs beside no other net of the loop. The band above the channel holds, from left to right, the switches, the core pair, the OTA and the capacitor group, with 5 um columns between the OTA and the capacitor group for vg, x, y and vdd. y reaches its column from the nulling resistor's pin at the left of the capacitor group, and Cc's bottom plate joins the resistor's other end inside the group on a node (yc) that no wire of the top cell touches. The nulling resistor's ptap ring goes up to the top side of the vss ring on Metal3. The resistor lies over the switches, the pair and the OTA, with its own channel for r1 to r6 and src. A vss ring closes around the groups and a vdd ring around it, each on Metal3 at the sides and Metal4 at the top and bottom with Via3 in the corners. trim[0] to trim[10] leave on Metal4 in order along the left edge, vss on Metal4 and vdd on Metal3 at the left, and iout on Metal4 at the right. ``tests/test_iref_block.py`` also requires that y, vg, x and src run on Metal3 or Metal4 nowhere within 2 um of a trim net or its complement over more than 1 um.

.. figure:: pictures/iref.png

   ``iref``: the mirror at the bottom, the channel, then the switches, the core pair, the OTA and the capacitors, the resistor at the top left, inside the vss and vdd rings.

The top cell is 323.8 um by 116.3 um, 37668 um2 (``iref.area_um2`` of ``signoff run signoff/iref.toml`` at commit a24426d), 207 um2 more than before the nulling resistor, because the capacitor group now sets the top of the band. That meets the stretch row of at most 40000 um2 and misses the floorplan's budget of 29000 um2 (Floorplan) by 8668 um2, which ``signoff/pending`` lists. The groups take 25584 um2 and the channels, the gaps and the two rings the rest. The mirror sets the width: at 313.6 um plus the rings, 29000 um2 leaves 89.5 um of height, while the mirror (30.4 um) and the band above it (the capacitor group of 63.8 um, and the switch group with the resistor over it) alone stack about 95 um. Meeting the budget needs the capacitors over other groups, which the kit's deck allows (Floorplan), or a mirror of another shape.

``signoff run signoff/iref.toml`` at commit 92e90e8 passed drc, lvs and pex on ``iref`` (201 devices and 14 ports in LVS, 1854 fF of wiring). ``make check`` runs the ring check with ``--each`` on the top cell, with the MIM plates left out because the capacitors stand outside every ring, and it closes all nine rings around the 191 gates and 129 rhigh bodies (``make check`` at commit 92e90e8). It also runs the centroid check on the flattened top cell for M3, M4, MO and MT of the mirror on vg, for M1 and M2 of the core pair and for the OTA's input pair, and all pass. The kit's antenna deck (Antenna check of the primitives' manual) found no marker on any of its 31 rules (``make antenna`` in the same run).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``python -m mesabias.wiring NETLIST --nets y,vg,x,src,yc`` sums the capacitors of the extracted netlist on each net and names the largest shares. On the netlist that pex wrote in ``signoff run signoff/iref.toml`` at commit 92e90e8, with the first layout's figures (commit fb3b88d) beside them:

.. list-table::
   :header-rows: 1

   * - net
     - top cell (fF)
     - largest shares (fF)
     - groups alone (fF)
     - first layout, top cell (fF)
   * - y
     - 177.2
     - vg 69.2, vss 39.2, iout 27.5
     - 149.7
     - 218.9
   * - vg
     - 449.2
     - vss 245.0, y 69.2, x 68.5
     - 390.5
     - 452.3
   * - x
     - 375.4
     - vdd 149.7, vg 68.5, vss 59.7
     - 320.3
     - 381.8
   * - src
     - 33.6
     - x 12.3, y 11.5, vss 4.1
     - 26.8
     - 34.2
   * - yc
     - 19.5
     - vss 11.7, vg 7.6
     - 19.2
     -

The groups alone are the sums over the groups' own extracted netlists of ``signoff run signoff/primitives.toml`` at commit a24426d, taken by the reader of ``studies/group_wiring/group_wiring.py`` with the substrate as vss. The wiring of the top cell adds 27.5 fF on y, 58.7 fF on vg and 55.1 fF on x, where the first layout added 46.8, 56.2 and 58.8 fF. Cc's bottom plate and its tab now load yc, the node between Cc and Rz, with 19.5 fF, which sets a pole of Rz with yc near 11 MHz, far above the crossover.

Compensation after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout (commit a32d311, Cc of 1.0 pF straight from vg to y, C1 of 0.15 pF) kept 49.68 degrees at ff, -40 °C, 2.5 V and code 2047 after extraction, against 54.27 on the schematic. ``studies/compensation/compensation.py`` scaled Cc, Cx and C1 in that extracted netlist and put resistors in series with Cc (``studies/compensation/README.md``). More Cc helped at -40 °C and hardly at 125 °C, more Cx helped at 125 °C, and no capacitor change alone reached 55 degrees within the area of the capacitor group. At -40 °C the right-half-plane zero of Cc at gm of M4 over Cc costs the margin, and at 125 °C the path through x does. An rhigh of 0.5 um by 300 um in series with Cc and C1 removed gave 58.75 degrees at worst over the five corners, both temperatures and both supplies, so the design takes Rz of 20 units of 0.5 um by 12.5 um and removes C1. The y track of the channel was also moved to the bottom track with a free track above it, and Cc's bottom plate, which carries the plate's capacitance to the substrate, now sits on yc. Together these took y from 218.9 to 177.2 fF and its share to vg from 76.9 to 69.2 fF (Extracted capacitance).

``python -m mesabias.loop_probe NETLIST RUNFOLDER --net y --add 0 150f 400f`` adds an ideal capacitor of the probe from a named net to vss inside the extracted netlist and runs the loop bench at codes 0 and 2047 at the five corners, at -40 and 125 °C and at 2.5 and 3.6 V. It ran on the netlist that ``signoff extract signoff/iref.toml iref`` wrote for the layout of commit 8d550a6, which ``signoff run signoff/iref.toml`` at commit 711d747 extracts alike (58.31 degrees at worst in both). The least margin of the two codes in each case:

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (°C)
     - vdd (V)
     - as drawn
     - 150 fF on y
     - 400 fF on y
     - 400 fF on vg
   * - tt
     - -40
     - 2.5
     - 68.01
     - 65.53
     - 60.64
     - 66.31
   * - tt
     - 125
     - 2.5
     - 60.46
     - 57.43
     - 52.78
     - 59.03
   * - ss
     - -40
     - 2.5
     - 68.98
     - 66.75
     - 63.24
     - 67.37
   * - ss
     - 125
     - 2.5
     - 61.77
     - 59.01
     - 54.74
     - 60.36
   * - ff
     - -40
     - 2.5
     - 66.21
     - 62.48
     - 56.45
     - 64.41
   * - ff
     - 125
     - 2.5
     - 58.31
     - 54.94
     - 49.88
     - 56.85
   * - ff
     - 125
     - 3.6
     - 59.19
     - 55.81
     - 50.74
     - 57.78
   * - sf
     - 125
     - 2.5
     - 60.90
     - 57.83
     - 53.16
     - 59.42
   * - fs
     - 125
     - 2.5
     - 60.06
     - 57.03
     - 52.41
     - 58.64
   * - all 20 cases
     -
     -
     - 58.31
     - 54.94
     - 49.88
     - 56.85

The cases at 3.6 V lie within 0.9 degrees of those at 2.5 V, and ff at 125 °C and 3.6 V is given as the largest such step. The same probe on the first layout gave 46.9 degrees at least with 150 fF on y and 42.7 degrees with 400 fF, with four cases under 45. y still carries the risk, 8.4 degrees for 400 fF against 1.5 degrees on vg, but now 400 fF more on y leaves every case above 45 degrees. ``tests/test_loop_probe.py`` holds the capacitor's placement and requires the probe with no capacitor to give the loop bench's own margin on the schematic.

Operating point of the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An op straight at ss, -40 °C, 2.5 V and code 2047 on the extracted netlist, from the nodesets on vg, x, y, src and su or on vg alone, ended at a point with y near 0.01 V, the start-up gate at 1.78 V and iout of 445 nA with KLU or 478 nA with the sparse solver. The schematic at the same point, and at ff, solved the live state from every nodeset tried. Two solvers that disagree by 7 % on iout do not describe one solution, and a transient of 3 ms from that point, with every net of the cell set there, returned to the live state (114.4 nA, the start-up gate at vdd), so the point is not a state that the cell keeps. These runs were made outside CI at commit 6e31119 and are not repeated by a test, because a test has no extracted netlist.

The benches therefore find the live state by following it. A DC sweep of temperature from 27 °C, where every corner's op lands in the live state from the nodesets on vg, x, y, src and su, runs in steps of 1 K to the run's temperature, and its end must be live. The loop bench then sets a nodeset on every net of the cell at that state, except the taps inside R1, whose voltages follow from their ends and on which KLU cannot set a nodeset in the schematic. The start-up bench takes the DC value and the 27 °C current from the same sweep. The supply bench trims as before and sweeps the supply in a second session from the followed state of the trimmed code. The trim search keeps the nodesets on five nets: a nodeset on every net from the power-on code sent the op at code 805 (sf, 27 °C) to ngspice's transient fallback, which a session and the sweep that follows the live state now reject. ``tests/test_live_state.py`` holds the sweep, the reader of its raw file, and the supply sweep from the followed state against the session of five nodesets at ss, -40 °C and 3.6 V (within 1e-5). At 2.5 V the session of five nodesets no longer solves on the schematic with the fixed part of 42 units and falls to the transient fallback, while the followed state solves, and that case stays in the test as an expected failure.

Three more changes keep the extracted benches within twice their time on the schematic:

- KLU runs the AC and transient analyses only. The AC sweeps of the loop ran nine times faster with it and gave the same margin, and the start-up ramp at tt, -40 °C and 2.5 V ran in 1.0 s against 7.6 s, with the same current to 3e-7. At fs, 3.3 V and code 1199 and at sf, 3.3 V and code 1055, the op of the trim session with its reltol of 1e-6 failed every gmin and source step with KLU and converged in 0.5 s with the sparse solver.
- The DC runs (the trim and supply sessions, the sweeps that follow the live state and the start-up's DC value) drop the 1594 wiring capacitors of the extraction, which are open at DC. An op and two temperature sweeps at sf took 1.2 s without them and 2.9 s with them, and ``tests/test_live_state.py`` requires the followed state of the schematic with wiring capacitors added on y, vg, x and src to equal that without them within 1 uV on every net.
- The loop, start-up and supply benches merge the fingers that the extraction writes as devices of their own into one device of the same model, length and nets, with the widths, finger counts, junction areas and perimeters added. On the extracted netlist at ff, -40 °C, 2.5 V and code 2047 the loop gave 49.672 degrees with the fingers apart and 49.677 degrees merged, at the same current, and the merged run took 1.4 s against 2.5 s (outside CI at commit 6e31119). ``tests/test_live_state.py`` splits the schematic into fingers and requires the merged netlist to give their current within 1e-4 and their margin within 0.15 degrees (54.13 against 54.05). The trim bench keeps the fingers apart, because each finger of a mismatch sample draws its own width error, which one merged device would draw only once.

Schematic and extracted figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic column is ``signoff sim signoff/iref.toml BENCH --schematic`` at commit 92e90e8 and the extracted column ``signoff run signoff/iref.toml`` at commit 92e90e8. The last column is the first layout, without the nulling resistor and with C1, the 46 fixed units of R1 and the start-up device of 20 um, extracted in ``signoff run signoff/iref.toml`` at commit fb3b88d. All cover the same corners, temperatures, supplies and 40 samples. The worst figure of each row is given with where it occurred.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
     - first layout, extracted
   * - iref_typical
     - 98 to 102 nA
     - 100.728 nA (tt)
     - 100.728 nA (tt)
     - 100.728 nA (tt)
   * - tc
     - at most 200 ppm/K
     - 102.19 ppm/K (ss)
     - 103.16 ppm/K (ss)
     - 103.41 ppm/K (ss)
   * - line
     - at most 2 %/V
     - 0.4472 %/V (ff, 125 °C)
     - 0.4478 %/V (ff, 125 °C)
     - 0.4245 %/V (ff, 125 °C)
   * - supply_current
     - at most 600 nA
     - 241.03 nA (fs, 27 °C, 3.3 V)
     - 241.03 nA (fs, 27 °C, 3.3 V)
     - 241.79 nA (ss, 27 °C, 3.3 V)
   * - startup
     - at most 2 %
     - 0.0126 % (ss, 125 °C, 3.6 V)
     - 0.0140 % (ss, 125 °C, 3.6 V)
     - 0.0140 % (ss, 125 °C, 3.6 V)
   * - mismatch
     - 97 to 103 nA
     - 99.27 nA (sample 22), 40 from 99.27 to 100.72
     - 99.21 nA (sample 9), 40 from 99.21 to 100.72
     - 100.717 nA (sample 4), 40 from 99.33 to 100.72
   * - tc_mismatch
     - at most 200 ppm/K
     - 117.29 ppm/K (sample 1)
     - 118.11 ppm/K (sample 2)
     - 120.51 ppm/K (sample 32)
   * - search
     - 98 to 102 nA
     - 99.083 nA (ss)
     - 99.083 nA (ss)
     - 99.082 nA (ss)
   * - stability
     - at least 45 degrees
     - 64.57 degrees (ff, 125 °C, 2.5 V, code 2047)
     - 58.31 degrees (ff, 125 °C, 2.5 V, code 2047)
     - 49.68 degrees (ff, -40 °C, 2.5 V, code 2047)
   * - monotonic
     - no step down
     - not built (the trim register)
     - not built
     - not built
   * - tc_stretch (stretch)
     - at most 50 ppm/K
     - 102.19 ppm/K (ss), missed
     - 103.16 ppm/K (ss), missed
     - 103.41 ppm/K (ss), missed
   * - area (stretch)
     - at most 40000 um2
     - 
     - 37668 um2
     - 37461 um2

Extraction takes 6.3 degrees off the stability margin, from 64.57 to 58.31 degrees at ff, 125 °C, 2.5 V and code 2047, and the design keeps 13.3 degrees above the limit where the first layout kept 4.7. The worst case moved from -40 °C to 125 °C, because the nulling resistor removed the right-half-plane zero that set the cold cases, and at 125 °C the path through x sets the margin (Compensation after extraction). The mismatch rows give other samples than the schematic's, because the extraction writes each finger as a device of its own with its own draws. The other rows moved by at most 1 % of their figure on extraction, except the start-up error, which went from 0.0126 to 0.0140 % against its limit of 2 %. Against the first layout the line sensitivity at ff and 125 °C rose from 0.4245 to 0.4478 %/V on the extracted netlist, and the schematic gives 0.4472 %/V, so the change comes with the new schematic and not with its layout.
