* held_slow.sp: sample B still settling at the end of its hold
*
* A is held at 0.5 V. B settles toward 0.5 V with a 62.1 ns time constant
* from 1.6 us, so it is 0.8 mV short at tendb and settled by tfinal. An
* error read against B's own end would be near zero.

bd      d       0   V = 0.5 - 0.5*exp(-(time - 1.6u)/62.1n)*u(time - 1.6u)
rd      d       0   1k

.csparam tenda  = 1u
.csparam tendb  = 2u
.csparam tfinal = 4u

.control
tran 1n 5u
let vdiff = v(d)
.endc

.include ../../../benches/measure/held_error.sp

.control
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
