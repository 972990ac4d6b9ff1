* pmos core pair: the long diode M1 in twenty fingers and the short M2 in four, in an ntap ring
.subckt pair_core src vdd x y
xm1_1 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_2 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_3 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_4 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_5 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_6 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_7 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_8 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_9 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_10 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_11 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_12 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_13 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_14 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_15 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_16 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_17 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_18 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_19 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm1_20 x x vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xm2_1 y x src vdd sg13_hv_pmos w=8u l=0.8u ng=1 m=1
xm2_2 y x src vdd sg13_hv_pmos w=8u l=0.8u ng=1 m=1
xm2_3 y x src vdd sg13_hv_pmos w=8u l=0.8u ng=1 m=1
xm2_4 y x src vdd sg13_hv_pmos w=8u l=0.8u ng=1 m=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xdummy3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
xdummy4 vdd vdd vdd vdd sg13_hv_pmos w=10u l=5u ng=1 m=1
.ends pair_core
