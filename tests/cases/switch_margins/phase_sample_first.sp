* phase_sample_first.sp: sample falls 0.7 ns after phi1e, phi1 1.2 ns after it
.param t2f = 51.3 tff = 51   ter = 52.4 t1r = 54.3 tsr = 53.8
.param tef = 100  t1f = 101.2 tsf = 100.7 t2r = 103.6 tfr = 102.1
.include phase_body.sp
.end
