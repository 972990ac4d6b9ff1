# Compensation of the extracted loop

`compensation.py` takes an extracted netlist of `iref`, scales the area of every cap_cmim on the nets of Cc (vg to y), Cx (x to vdd) or C1 (vg to vss), and can move Cc's plates on y to a node of their own that a nulling resistor joins to y, either an ideal resistor (`rz`) or one rhigh of 0.5 um by `rzl` um. It then runs the loop bench at codes 0 and 2047 at each corner, temperature and supply that it is given and prints the least margin. The ideal resistor is an element of the study only.

`python studies/compensation/compensation.py NETLIST RUNFOLDER VARIANT ...` was run outside CI on 2026-12-25 on the netlist that `signoff extract signoff/iref.toml iref` wrote for the layout of commit a32d311 (C1 of 0.15 pF, Cc of 1.0 pF, Cx of 5.0 pF, no nulling resistor), at the five corners, at -40 and 125 °C and at 2.5 and 3.6 V. Rows marked -40 °C ran at that temperature alone.

| variant | least margin (degrees) | where |
|---|---|---|
| as drawn | 49.68 | ff, -40 °C, 2.5 V, code 2047 |
| C1 removed | 50.15 | ff, -40 °C, 2.5 V |
| Cc times 1.25 (-40 °C) | 51.51 | ff, -40 °C, 3.6 V |
| Cc times 1.5 (-40 °C) | 53.04 | ff, -40 °C, 3.6 V |
| Cc times 2 (-40 °C) | 55.52 | ff, -40 °C, 3.6 V |
| Cx times 1.5 (-40 °C) | 52.81 | ff, -40 °C, 2.5 V |
| Cc times 1.5, C1 removed | 51.58 | ff, 125 °C, 2.5 V |
| Cc times 2, C1 removed | 51.88 | ff, 125 °C, 2.5 V |
| Cc times 1.5, Cx times 1.2, C1 removed | 53.45 | ff, 125 °C, 2.5 V |
| Cx times 1.5, C1 removed | 53.27 | ff, -40 °C, 2.5 V |
| Cc times 1.25, Cx times 1.5, C1 removed | 54.80 | ff, -40 °C, 3.6 V |
| ideal 400 kOhm in series with Cc, C1 removed | 56.84 | ff, 125 °C, 2.5 V |
| rhigh of 0.5 by 240 um, C1 removed | 57.28 | ff, 125 °C, 2.5 V |
| rhigh of 0.5 by 300 um, C1 removed | 58.75 | ff, 125 °C, 2.5 V |
| rhigh of 0.5 by 300 um, C1 kept | 58.24 | ff, 125 °C, 2.5 V |
| rhigh of 0.5 by 400 um, C1 removed | 61.21 | ff, 125 °C, 2.5 V |
| Cc and Cx at 0.1 pF, rhigh of 0.5 by 300 um, C1 removed | 20.44 | ff, -40 °C, 2.5 V |

At -40 °C the margin is set by the right-half-plane zero of Cc at gm of M4 over Cc, which more Cc moves closer to the crossover while it splits the poles further, and at 125 °C by the path through x, which only Cx filters. A resistor in series with Cc larger than 1/gm of M4 (about 0.3 to 0.4 MOhm) moves the zero into the left half plane and helps at both ends. The design takes 20 rhigh units of 0.5 um by 12.5 um in series (250 um of length, about 0.74 MOhm at 27 °C) and removes C1, and the last row shows that the capacitor cut of the fault entry still fails the stability row with the resistor in place.
