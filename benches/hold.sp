* hold.sp: power-up, trim search, then full-scale samples at 5 MS/s
*
* After ready, -FS, +FS and +FS are sampled. The last sample is held for
* 2 us and that held value is the reference for both +FS samples, so the
* error also catches memory of the previous sample.

.param per   = {200n*fast + 1u*(1-fast)}
.param tramp = 1u
.param tclk  = 100n
.param trst  = 1.53u
.param nclk  = 55
.param fs    = 0.25
.param kneg  = {nclk-3}
.param tin1  = {tclk + (kneg-1)*per + per/2 + 20n}
.param tin2  = {tclk + kneg*per + per/2 + 20n}
.param tenda = {tclk + (nclk-1)*per - 0.5n}
.param tendb = {tclk + nclk*per - 0.5n}
.param tfinal = {tendb + 2u}
.param tstop  = {tfinal + per/4}

vsrcp   srcp    0  PWL(0 0.9 {tin1} 0.9 {tin1+0.5n} {0.9-fs} {tin2} {0.9-fs} {tin2+0.5n} {0.9+fs})
vsrcn   srcn    0  PWL(0 0.9 {tin1} 0.9 {tin1+0.5n} {0.9+fs} {tin2} {0.9+fs} {tin2+0.5n} {0.9-fs})

.include harness.sp

* At the default reltol of 1e-3 the held value of a 0.5 V output moved by
* 0.2 mV with the time-step limit alone; 1e-4 holds it to a few uV.
.options reltol=1e-4

.csparam tready = {tclk + kneg*per}
.csparam tenda  = {tenda}
.csparam tendb  = {tendb}
.csparam tfinal = {tfinal}
.csparam tstop  = {tstop}
.save v(voutp) v(voutn) v(ready) v(vdd) v(stress)

* The held values are read at the ends of hold phases, not at a crossing,
* so a 25th of a clock serves: against a 100th, the settling error moved
* from 2.2 to 2.6 uV at ss_hot and from 0.2 to 0.4 uV at tt, and the switch
* stress by at most 1 mV, with a fifth fewer time points (design notes,
* section 28).
.csparam tmax = {per/25}

.control
* The trim logic's XSPICE devices would drop trtol from 7 to 1 for the whole
* circuit; at 7 the settling error moved by at most 0.3 uV at the four
* corners, in two thirds of the time (design notes, section 28).
set xtrtol=7
tran 0.2n $&tstop 0 $&tmax
let vdiff = v(voutp) - v(voutn)
let switch_vgs_v = vecmax(v(stress))
echo "switch_vgs_v = $&switch_vgs_v"
meas tran ready_v find v(ready) at=$&tready
meas tran vdd_v find v(vdd) at=$&tready
.endc

.include measure/held_error.sp

.control
if ready_v > 0.5*vdd_v
  echo "settle_error_mv = $&settle_error_mv"
else
  echo "hold: ready is low when the measured samples start"
end
.endc
.end
