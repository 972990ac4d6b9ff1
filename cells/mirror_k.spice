* nmos mirror of the reference: M4 and M3 of sixteen fingers and the five k devices, bits 0 to 2 as series stacks
.subckt mirror_k k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_1 k1_2 k1_3 k2_1 kg0 kg1 kg2 kg3 kg4 vg vss x y
xm4_1 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_2 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_3 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_4 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_5 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_6 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_7 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_8 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_9 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_10 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_11 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_12 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_13 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_14 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_15 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm4_16 y vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_1 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_2 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_3 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_4 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_5 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_6 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_7 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_8 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_9 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_10 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_11 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_12 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_13 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_14 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_15 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xm3_16 x vg vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_0 x kg0 k0_1 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_1 k0_1 kg0 k0_2 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_2 k0_2 kg0 k0_3 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_3 k0_3 kg0 k0_4 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_4 k0_4 kg0 k0_5 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_5 k0_5 kg0 k0_6 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_6 k0_6 kg0 k0_7 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk0_7 k0_7 kg0 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk1_0 x kg1 k1_1 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk1_1 k1_1 kg1 k1_2 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk1_2 k1_2 kg1 k1_3 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk1_3 k1_3 kg1 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk2_0 x kg2 k2_1 vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk2_1 k2_1 kg2 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk3 x kg3 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk4_0 x kg4 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xk4_1 x kg4 vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xdummy1 vss vss vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
xdummy2 vss vss vss vss sg13_hv_nmos w=2.5u l=10u ng=1 m=1
.ends mirror_k
