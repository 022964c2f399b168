* half_minus.sp: 1 mV steps, the half element half a step down
.control
let out_low   = -0.032
let out_below = -0.001
let out_half  = 0
let out_whole = 0.0005
let out_next  = 0.001
let out_high  = 0.031
.endc
.include trim_ratio_body.sp
.end
