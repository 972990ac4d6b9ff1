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

The table is made by ``python -m mesabias.operating`` with the power-on code at 27 °C and the corner's supply. The region is weak where VGS lies below the model's threshold, and saturated where VDS exceeds the model's saturation voltage. Equation 7 is evaluated with the thresholds of M1 and M2 at the operating point, the slope factor of the sizing study and k as the ratio of the currents of M1 and M2, and ``tests/test_iref.py`` requires it within 10 % of I R1 at every corner and repeats the tt column.

.. include:: iref_op.rst

Every device that switches or sees the full supply reaches 3.6 V at the top of the supply range, 0.3 V over the 3.3 V of the model card. This is listed in ``signoff/pending``.

Loop and start-up
-----------------

Bench ``loop`` (``mesabias/benches/loop.py``) breaks the loop at vg by Middlebrook's double injection between the OTA's output devices and the rest of vg, on the netlist that signoff supplies, with a nodeset of 0.5 V on vg, and prints ``phase_margin_deg`` for code 0 and code 2047. Bench ``startup`` (``mesabias/benches/startup.py``) ramps the supply and the trim pins over 1 ms with the power-on code and prints ``error_pct``, the largest deviation of the iout current over 2.0 to 2.2 ms from its DC value at the same code, corner, supply and temperature. The DC value is solved with the nodeset on vg, and it counts as live only when it lies within 10 % of the current of the power-on code at the corner and 27 °C in the table above (``startup.LIVE``, which ``tests/test_iref.py`` compares with the table) and the start-up gate su ends within 0.2 V of vdd. Otherwise the error is taken against that stated current, which the zero state and a start-up device left on cannot meet, and a DC value that cannot be solved counts as 100 %. Every bench loads iout with a diode-connected sg13_hv_pmos of 40 um by 10 um to vdd.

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

The deliberate test bugs of ``tests/faults/`` are run by the same command. The capacitors cut to 0.1 pF fail the stability row (21.8 degrees at worst), and the start-up gate tied to vss or to vdd fails the start-up row. The capacitor cut does not fail the start-up row, because the loop stays stable with 22 to 55 degrees and the output settles well within 1 ms. ``tests/test_iref.py`` holds that case as an expected failure, and it is listed in ``signoff/pending``.

The probe is compared in ``tests/test_iref.py`` with a hand calculation at tt and 27 °C: the crossover as the OTA's gm over 2π Cc, and the phase of the poles at x (gm of M1 against Cx and the gate capacitance of M1 and the OTA input) and at the OTA's mirror node, from the operating-point values of the devices. The test requires the crossover within a factor of 2 and the margin within 20 degrees, and the margin within 15 degrees of the 58.3 degrees that the sizing study gave with its stand-in OTA.

The loop-breaking DC sweep in ``tests/test_iref.py`` drives vg from a source inside a copy of the cell, from 1.2 V down to 0 in steps of 2.5 mV, and reads the current that the OTA returns into vg. At ss, ff, sf and fs and at -40, 27 and 125 °C it changes sign once above the leakage of the zero state, and at 27 °C that point lies within 2 mV of vg in the table above with the iout current within 3 %. At tt and -40 °C the sweep stops on ngspice's singular matrix at an rhigh node of R1, and at some corners one sweep point gives a negative iout, which no sinking output can, so such points are left out. Both are listed in ``signoff/pending``.
