* nmos 1:4 mirror in a ptap ring
.subckt mirror_n4 d_in d_out gate vss
xin d_in gate vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xout1 d_out gate vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xout2 d_out gate vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xout3 d_out gate vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xout4 d_out gate vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xdummy1 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xdummy2 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends mirror_n4
