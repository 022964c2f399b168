* phase_no_second.sp: phi2 never rises again within the run
.param t2f = 51   tff = 51.3 ter = 52.2 t1r = 53   tsr = 53.4
.param tef = 100  t1f = 100.6 tsf = 100.9 t2r = 300 tfr = 102.7
.include phase_body.sp
.end
