Written by second_review.py on Thu Dec 24 04:00:22 UTC 2026.

# Second review study

## Design

The circuit is the four-transistor delta-VGS core of mesabias in IHP SG13G2 thick oxide, without OTA and trim.
M1 is a diode-connected sg13_hv_pmos of 100 um by 10 um in ten fingers.
M2 is an sg13_hv_pmos of 8 um by 0.8 um with R1 (rhigh, 1 um wide) in its source.
M4 is a diode-connected sg13_hv_nmos of 16 um by 2 um and M3 is the same device scaled by k.
The supply is 3.3 V and the current I is the current of R1.
Every run uses ngspice 45 in batch mode with one thread, and at most four runs go at once.
R1 is trimmed to 100 nA at 27 °C within 0.1 % by repeated runs with l_new = l_old * I / 100 nA.
The temperature coefficient is the box value of Section II of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm Bulk CMOS Technology", TC = (Imax - Imin) / (I(27 °C) * 165 K), taken over -40, -20, 0, 27, 50, 75, 100 and 125 °C.
The whole study took 4 s of wall time.

## Case 1, M2 offset after trim

The offset is a DC source between node x and the gate of M2 at the tt corner with rhigh typ.
A positive offset lowers the gate of M2 and raises its |VGS| by the offset, which acts like a lower |Vth| of M2.
A positive offset raises the current, since at k = 1.00 the trimmed R1 is 191.5 um at +5.4 mV and 142.7 um at -5.4 mV.
For each offset, k runs from 0.85 to 1.15 in steps of 0.01, plus 0.935 and 0.975, and R1 is trimmed for every k.
The best k on the 0.01 grid without offset is 0.96 with 51.9 ppm/K, against 0.975 for tt in the plan.

| offset (mV) | best k | TC at best k (ppm/K) | shift of best k | TC at k = 0.96 (ppm/K) | TC at k = 0.935 (ppm/K) | TC at k = 0.975 (ppm/K) | smaller of the two (ppm/K) | k with TC <= 200 ppm/K |
|---|---|---|---|---|---|---|---|---|
| -5.4 | 1.01 | 62.7 | +0.05 | 375.3 | 610.8 | 244.2 | 244.2 | 0.990 to 1.030 |
| -2.7 | 0.98 | 55.7 | +0.02 | 172.6 | 380.8 | 79.4 | 79.4 | 0.960 to 1.010 |
| +0.0 | 0.96 | 51.9 | +0.00 | 51.9 | 187.7 | 116.9 | 116.9 | 0.935 to 0.980 |
| +2.7 | 0.94 | 62.5 | -0.02 | 152.8 | 69.1 | 239.5 | 69.1 | 0.920 to 0.960 |
| +5.4 | 0.92 | 72.0 | -0.04 | 271.3 | 134.1 | 357.9 | 134.1 | 0.890 to 0.940 |

The full TC against k for every offset follows.

| k | -5.4 mV | -2.7 mV | +0.0 mV | +2.7 mV | +5.4 mV |
|---|---|---|---|---|---|
| 0.850 | 1625.0 | 1257.6 | 960.7 | 714.0 | 505.0 |
| 0.860 | 1485.0 | 1138.0 | 856.3 | 621.5 | 422.0 |
| 0.870 | 1347.0 | 1023.5 | 756.0 | 532.2 | 341.9 |
| 0.880 | 1220.2 | 912.8 | 659.4 | 446.3 | 264.5 |
| 0.890 | 1098.8 | 807.4 | 566.4 | 363.3 | 192.4 |
| 0.900 | 981.6 | 706.1 | 476.9 | 283.2 | 136.4 |
| 0.910 | 870.2 | 608.7 | 390.6 | 205.8 | 88.2 |
| 0.920 | 763.3 | 515.0 | 307.3 | 141.3 | 72.0 |
| 0.930 | 660.6 | 424.7 | 226.9 | 91.5 | 111.9 |
| 0.935 | 610.8 | 380.8 | 187.7 | 69.1 | 134.1 |
| 0.940 | 561.9 | 337.6 | 151.2 | 62.5 | 159.1 |
| 0.950 | 466.8 | 253.7 | 97.2 | 103.7 | 211.4 |
| 0.960 | 375.3 | 172.6 | 51.9 | 152.8 | 271.3 |
| 0.970 | 287.1 | 105.6 | 93.0 | 208.4 | 329.4 |
| 0.975 | 244.2 | 79.4 | 116.9 | 239.5 | 357.9 |
| 0.980 | 202.1 | 55.7 | 143.6 | 270.2 | 385.9 |
| 0.990 | 120.0 | 79.5 | 202.7 | 330.1 | 440.8 |
| 1.000 | 62.8 | 131.5 | 266.6 | 388.3 | 494.1 |
| 1.010 | 62.7 | 193.8 | 328.6 | 444.8 | 546.0 |
| 1.020 | 115.8 | 260.3 | 388.7 | 499.7 | 596.5 |
| 1.030 | 181.4 | 324.6 | 447.1 | 553.1 | 645.7 |
| 1.040 | 250.7 | 387.0 | 503.8 | 605.0 | 693.6 |
| 1.050 | 317.9 | 447.6 | 558.9 | 655.5 | 740.2 |
| 1.060 | 382.9 | 506.4 | 612.5 | 704.8 | 785.6 |
| 1.070 | 446.0 | 563.5 | 664.7 | 752.7 | 830.0 |
| 1.080 | 507.2 | 619.0 | 715.4 | 799.4 | 873.2 |
| 1.090 | 566.6 | 672.9 | 764.7 | 844.9 | 915.4 |
| 1.100 | 624.3 | 725.4 | 812.8 | 889.2 | 963.1 |
| 1.110 | 680.3 | 776.4 | 859.7 | 932.5 | 1002.8 |
| 1.120 | 734.8 | 826.1 | 905.4 | 981.4 | 1041.6 |
| 1.130 | 787.8 | 874.5 | 949.9 | 1022.1 | 1079.5 |
| 1.140 | 839.3 | 921.7 | 993.3 | 1061.8 | 1116.6 |
| 1.150 | 889.4 | 967.6 | 1042.0 | 1100.7 | 1152.9 |

### Verdict

At the zero-offset best k of 0.96, an offset of 5.4 mV leaves 271.3 ppm/K for the positive sign and 375.3 ppm/K for the negative sign, against about 390 ppm/K in the review.
The best k moves by -0.04 for +5.4 mV and by +0.05 for -5.4 mV, so the two signs need opposite moves, against a move of about 0.07 in the review.
With only k = 0.935 and k = 0.975 available, the better of the two leaves 134.1 ppm/K at +5.4 mV and 244.2 ppm/K at -5.4 mV, against at least 250 ppm/K in the review and the 200 ppm/K limit.
A threshold offset that raises |Vth| of M2 by 5.4 mV is the -5.4 mV row here.
The case holds partly, since the conclusion on the 200 ppm/K limit holds and the figures of the review are somewhat larger than simulated.

## Case 2, R1 code step

With k = 1.00 and 3.3 V at every corner, R1 is trimmed to 100 nA at 27 °C, and then every code of a five-bit array (32 equal steps) and of a six-bit array (64 equal steps) from 90 to 290 squares is simulated.
R1 is modelled as one rhigh device of the code length, so the contacts of the segments are not included.
Squares are counted as the drawn length over the drawn width of 1 um.
The step is the ratio of the two currents around 100 nA minus one.
The half step is (I_short - I_long) / (I_short + I_long), the worst error of the nearest code when the required R1 falls anywhere between the two codes.

| corner | R1 for 100 nA (squares) | bits | codes around 100 nA (squares) | currents (nA) | step | half step | error of the nearest code |
|---|---|---|---|---|---|---|---|
| ss / res_wcs | 117.8 | 5 | 115.81 and 122.26 | 101.76 and 96.23 | 5.75 % | 2.79 % | 1.76 % |
| ss / res_wcs | 117.8 | 6 | 115.40 and 118.57 | 102.13 and 99.31 | 2.84 % | 1.40 % | 0.69 % |
| tt / res_typ | 167.2 | 5 | 160.97 and 167.42 | 103.92 and 99.80 | 4.13 % | 2.02 % | 0.20 % |
| tt / res_typ | 167.2 | 6 | 166.19 and 169.37 | 100.56 and 98.62 | 1.97 % | 0.97 % | 0.56 % |
| ff / res_bcs | 250.3 | 5 | 244.84 and 251.29 | 102.33 and 99.63 | 2.71 % | 1.34 % | 0.37 % |
| ff / res_bcs | 250.3 | 6 | 248.73 and 251.90 | 100.68 and 99.38 | 1.31 % | 0.65 % | 0.62 % |

A die with slightly different resistance or threshold needs a different R1.
Its current is taken as the ss / res_wcs curve scaled by a constant, so the worst nearest-code error is the largest half step between neighbouring codes within 10 % of 117.8 squares.

| bits | codes covered (squares) | largest half step |
|---|---|---|
| 5 | 109.4 to 128.7 | 2.96 % |
| 6 | 109.0 to 128.1 | 1.48 % |

### Verdict

At ss with rhigh wcs the core needs 117.8 squares, against about 110 in the review.
The neighbouring five-bit codes differ by 5.75 % in current there, and the nearest code is 1.76 % off for this exact die.
Over required R1 values within 10 % of that point the nearest five-bit code can be 2.96 % off, which is above the 2 % search limit, while six bits keep it at 1.48 %.
At tt the five-bit half step is 2.02 %.
The case holds.

## Case 3, zero state of the DC solution

The start-up circuit, OTA and output of the reference are not drawn yet, so the case cannot be run on them.
The bare core at tt with rhigh typ, k = 0.96 and R1 trimmed to 100 nA is solved by an operating point without a nodeset and with a nodeset at the zero state.

| start | current at 27 °C (nA) | current at 125 °C (nA) |
|---|---|---|
| no nodeset | 100.05 | 99.31 |
| nodeset at the zero state, v(x) = vdd and v(y) = 0 | 100.05 | 99.38 |

### Verdict

ngspice finds the live point of the bare core from every start.
The bare core cannot show whether the full loop with its OTA and start-up settles in the zero state, so the case stays open until the start-up bench is built.
