* input offset of the common-centroid pair: equal drain currents at equal drain voltages
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 1.0
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5
vd vd 0 0
ia ta 0 25n
vtail tail ta 0
va hold_a a 0
vb hold_b b 0
vha hold_a 0 1.5
vhb hold_b 0 1.5
x1 a b inn inp tail vss pair_ota

.control
set numdgt=12
dc vd -20m 20m 20u
let unbalance = i(va) - i(vb)
meas dc crossing when unbalance=0
let offset_mv = abs(crossing) * 1000
print offset_mv
.endc
.end
