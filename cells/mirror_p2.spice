* pmos 1:2 mirror in an ntap ring
.subckt mirror_p2 d_in d_out gate vdd
xin d_in gate vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xout1 d_out gate vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xout2 d_out gate vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
.ends mirror_p2
