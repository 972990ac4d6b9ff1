* iref_resistor: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_resistor r1 r2 r3 r4 r5 r6 src vdd vss
XRS0 vdd r1 vss rhigh w=1u l=1.89u m=1 b=0
XRS1[1] r1 s1 vss rhigh w=1u l=1.89u m=1 b=0
XRS1[0] s1 r2 vss rhigh w=1u l=1.89u m=1 b=0
XRS2[3] r2 s2[1] vss rhigh w=1u l=1.89u m=1 b=0
XRS2[2] s2[1] s2[2] vss rhigh w=1u l=1.89u m=1 b=0
XRS2[1] s2[2] s2[3] vss rhigh w=1u l=1.89u m=1 b=0
XRS2[0] s2[3] r3 vss rhigh w=1u l=1.89u m=1 b=0
XRS3[7] r3 s3[1] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[6] s3[1] s3[2] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[5] s3[2] s3[3] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[4] s3[3] s3[4] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[3] s3[4] s3[5] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[2] s3[5] s3[6] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[1] s3[6] s3[7] vss rhigh w=1u l=1.89u m=1 b=0
XRS3[0] s3[7] r4 vss rhigh w=1u l=1.89u m=1 b=0
XRS4[15] r4 s4[1] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[14] s4[1] s4[2] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[13] s4[2] s4[3] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[12] s4[3] s4[4] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[11] s4[4] s4[5] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[10] s4[5] s4[6] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[9] s4[6] s4[7] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[8] s4[7] s4[8] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[7] s4[8] s4[9] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[6] s4[9] s4[10] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[5] s4[10] s4[11] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[4] s4[11] s4[12] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[3] s4[12] s4[13] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[2] s4[13] s4[14] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[1] s4[14] s4[15] vss rhigh w=1u l=1.89u m=1 b=0
XRS4[0] s4[15] r5 vss rhigh w=1u l=1.89u m=1 b=0
XRS5[31] r5 s5[1] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[30] s5[1] s5[2] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[29] s5[2] s5[3] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[28] s5[3] s5[4] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[27] s5[4] s5[5] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[26] s5[5] s5[6] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[25] s5[6] s5[7] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[24] s5[7] s5[8] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[23] s5[8] s5[9] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[22] s5[9] s5[10] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[21] s5[10] s5[11] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[20] s5[11] s5[12] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[19] s5[12] s5[13] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[18] s5[13] s5[14] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[17] s5[14] s5[15] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[16] s5[15] s5[16] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[15] s5[16] s5[17] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[14] s5[17] s5[18] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[13] s5[18] s5[19] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[12] s5[19] s5[20] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[11] s5[20] s5[21] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[10] s5[21] s5[22] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[9] s5[22] s5[23] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[8] s5[23] s5[24] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[7] s5[24] s5[25] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[6] s5[25] s5[26] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[5] s5[26] s5[27] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[4] s5[27] s5[28] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[3] s5[28] s5[29] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[2] s5[29] s5[30] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[1] s5[30] s5[31] vss rhigh w=1u l=1.89u m=1 b=0
XRS5[0] s5[31] r6 vss rhigh w=1u l=1.89u m=1 b=0
XRF[41] r6 f[1] vss rhigh w=1u l=1.89u m=1 b=0
XRF[40] f[1] f[2] vss rhigh w=1u l=1.89u m=1 b=0
XRF[39] f[2] f[3] vss rhigh w=1u l=1.89u m=1 b=0
XRF[38] f[3] f[4] vss rhigh w=1u l=1.89u m=1 b=0
XRF[37] f[4] f[5] vss rhigh w=1u l=1.89u m=1 b=0
XRF[36] f[5] f[6] vss rhigh w=1u l=1.89u m=1 b=0
XRF[35] f[6] f[7] vss rhigh w=1u l=1.89u m=1 b=0
XRF[34] f[7] f[8] vss rhigh w=1u l=1.89u m=1 b=0
XRF[33] f[8] f[9] vss rhigh w=1u l=1.89u m=1 b=0
XRF[32] f[9] f[10] vss rhigh w=1u l=1.89u m=1 b=0
XRF[31] f[10] f[11] vss rhigh w=1u l=1.89u m=1 b=0
XRF[30] f[11] f[12] vss rhigh w=1u l=1.89u m=1 b=0
XRF[29] f[12] f[13] vss rhigh w=1u l=1.89u m=1 b=0
XRF[28] f[13] f[14] vss rhigh w=1u l=1.89u m=1 b=0
XRF[27] f[14] f[15] vss rhigh w=1u l=1.89u m=1 b=0
XRF[26] f[15] f[16] vss rhigh w=1u l=1.89u m=1 b=0
XRF[25] f[16] f[17] vss rhigh w=1u l=1.89u m=1 b=0
XRF[24] f[17] f[18] vss rhigh w=1u l=1.89u m=1 b=0
XRF[23] f[18] f[19] vss rhigh w=1u l=1.89u m=1 b=0
XRF[22] f[19] f[20] vss rhigh w=1u l=1.89u m=1 b=0
XRF[21] f[20] f[21] vss rhigh w=1u l=1.89u m=1 b=0
XRF[20] f[21] f[22] vss rhigh w=1u l=1.89u m=1 b=0
XRF[19] f[22] f[23] vss rhigh w=1u l=1.89u m=1 b=0
XRF[18] f[23] f[24] vss rhigh w=1u l=1.89u m=1 b=0
XRF[17] f[24] f[25] vss rhigh w=1u l=1.89u m=1 b=0
XRF[16] f[25] f[26] vss rhigh w=1u l=1.89u m=1 b=0
XRF[15] f[26] f[27] vss rhigh w=1u l=1.89u m=1 b=0
XRF[14] f[27] f[28] vss rhigh w=1u l=1.89u m=1 b=0
XRF[13] f[28] f[29] vss rhigh w=1u l=1.89u m=1 b=0
XRF[12] f[29] f[30] vss rhigh w=1u l=1.89u m=1 b=0
XRF[11] f[30] f[31] vss rhigh w=1u l=1.89u m=1 b=0
XRF[10] f[31] f[32] vss rhigh w=1u l=1.89u m=1 b=0
XRF[9] f[32] f[33] vss rhigh w=1u l=1.89u m=1 b=0
XRF[8] f[33] f[34] vss rhigh w=1u l=1.89u m=1 b=0
XRF[7] f[34] f[35] vss rhigh w=1u l=1.89u m=1 b=0
XRF[6] f[35] f[36] vss rhigh w=1u l=1.89u m=1 b=0
XRF[5] f[36] f[37] vss rhigh w=1u l=1.89u m=1 b=0
XRF[4] f[37] f[38] vss rhigh w=1u l=1.89u m=1 b=0
XRF[3] f[38] f[39] vss rhigh w=1u l=1.89u m=1 b=0
XRF[2] f[39] f[40] vss rhigh w=1u l=1.89u m=1 b=0
XRF[1] f[40] f[41] vss rhigh w=1u l=1.89u m=1 b=0
XRF[0] f[41] src vss rhigh w=1u l=1.89u m=1 b=0
.ends iref_resistor
