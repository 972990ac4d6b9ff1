* drawn ratios of the rhigh arrays: 16 units of a against 8 of b, and the R1 segments against the fixed part
vdd vdd 0 {vdd}
vss vss 0 0
va a_1 0 0.1
vb b_1 0 0.1
x1 a_1 0 b_1 0 vss res_ratio

* 1 uA down the whole R1 chain, every tap left open
ichain 0 top 1u
vsrc src 0 0
x2 r1 r2 r3 r4 r5 r6 src top vss iref_resistor

.control
set numdgt=12
op
let r_a = 0.1 / -i(va)
let r_b = 0.1 / -i(vb)
let ratio_signed_pct = (r_a / (2 * r_b) - 1) * 100

let r_fixed = v(r6) / 1u
let r_seg0 = (v(top) - v(r1)) / 1u
let r_seg1 = (v(r1) - v(r2)) / 1u
let r_seg2 = (v(r2) - v(r3)) / 1u
let r_seg3 = (v(r3) - v(r4)) / 1u
let r_seg4 = (v(r4) - v(r5)) / 1u
let r_seg5 = (v(r5) - v(r6)) / 1u
let seg0_signed_pct = (r_seg0 / r_fixed * 42 - 1) * 100
let seg1_signed_pct = (r_seg1 / r_fixed * 21 - 1) * 100
let seg2_signed_pct = (r_seg2 / r_fixed * 10.5 - 1) * 100
let seg3_signed_pct = (r_seg3 / r_fixed * 5.25 - 1) * 100
let seg4_signed_pct = (r_seg4 / r_fixed * 2.625 - 1) * 100
let seg5_signed_pct = (r_seg5 / r_fixed * 1.3125 - 1) * 100

* the row holds the larger of the two drawn ratios' errors
let ratio_error_pct = (abs(ratio_signed_pct) + abs(seg5_signed_pct) + abs(abs(ratio_signed_pct) - abs(seg5_signed_pct))) / 2
print r_a r_b ratio_signed_pct
print r_fixed r_seg5 seg0_signed_pct seg1_signed_pct seg2_signed_pct seg3_signed_pct seg4_signed_pct seg5_signed_pct
print ratio_error_pct
.endc
.end
