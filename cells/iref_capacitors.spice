* iref_capacitors: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_capacitors vdd vg vss x y
XCC vg yc cap_cmim w=25.8u l=25.8u m=1
XRZ[19] yc z[1] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[18] z[1] z[2] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[17] z[2] z[3] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[16] z[3] z[4] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[15] z[4] z[5] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[14] z[5] z[6] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[13] z[6] z[7] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[12] z[7] z[8] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[11] z[8] z[9] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[10] z[9] z[10] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[9] z[10] z[11] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[8] z[11] z[12] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[7] z[12] z[13] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[6] z[13] z[14] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[5] z[14] z[15] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[4] z[15] z[16] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[3] z[16] z[17] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[2] z[17] z[18] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[1] z[18] z[19] vss rhigh w=0.5u l=12.5u m=1 b=0
XRZ[0] z[19] y vss rhigh w=0.5u l=12.5u m=1 b=0
XCX x vdd cap_cmim w=57.7u l=57.7u m=1
.ends iref_capacitors
