* iref_capacitors: written by python -m mesabias.blocks.iref_groups from cells/iref/iref.spice
.subckt iref_capacitors vdd vg vss x y
XCC vg y cap_cmim w=25.8u l=25.8u m=1
XCX x vdd cap_cmim w=57.7u l=57.7u m=1
XC1 vg vss cap_cmim w=10u l=10u m=1
.ends iref_capacitors
