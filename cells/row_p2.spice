* pmos row with a gate for each device
.subckt row_p2 src vdd x y
xa x x vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
xb y x src vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends row_p2
