* pm_leading.sp: pm_lifted with its turn at 100 MHz, so it leads at crossover
.param a0 = 1e3 f1 = 1e5 f2 = 3e8 f0 = 1e8 q = 1 turn = 1
.include pm_lifted_body.sp
.end
