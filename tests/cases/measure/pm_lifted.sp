* pm_lifted.sp: 60 dB, poles at 100 kHz and 300 MHz, phase lifted a turn by 20 kHz
.param a0 = 1e3 f1 = 1e5 f2 = 3e8 f0 = 2e4 q = 1 turn = 1
.include pm_lifted_body.sp
.end
