* capacitors of the reference with faults for tests/test_iref_capacitors.py
.subckt iref_capacitors vdd vg vss x y
XCC vg y cap_cmim w=25.8u l=25.8u m=1
XCX x vdd cap_cmim w=57.7 l=57.7 m=1
XC1 vg vss cap_cmim w=10u m=1
XMS d vg vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends iref_capacitors
