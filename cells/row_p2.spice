* pmos pair of equal w/l and different l, a gate for each device
.subckt row_p2 src vdd x y
xa1 x x vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xa2 x x vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xb y x src vdd sg13_hv_pmos w=4.5u l=0.45u ng=1 m=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends row_p2
