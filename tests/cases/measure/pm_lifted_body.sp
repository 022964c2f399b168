* pm_lifted_body.sp: a two-pole loop gain turned a whole turn at low frequency
*
* T = a0 / ((1 + s/w1) (1 + s/w2)) times an all-pass factor
* (1 + turn s/(q w0) + (s/w0)^2) / (1 - turn s/(q w0) + (s/w0)^2), whose phase
* moves by a whole turn around f0, up for turn = 1 and down for turn = -1,
* with a gain of 1 at every frequency. The sweep starts at 10 kHz, as the
* loop bench's does. The including case sets a0, f1, f2, f0, q and turn.

vac     a   0   DC 0 AC 1
rac     a   0   1k

.csparam a0 = {a0}
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam f0 = {f0}
.csparam q = {q}
.csparam turn = {turn}

.control
ac dec 40 10k 10G
let s = j(2*pi*frequency)
let w0 = 2*pi*f0
let turned = (1 + turn*s/(q*w0) + s*s/(w0*w0))/(1 - turn*s/(q*w0) + s*s/(w0*w0))
let tloop = a0*turned/((1 + s/(2*pi*f1))*(1 + s/(2*pi*f2)))
.endc

.include ../../../benches/measure/phase_margin.sp

.control
echo "pm_deg = $&pm_deg"
let unity_mhz = unity_hz/1e6
echo "unity_mhz = $&unity_mhz"
.endc
