* nmos pair of the OTA in a common-centroid grid, four units each, in a ptap ring
.subckt pair_ota a b inn inp tail vss
xa1 a inp tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xa2 a inp tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xa3 a inp tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xa4 a inp tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xb1 b inn tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xb2 b inn tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xb3 b inn tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xb4 b inn tail vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xdummy1 vss vss vss vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xdummy2 vss vss vss vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xdummy3 vss vss vss vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
xdummy4 vss vss vss vss sg13_hv_nmos w=2.5u l=2u ng=1 m=1
.ends pair_ota
