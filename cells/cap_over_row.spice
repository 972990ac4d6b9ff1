* cap_cmim of 15 um by 15 um over a row of four nmos switches and its ptap ring
.subckt cap_over_row bot d0 d1 d2 d3 g0 g1 g2 g3 top vss
xa d0 g0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xb d1 g1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xc d2 g2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xe d3 g3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdummy1 vss vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdummy2 vss vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcap top bot cap_cmim w=15u l=15u m=1
.ends cap_over_row
