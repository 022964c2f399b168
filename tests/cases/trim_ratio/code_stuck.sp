* code_stuck.sp: every code gives the same output, as if the code never
* reached the DAC
.control
let out_low   = 0.0002
let out_below = 0.0002
let out_half  = 0.0002
let out_whole = 0.0002
let out_next  = 0.0002
let out_high  = 0.0002
.endc
.include trim_ratio_body.sp
.end
