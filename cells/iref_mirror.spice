* iref_mirror: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_mirror iout kg[0] kg[1] kg[2] kg[3] kg[4] tail vg vss x y
XM3 x vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XM4 y vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMO iout vg vss vss sg13_hv_nmos w=40u l=10u ng=16 m=1
XMT tail vg vss vss sg13_hv_nmos w=5u l=10u ng=2 m=1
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
.ends iref_mirror
