* nmos row of three switches with a gate each
.subckt row_n3 d0 d1 d2 g0 g1 g2 s1 vss
xa d0 g0 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xb d1 g1 s1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xc d2 g2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xdummy1 vss vss vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xdummy2 vss vss vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends row_n3
