* phase_phi1_first.sp: phi1 falls 0.6 ns after phi1e, sample 0.9 ns after it
.param t2f = 51   tff = 51.3 ter = 52.2 t1r = 53   tsr = 53.4
.param tef = 100  t1f = 100.6 tsf = 100.9 t2r = 102.1 tfr = 102.7
.include phase_body.sp
.end
