* offset.sp: held offset at the middle code, then after the trim search
* ==========================================================================
* offset.sp                Held offset before and after trim
* ==========================================================================
*
* Both inputs sit at VCM. The untrimmed figure is read in reset, where the
* hold runs normally at the middle of the code range (31.5 codes); the
* trimmed one two cycles after ready. The hold's gain is near one, so the
* held output is the offset.

.param per   = {200n*fast + 1u*(1-fast)}
.param tramp = 1u
.param tclk  = 100n
.param kuntrim = 8
.param trst  = {tclk + (kuntrim+1)*per + 0.37*per}
.param nclk  = 54

* ---- Inputs ---------------------------------------------------------------
.param vicm  = 0.9

* With tone = 1 a 1.0 Vpp differential sine runs through the whole trim
* search and is cut at its 37th zero crossing, after the last decision, so
* the trimmed offset is again read with both inputs at VCM.
.param tone  = 0
.param fs    = 0.25
.param tcut  = {tclk + 51*per}
.param fin   = {37/(2*(tcut - tclk))}

bsrcp   srcp    0  V = {vicm} + {tone}*{fs}*sin(2*pi*{fin}*(time - {tclk}))*u(time - {tclk})*u({tcut} - time)
bsrcn   srcn    0  V = {vicm} - {tone}*{fs}*sin(2*pi*{fin}*(time - {tclk}))*u(time - {tclk})*u({tcut} - time)

.include harness.sp

* The default reltol of 1e-3 stands here: with both inputs at VCM the
* outputs sit near VCM, and at tt in the fast range, mismatch sample 1, it
* and 1e-4 gave the same trimmed offset to 5 uV at 0.6 times the CPU time.

.csparam tuntrim = {tclk + (kuntrim+1)*per - 0.5n}
.csparam ttrim   = {tclk + nclk*per - 0.5n}
.csparam tfinal  = {tclk + nclk*per}
.save v(voutp) v(voutn) v(ready) v(vdd) v(stress)

* A step limit of a 25th of a clock gave the same offsets to 0.3 uV as a
* 100th (ss_hot, fast range, mismatch sample 3) at four fifths of the time.
.csparam tmax = {per/25}

.control
* trtol stays at the 1 that the trim logic's XSPICE devices set. At 7 the
* switch stress at ss_cold read up to 56 mV higher and a trimmed offset
* 88 uV off, where trtol 1 agreed with a run at reltol 1e-4 to 11 uV and
* 5 mV (design notes, section 28).
tran 0.2n $&tfinal 0 $&tmax
let vdiff = v(voutp) - v(voutn)
let switch_vgs_v = vecmax(v(stress))
echo "switch_vgs_v = $&switch_vgs_v"
meas tran held_untrim find vdiff at=$&tuntrim
meas tran held_trim find vdiff at=$&ttrim
meas tran ready_v find v(ready) at=$&ttrim
meas tran vdd_v find v(vdd) at=$&ttrim
let untrimmed_mv = 1000*held_untrim
echo "untrimmed_mv = $&untrimmed_mv"
if ready_v > 0.5*vdd_v
  let trimmed_mv = 1000*held_trim
  echo "trimmed_mv = $&trimmed_mv"
else
  echo "offset: ready is low at the end of the run"
end
.endc
.end
