* iref_switches: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_switches kg[0] kg[1] kg[2] kg[3] kg[4] r1 r2 r3 r4 r5 r6 trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6] trim[7] trim[8] trim[9] trim[10] vdd vg vss x
XMSE su x vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMSU[1] vg su sumid vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMSU[0] sumid su vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMSD su vss vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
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
XCSU su vss cap_cmim w=15u l=15u m=1
.ends iref_switches
