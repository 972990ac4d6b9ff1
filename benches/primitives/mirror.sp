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

* reference mirror group at 100 nA in M4, ports iout kg[0..4] tail vg vss x y; every output held at the input drain
* the inner nodes of its off stacks have no port to tie; at ff they stopped the op, which ended in ngspice's transient
* fallback 35 to 97 % off. A shunt of 1e14 ohm at every node (36 fA at 3.6 V, 4e-7 of the unit current) solves them
.option rshunt=1e14
* k code 0: M3 and MO, with the tail MT at its drawn 1:8
iin_g0 vdd g0_y {iunit}
xg0 g0_o vss vss vss vss vss g0_t g0_y vss g0_x g0_y iref_mirror
eg0 g0_hold 0 g0_y 0 1
vg0x g0_hold g0_x 0
vg0o g0_hold g0_o 0
vg0t g0_hold g0_t 0
* k code 31, and each k bit alone with M3
iin_g31 vdd g31_y {iunit}
xg31 g31_o g31_y g31_y g31_y g31_y g31_y g31_t g31_y vss g31_x g31_y iref_mirror
eg31 g31_hold 0 g31_y 0 1
vg31x g31_hold g31_x 0
vg31o g31_hold g31_o 0
vg31t g31_hold g31_t 0
iin_b0 vdd b0_y {iunit}
xb0 b0_o b0_y vss vss vss vss b0_t b0_y vss b0_x b0_y iref_mirror
eb0 b0_hold 0 b0_y 0 1
vb0x b0_hold b0_x 0
vb0o b0_hold b0_o 0
vb0t b0_hold b0_t 0
iin_b1 vdd b1_y {iunit}
xb1 b1_o vss b1_y vss vss vss b1_t b1_y vss b1_x b1_y iref_mirror
eb1 b1_hold 0 b1_y 0 1
vb1x b1_hold b1_x 0
vb1o b1_hold b1_o 0
vb1t b1_hold b1_t 0
iin_b2 vdd b2_y {iunit}
xb2 b2_o vss vss b2_y vss vss b2_t b2_y vss b2_x b2_y iref_mirror
eb2 b2_hold 0 b2_y 0 1
vb2x b2_hold b2_x 0
vb2o b2_hold b2_o 0
vb2t b2_hold b2_t 0
iin_b3 vdd b3_y {iunit}
xb3 b3_o vss vss vss b3_y vss b3_t b3_y vss b3_x b3_y iref_mirror
eb3 b3_hold 0 b3_y 0 1
vb3x b3_hold b3_x 0
vb3o b3_hold b3_o 0
vb3t b3_hold b3_t 0
iin_b4 vdd b4_y {iunit}
xb4 b4_o vss vss vss vss b4_y b4_t b4_y vss b4_x b4_y iref_mirror
eb4 b4_hold 0 b4_y 0 1
vb4x b4_hold b4_x 0
vb4o b4_hold b4_o 0
vb4t b4_hold b4_t 0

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
let im3_ratio = 1
let im3_i_in = 100n
let im3_i_out = i(vg0x)
let imo_ratio = 1
let imo_i_in = 100n
let imo_i_out = i(vg0o)
let imt_ratio = 0.125
let imt_i_in = 100n
let imt_i_out = i(vg0t)
let ik31_ratio = 1.2421875
let ik31_i_in = 100n
let ik31_i_out = i(vg31x)
print im3_ratio im3_i_in im3_i_out
print imo_ratio imo_i_in imo_i_out
print imt_ratio imt_i_in imt_i_out
print ik31_ratio ik31_i_in ik31_i_out
let ik0_ratio = 1.0078125
let ik0_i_in = 100n
let ik0_i_out = i(vb0x)
let ik1_ratio = 1.015625
let ik1_i_in = 100n
let ik1_i_out = i(vb1x)
let ik2_ratio = 1.03125
let ik2_i_in = 100n
let ik2_i_out = i(vb2x)
let ik3_ratio = 1.0625
let ik3_i_in = 100n
let ik3_i_out = i(vb3x)
let ik4_ratio = 1.125
let ik4_i_in = 100n
let ik4_i_out = i(vb4x)
print ik0_ratio ik0_i_in ik0_i_out
print ik1_ratio ik1_i_in ik1_i_out
print ik2_ratio ik2_i_in ik2_i_out
print ik3_ratio ik3_i_in ik3_i_out
print ik4_ratio ik4_i_in ik4_i_out
.endc
.end
