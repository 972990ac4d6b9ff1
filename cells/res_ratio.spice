* rhigh array: 16 units of a and 8 of b, 1 um by 1.89 um, interleaved about the middle, in a ptap ring
.subckt res_ratio a_1 a_2 b_1 b_2 vss
xa0 a_1 a_n1 vss rhigh w=1u l=1.89u m=1 b=0
xa1 a_n1 a_n2 vss rhigh w=1u l=1.89u m=1 b=0
xa2 a_n2 a_n3 vss rhigh w=1u l=1.89u m=1 b=0
xa3 a_n3 a_n4 vss rhigh w=1u l=1.89u m=1 b=0
xa4 a_n4 a_n5 vss rhigh w=1u l=1.89u m=1 b=0
xa5 a_n5 a_n6 vss rhigh w=1u l=1.89u m=1 b=0
xa6 a_n6 a_n7 vss rhigh w=1u l=1.89u m=1 b=0
xa7 a_n7 a_n8 vss rhigh w=1u l=1.89u m=1 b=0
xa8 a_n8 a_n9 vss rhigh w=1u l=1.89u m=1 b=0
xa9 a_n9 a_n10 vss rhigh w=1u l=1.89u m=1 b=0
xa10 a_n10 a_n11 vss rhigh w=1u l=1.89u m=1 b=0
xa11 a_n11 a_n12 vss rhigh w=1u l=1.89u m=1 b=0
xa12 a_n12 a_n13 vss rhigh w=1u l=1.89u m=1 b=0
xa13 a_n13 a_n14 vss rhigh w=1u l=1.89u m=1 b=0
xa14 a_n14 a_n15 vss rhigh w=1u l=1.89u m=1 b=0
xa15 a_n15 a_2 vss rhigh w=1u l=1.89u m=1 b=0
xb0 b_1 b_n1 vss rhigh w=1u l=1.89u m=1 b=0
xb1 b_n1 b_n2 vss rhigh w=1u l=1.89u m=1 b=0
xb2 b_n2 b_n3 vss rhigh w=1u l=1.89u m=1 b=0
xb3 b_n3 b_n4 vss rhigh w=1u l=1.89u m=1 b=0
xb4 b_n4 b_n5 vss rhigh w=1u l=1.89u m=1 b=0
xb5 b_n5 b_n6 vss rhigh w=1u l=1.89u m=1 b=0
xb6 b_n6 b_n7 vss rhigh w=1u l=1.89u m=1 b=0
xb7 b_n7 b_2 vss rhigh w=1u l=1.89u m=1 b=0
xdummy1 vss vss vss rhigh w=1u l=1.89u m=1 b=0
xdummy2 vss vss vss rhigh w=1u l=1.89u m=1 b=0
.ends res_ratio
