* pm_dipped.sp: pm_lifted with its phase turned down instead of up
.param a0 = 1e3 f1 = 1e5 f2 = 3e8 f0 = 2e4 q = 1 turn = -1
.include pm_lifted_body.sp
.end
