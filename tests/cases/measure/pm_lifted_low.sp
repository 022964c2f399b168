* pm_lifted_low.sp: pm_lifted with its second pole at 30 MHz, under the limit
.param a0 = 1e3 f1 = 1e5 f2 = 3e7 f0 = 2e4 q = 1 turn = 1
.include pm_lifted_body.sp
.end
