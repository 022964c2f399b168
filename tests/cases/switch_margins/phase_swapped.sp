* phase_swapped.sp: phi1e falls 0.4 ns after phi1, so the lead is negative
.param t2f = 51   tff = 51.3 ter = 52.2 t1r = 53   tsr = 53.4
.param tef = 100.4 t1f = 100 tsf = 100.9 t2r = 102.1 tfr = 102.7
.include phase_body.sp
.end
