* iref_ota: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_ota tail vdd vg vss x y
XMPA a a vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPC c a vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPB b b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPD vg b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMA a x tail vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB b y tail vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMNC c c vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMND vg c vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends iref_ota
