* netlisted by xschem from cells/iref/iref.sch (make netlists)
.subckt iref vdd vss iout trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
*.PININFO vdd:B vss:B iout:O trim[10:0]:I
XM1 x x vdd vdd sg13_hv_pmos w=200u l=5u ng=20 m=1
XM2 y x src vdd sg13_hv_pmos w=32u l=0.8u ng=4 m=1
XMSE su x vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMSU[1] vg su sumid vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMSU[0] sumid su vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMPA a a vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPC c a vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPB b b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPD vg b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XM3 x vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XM4 y vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMO iout vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMT tail vg vss vss sg13_hv_nmos w=5u l=10u ng=2 m=1
XMA a x tail vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB b y tail vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMNC c c vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMND vg c vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMSD su vss vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
XMK0[7] x kg[0] k0[1] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[6] k0[1] kg[0] k0[2] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[5] k0[2] kg[0] k0[3] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[4] k0[3] kg[0] k0[4] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[3] k0[4] kg[0] k0[5] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[2] k0[5] kg[0] k0[6] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[1] k0[6] kg[0] k0[7] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK0[0] k0[7] kg[0] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[3] x kg[1] k1[1] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[2] k1[1] kg[1] k1[2] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[1] k1[2] kg[1] k1[3] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[0] k1[3] kg[1] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK2[1] x kg[2] k2 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK2[0] k2 kg[2] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK3 x kg[3] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK4[1] x kg[4] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK4[0] x kg[4] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMKP[4] vg trim[10] kg[4] vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKP[3] vg trim[9] kg[3] vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKP[2] vg trim[8] kg[2] vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKP[1] vg trim[7] kg[1] vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKP[0] vg trim[6] kg[0] vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKN[4] kg[4] trimb[10] vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKN[3] kg[3] trimb[9] vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKN[2] kg[2] trimb[8] vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKN[1] kg[1] trimb[7] vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMKN[0] kg[0] trimb[6] vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMIP[10] trimb[10] trim[10] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[9] trimb[9] trim[9] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[8] trimb[8] trim[8] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[7] trimb[7] trim[7] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[6] trimb[6] trim[6] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[5] trimb[5] trim[5] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[4] trimb[4] trim[4] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[3] trimb[3] trim[3] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[2] trimb[2] trim[2] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[1] trimb[1] trim[1] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIP[0] trimb[0] trim[0] vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMIN[10] trimb[10] trim[10] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[9] trimb[9] trim[9] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[8] trimb[8] trim[8] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[7] trimb[7] trim[7] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[6] trimb[6] trim[6] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[5] trimb[5] trim[5] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[4] trimb[4] trim[4] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[3] trimb[3] trim[3] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[2] trimb[2] trim[2] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[1] trimb[1] trim[1] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIN[0] trimb[0] trim[0] vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMS[5] r6 trimb[5] r5 vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XMS[4] r5 trimb[4] r4 vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XMS[3] r4 trimb[3] r3 vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XMS[2] r3 trimb[2] r2 vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XMS[1] r2 trimb[1] r1 vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XMS[0] r1 trimb[0] vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 m=1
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
XCC vg yc cap_cmim w=25.8u l=25.8u m=1
XRZ[19] yc z[1] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[18] z[1] z[2] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[17] z[2] z[3] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[16] z[3] z[4] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[15] z[4] z[5] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[14] z[5] z[6] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[13] z[6] z[7] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[12] z[7] z[8] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[11] z[8] z[9] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[10] z[9] z[10] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[9] z[10] z[11] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[8] z[11] z[12] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[7] z[12] z[13] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[6] z[13] z[14] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[5] z[14] z[15] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[4] z[15] z[16] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[3] z[16] z[17] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[2] z[17] z[18] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[1] z[18] z[19] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[0] z[19] y vss rhigh w=0.5u l=12.5u m=1 b=0
XCX x vdd cap_cmim w=57.7u l=57.7u m=1
XCSU su vss cap_cmim w=15u l=15u m=1
.ends
