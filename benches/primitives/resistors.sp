* drawn ratio of the rhigh array: 16 units of a against 8 units of b
vdd vdd 0 {vdd}
vss vss 0 0
va a_1 0 0.1
vb b_1 0 0.1
x1 a_1 0 b_1 0 vss res_ratio

.control
set numdgt=12
op
let r_a = 0.1 / -i(va)
let r_b = 0.1 / -i(vb)
let ratio_signed_pct = (r_a / (2 * r_b) - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
print r_a r_b ratio_signed_pct ratio_error_pct
.endc
.end
