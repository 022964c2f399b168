* noise.sp: sampled output noise, hold-phase .noise plus sampled kT/C
*
* ngspice has no periodic noise analysis, so this is an estimate. The OTA's
* contribution is the .noise of the static hold-phase copy, integrated over
* the band that the next stage sees. The sampled term is 2kT/(beta Cs), with
* beta measured on the same copy with AC currents into its outputs.

.param per  = {200n*fast + 1u*(1-fast)}
.param tclk = 100n
.param nclk = 12
.param cs   = 1.5p

.include hold_network.sp
.include hold_clocked.sp

* ---- Copy b's OTA inputs follow the top plates ------------------------------
vlinkp  toppb   innb     0
vlinkn  topnb   inpb     0

* ---- Simulation temperature, for kT -----------------------------------------
btemp   tcelsius 0       V = temper

* ---- Drive for beta ---------------------------------------------------------
* AC currents into the outputs, as in the trim DAC bench: no DC part, so no
* part in the transient or the operating point, and none in .noise.
idrvp   0       outpb    DC 0 AC 1u
idrvn   0       outnb    DC 0 AC 1u 180

.csparam tsettle = {tclk + nclk*per - 0.5n}
.csparam csample = {cs}
.save v(outpa) v(outna) v(xa.topp) v(xa.topn) v(xa.xota.ctrl)
+     v(xa.xsmp.xflpp.gate) v(xa.xsmp.xflpn.gate)
+     v(outpb) v(outnb) v(toppb) v(topnb) v(xotab.ctrl) v(tcelsius)

* Twelve clocks at a 25th of a clock settle the clocked copy to within
* 5 mV of its static twin at the four corners, as sixteen at a 100th did, at
* two thirds of the time. The run goes a 50th of a clock past the read, so
* the read never falls at its last point.
.csparam tmax  = {per/25}
.csparam tstop = {tclk + nclk*per + per/50}

.control
* ---- Settled operating point of the clocked copy --------------------------
tran 0.2n $&tstop 0 $&tmax
.endc

* ---- Static copy against it -----------------------------------------------
.include measure/static_point.sp

.control
echo "op_error_mv = $&op_error_mv"
let tkelvin = v(tcelsius) + 273.15

* ---- Hold-phase noise -----------------------------------------------------
* from 100 kHz, a decade above the 11 kHz corner of the 10 Mohm bench paths
* with the 1.5 pF sampling capacitors
save all
noise v(outpb,outnb) vsrcp dec 20 100k 100G
setplot noise2
let hold_vrms = onoise_total

* ---- Feedback factor ------------------------------------------------------
ac lin 1 1meg 1meg
let beta = mag((v(toppb) - v(topnb))/(v(outpb) - v(outnb)))

* ---- Total ----------------------------------------------------------------
let sampled_vrms = sqrt(2*1.380649e-23*op1.tkelvin/(beta*tran1.csample))
let output_uvrms = 1e6*sqrt(noise2.hold_vrms^2 + sampled_vrms^2)
let hold_uvrms = 1e6*noise2.hold_vrms
let sampled_uvrms = 1e6*sampled_vrms
echo "beta = $&beta"
echo "hold_uvrms = $&hold_uvrms"
echo "sampled_uvrms = $&sampled_uvrms"
if op1.op_error_mv < 10
  echo "output_uvrms = $&output_uvrms"
else
  echo "noise: the static copy is more than 10 mV from the clocked one"
end
.endc
.end
