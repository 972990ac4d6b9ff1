* R1 of rhigh units 0.4 um wide, below the kit's 0.5 um
.subckt r1_case r1 r2 r3 r4 r5 r6 src vdd vss
XRS0 vdd r1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS1[1] r1 rs1_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS1[0] rs1_1 r2 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS2[1] r2 rs2_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS2[0] rs2_1 r3 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS3[1] r3 rs3_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS3[0] rs3_1 r4 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS4[1] r4 rs4_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS4[0] rs4_1 r5 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS5[1] r5 rs5_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRS5[0] rs5_1 r6 vss rhigh w=0.4u l=1.89u m=1 b=0
XRF[1] r6 rf_1 vss rhigh w=0.4u l=1.89u m=1 b=0
XRF[0] rf_1 src vss rhigh w=0.4u l=1.89u m=1 b=0
.ends r1_case
