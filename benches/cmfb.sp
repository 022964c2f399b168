* cmfb.sp: CMFB loop gain in the hold phase
*
* The control node sits inside the OTA and offers no series break, so the
* loop is opened in two AC runs that together give T = -A k. In the first a
* 1 F capacitor from an AC source holds the control node, and A is the
* output common mode over it. In the second the outputs are held the same
* way and k is the control node over the output common mode, which is the
* sense-capacitor divider with the sink gates as its load.

.param per  = {200n*fast + 1u*(1-fast)}
.param tclk = 100n
.param nclk = 12

.include hold_network.sp
.include hold_clocked.sp

* ---- Copy b's OTA inputs follow the top plates ------------------------------
vlinkp  toppb   innb     0
vlinkn  topnb   inpb     0

* ---- AC drives --------------------------------------------------------------
vdrvc   drvc    0        DC 0 AC 1
cdrvc   drvc    xotab.ctrl  1
vdrvo   drvo    0        DC 0 AC 0
cdrvop  drvo    outpb    1e-30
cdrvon  drvo    outnb    1e-30

.csparam tsettle = {tclk + nclk*per - 0.5n}
.save v(outpa) v(outna) v(xa.topp) v(xa.topn) v(xa.xota.ctrl)
+     v(xa.xsmp.xflpp.gate) v(xa.xsmp.xflpn.gate)
+     v(outpb) v(outnb) v(toppb) v(topnb) v(xotab.ctrl)

* Twelve clocks at a 25th of a clock settle the clocked copy to within
* 5 mV of its static twin at the four corners, as sixteen at a 100th did, at
* two thirds of the time. The run goes a 50th of a clock past the read, so
* the read never falls at its last point.
.csparam tmax  = {per/25}
.csparam tstop = {tclk + nclk*per + per/50}

.control
* ---- Settled operating point of the clocked copy --------------------------
* The 1 F drive would pin copy b's control node through the transient, where
* it made the run crawl; it is restored before the first AC run.
alter cdrvc = 1e-30
tran 0.2n $&tstop 0 $&tmax
.endc

* ---- Static copy against it -----------------------------------------------
.include measure/static_point.sp

.control
echo "op_error_mv = $&op_error_mv"

* ---- Control node held ----------------------------------------------------
alter cdrvc = 1
ac dec 40 1k 10G
let forward = ((v(outpb) + v(outnb))/2)/v(xotab.ctrl)

* ---- Outputs held ---------------------------------------------------------
alter cdrvc = 1e-30
alter cdrvop = 1
alter cdrvon = 1
alter @vdrvc[acmag] = 0
alter @vdrvo[acmag] = 1
ac dec 40 1k 10G
let divider = v(xotab.ctrl)/((v(outpb) + v(outnb))/2)
let tloop = -ac1.forward*divider
.endc

* ---- Phase margin ---------------------------------------------------------
.include measure/phase_margin.sp

.control
if op1.op_error_mv < 10
  echo "pm_deg = $&pm_deg"
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
else
  echo "cmfb: the static copy is more than 10 mV from the clocked one"
end
.endc
.end
