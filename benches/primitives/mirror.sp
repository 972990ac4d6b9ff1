* mirror ratio at 100 nA a unit, output held at the input drain voltage
.param iunit=100n
vdd vdd 0 {vdd}
vss vss 0 0

* nmos 1:4
iin_n vdd n_in {iunit}
xn n_in n_out n_in vss mirror_n4
en n_hold 0 n_in 0 1
vn n_hold n_out 0

* pmos 1:2
iin_p p_in 0 {iunit}
xp p_in p_out p_in vdd mirror_p2
ep p_hold 0 p_in 0 1
vp p_out p_hold 0

.control
set numdgt=12
op
let n4_ratio = 4
let n4_i_in = 100n
let n4_i_out = i(vn)
let p2_ratio = 2
let p2_i_in = 100n
let p2_i_out = i(vp)
print n4_ratio n4_i_in n4_i_out
print p2_ratio p2_i_in p2_i_out
.endc
.end
