* the mirror group with bit 1 as a stack of three units, which cannot split into two halves
.subckt iref iout kg[1] tail vg vss x y
XM3 x vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XM4 y vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMO iout vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMT tail vg vss vss sg13_hv_nmos w=5u l=10u ng=2 m=1
XMK1[2] x kg[1] k1[1] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[1] k1[1] kg[1] k1[2] vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
XMK1[0] k1[2] kg[1] vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
.ends
