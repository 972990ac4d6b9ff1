Written by mirror_matching.py on Thu Dec 24 04:00:12 UTC 2026.

# Mirror matching against unit size

The 1:4 NMOS and 1:2 PMOS mirrors of the primitive samples are simulated from their schematic with the unit size below, 100 nA in the input unit and the output held at the input's drain voltage, as in the mirror bench.
Every unit is one finger. Each size runs the 40 seeds 1 to 40 of the kit's mismatch models (mos_tt_mismatch) at 27 °C and 3.3 V.
The spread is the sample standard deviation of the signed ratio error, and the gate voltage is the mean over the seeds.

| unit W / L (um) | gate area (um2) | NMOS 1:4 spread | NMOS VGS (V) | PMOS 1:2 spread | PMOS VSG (V) |
|---|---|---|---|---|---|
| 2 / 2 | 4 | 8.01 % | 0.576 | 4.41 % | 0.687 |
| 4 / 4 | 16 | 3.88 % | 0.561 | 2.16 % | 0.695 |
| 4 / 8 | 32 | 2.30 % | 0.589 | 1.24 % | 0.747 |
| 8 / 8 | 64 | 1.93 % | 0.552 | 1.07 % | 0.699 |
| 10 / 20 | 200 | 0.92 % | 0.582 | 0.49 % | 0.749 |
| 10 / 40 | 400 | 0.53 % | 0.624 | 0.27 % | 0.812 |
