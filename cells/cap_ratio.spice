* cap_cmim array: 8 units of cb and 4 of ca, 5 um by 5 um, in a ring of 20 dummies and a ptap ring
.subckt cap_ratio bot ca cb vss
xa1 ca bot cap_cmim w=5u l=5u m=1
xa2 ca bot cap_cmim w=5u l=5u m=1
xa3 ca bot cap_cmim w=5u l=5u m=1
xa4 ca bot cap_cmim w=5u l=5u m=1
xb1 cb bot cap_cmim w=5u l=5u m=1
xb2 cb bot cap_cmim w=5u l=5u m=1
xb3 cb bot cap_cmim w=5u l=5u m=1
xb4 cb bot cap_cmim w=5u l=5u m=1
xb5 cb bot cap_cmim w=5u l=5u m=1
xb6 cb bot cap_cmim w=5u l=5u m=1
xb7 cb bot cap_cmim w=5u l=5u m=1
xb8 cb bot cap_cmim w=5u l=5u m=1
xdummy1 bot bot cap_cmim w=5u l=5u m=1
xdummy2 bot bot cap_cmim w=5u l=5u m=1
xdummy3 bot bot cap_cmim w=5u l=5u m=1
xdummy4 bot bot cap_cmim w=5u l=5u m=1
xdummy5 bot bot cap_cmim w=5u l=5u m=1
xdummy6 bot bot cap_cmim w=5u l=5u m=1
xdummy7 bot bot cap_cmim w=5u l=5u m=1
xdummy8 bot bot cap_cmim w=5u l=5u m=1
xdummy9 bot bot cap_cmim w=5u l=5u m=1
xdummy10 bot bot cap_cmim w=5u l=5u m=1
xdummy11 bot bot cap_cmim w=5u l=5u m=1
xdummy12 bot bot cap_cmim w=5u l=5u m=1
xdummy13 bot bot cap_cmim w=5u l=5u m=1
xdummy14 bot bot cap_cmim w=5u l=5u m=1
xdummy15 bot bot cap_cmim w=5u l=5u m=1
xdummy16 bot bot cap_cmim w=5u l=5u m=1
xdummy17 bot bot cap_cmim w=5u l=5u m=1
xdummy18 bot bot cap_cmim w=5u l=5u m=1
xdummy19 bot bot cap_cmim w=5u l=5u m=1
xdummy20 bot bot cap_cmim w=5u l=5u m=1
.ends cap_ratio
