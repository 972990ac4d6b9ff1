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

* reference mirror at 100 nA in M4: M3 alone (k code 0) and M3 with every k device (k code 31)
iin_m vdd m_y {iunit}
* the stacks of k code 0 are off, so their inner nodes are tied to vss; left floating they stopped the op at ff
xm0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss m_y vss m0_x m_y mirror_k
em0 m0_hold 0 m_y 0 1
vm0 m0_hold m0_x 0
iin_k vdd q_y {iunit}
xk31 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 q1_1 q1_2 q1_3 q2_1 q_y q_y q_y q_y q_y q_y vss k31_x q_y mirror_k
ek31 k31_hold 0 q_y 0 1
vk31 k31_hold k31_x 0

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
let m3_ratio = 1
let m3_i_in = 100n
let m3_i_out = i(vm0)
let k31_ratio = 1.2421875
let k31_i_in = 100n
let k31_i_out = i(vk31)
print m3_ratio m3_i_in m3_i_out
print k31_ratio k31_i_in k31_i_out
.endc
.end
