* half_quarter.sp: half a unit on one node, a quarter step down; the carry
* a quarter step long and the step at code 32 1.2 times the mean
.control
let out_low   = -0.032
let out_below = -0.00125
let out_half  = 0
let out_whole = 0.0003
let out_next  = 0.0012
let out_high  = 0.031
.endc
.include trim_ratio_body.sp
.end
