* startup.sp: output common mode after starting from either rail
*
* Two holds run side by side at the middle code, one with both outputs
* started at ground and one with both at the supply. The CMFB must bring
* each back to VCM within the run. The trim logic holds the middle code in
* reset, so the copies leave it out and tie the code instead.

.param per   = {200n*fast + 1u*(1-fast)}
.param tclk  = 100n
.param nclk  = 14

.include clocked_core.sp

* ---- Supply, references and clock -------------------------------------------
vsup    vdd     0        {vdd}
vbsup   bsup    0        {vdd}
ibias   bsup    ibias    10u
ribias  bsup    ibias    10meg
vvcm    vcmsrc  0        0.9
rvcm    vcmsrc  vcm      50
xcvcm   vcm     0        sky130_fd_pr__cap_mim_m3_1  w=70.7  l=70.7   $ 10 pF bench decoupling
vclk    clksrc  0        PULSE(0 {vdd} {tclk} 0.5n 0.5n {per/2-0.5n} {per} {nclk})
rclk    clksrc  clk      100
vfast   fastsrc 0        {fast*vdd}
rfast   fastsrc fast     100
vsrcp   srcp    0        0.9
vsrcn   srcn    0        0.9
rinp    srcp    vinp     100
rinn    srcn    vinn     100

* ---- Holds ------------------------------------------------------------------
xbias   ibias fast vbn vbnc vbp vbpc vbcm vbdac vdd 0  bias
xlow    vinp vinn lowp lown vcm vbn vbnc vbp vbpc vbcm vbdac clk vdd 0  clocked_core
xhigh   vinp vinn highp highn vcm vbn vbnc vbp vbpc vbcm vbdac clk vdd 0  clocked_core
.ic v(lowp)=0 v(lown)=0 v(highp)={vdd} v(highn)={vdd}

* ctrl floats in the hold phase, and at the default reltol of 1e-3 the
* output common mode wandered by several mV from cycle to cycle.
.options reltol=1e-4

.csparam tend  = {tclk + nclk*per - 0.5n}
.csparam tstop = {tclk + nclk*per + per/50}
.save v(lowp) v(lown) v(highp) v(highn) v(vcm)

.csparam tmax = {per/25}

.control
tran 0.2n $&tstop 0 $&tmax
let cm_low = (v(lowp) + v(lown))/2 - v(vcm)
let cm_high = (v(highp) + v(highn))/2 - v(vcm)
meas tran cm_low_end find cm_low at=$&tend
meas tran cm_high_end find cm_high at=$&tend
let cm_error_mv = 1000*cm_low_end
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*cm_high_end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
