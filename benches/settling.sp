* settling.sp: full-scale steps at the middle code, then a 2 us hold
*
* rst_n stays low, so the trim logic holds the middle code and the hold runs
* normally. -FS, +FS and +FS are sampled after the CMFB has settled, and the
* last sample is held for 2 us as the reference. A 20 mV sample ahead of
* them is for the chip model's small-step check.

.param per   = {200n*fast + 1u*(1-fast)}
.param tramp = 1u
.param tclk  = 100n
.param trst  = 1
.param nclk  = 18
.param vicm  = 0.9
.param fs    = 0.25
.param kneg  = {nclk-3}
.param small = 0.01
.param tin0  = {tclk + (kneg-2)*per + per/2 + 20n}
.param tin1  = {tclk + (kneg-1)*per + per/2 + 20n}
.param tin2  = {tclk + kneg*per + per/2 + 20n}

vsrcp   srcp    0  PWL(0 {vicm} {tin0} {vicm} {tin0+0.5n} {vicm+small} {tin1} {vicm+small}
+                      {tin1+0.5n} {vicm-fs} {tin2} {vicm-fs} {tin2+0.5n} {vicm+fs})
vsrcn   srcn    0  PWL(0 {vicm} {tin0} {vicm} {tin0+0.5n} {vicm-small} {tin1} {vicm-small}
+                      {tin1+0.5n} {vicm+fs} {tin2} {vicm+fs} {tin2+0.5n} {vicm-fs})

.include harness.sp

* At the default reltol of 1e-3 the held value of a 0.5 V output moved by
* 0.2 mV with the time-step limit alone; 1e-4 holds it to a few uV.
.options reltol=1e-4

.csparam tstart = {tclk + kneg*per}
.csparam tenda  = {tclk + (nclk-1)*per - 0.5n}
.csparam tendb  = {tclk + nclk*per - 0.5n}
.csparam tfinal = {tclk + nclk*per + 2u}
.csparam tstop  = {tclk + nclk*per + 2u + per/4}
.save v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(vdd) i(vsup)
+     v(stress)

.csparam tmax = {per/100}

.control
* trtol stays at the 1 that the trim logic's XSPICE devices set: at 7 the
* transistors' settling time to 0.5 mV, which the model bench reads from
* this deck, came out up to 2.6 ns longer (design notes, section 28).
tran 0.2n $&tstop 0 $&tmax

* settling against the held value
let vdiff = v(voutp) - v(voutn)
.endc

.include measure/held_error.sp

.control
echo "settle_error_mv = $&settle_error_mv"

* common mode and gain
let vcm_out = (v(voutp) + v(voutn))/2 - v(vcm)
meas tran cm_f find vcm_out at=$&tfinal
let cm_error_mv = 1000*cm_f
echo "cm_error_mv = $&cm_error_mv"
let vin = v(vinp) - v(vinn)
meas tran vin_f find vin at=$&tfinal
let gain_error_pct = 100*(held_f/vin_f - 1)
echo "gain_error_pct = $&gain_error_pct"

* supply power over two whole cycles
meas tran isup avg i(vsup) from=$&tstart to=$&tenda
meas tran vsup_v find v(vdd) at=$&tstart
let power_mw = -1000*isup*vsup_v
echo "power_mw = $&power_mw"

* gate over the lower terminal, every bootstrapped switch, whole run
let switch_vgs_v = vecmax(v(stress))
echo "switch_vgs_v = $&switch_vgs_v"
.endc
.end
