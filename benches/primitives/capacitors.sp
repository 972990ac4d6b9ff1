* drawn ratio of the cap_cmim array: cb of 8 units against ca of 4, bottom plate driven, tops held at ground
vdd vdd 0 {vdd}
vss vss 0 0
vbot bot 0 dc 0 ac 1
va ca 0 0
vb cb 0 0
x1 bot ca cb vss cap_ratio

.control
set numdgt=12
ac lin 1 1meg 1meg
let c_a = abs(i(va)) / (2 * pi * 1e6)
let c_b = abs(i(vb)) / (2 * pi * 1e6)
let ratio_signed_pct = (c_b / (2 * c_a) - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
let ca_ff = c_a * 1e15
let cb_ff = c_b * 1e15
print ca_ff cb_ff ratio_signed_pct ratio_error_pct
.endc
.end
