* loop.sp: differential loop gain of the hold phase, opened at the OTA input
* ==========================================================================
* loop.sp                  Differential loop gain of the hold phase
* ==========================================================================
*
* Middlebrook's double injection at the break between the top plates and
* the OTA inputs: a series voltage run and a shunt current run, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact whatever the impedances.

.param per  = {200n*fast + 1u*(1-fast)}
.param tclk = 100n
.param nclk = 12

.include hold_network.sp
.include hold_clocked.sp

* ---- Break -----------------------------------------------------------------
vbrkp   toppb   innb     DC 0 AC 1
vbrkn   topnb   inpb     DC 0 AC 1 180
iinjp   0       innb     DC 0 AC 0
iinjn   0       inpb     DC 0 AC 0 180

.csparam tsettle = {tclk + nclk*per - 0.5n}
.save v(outpa) v(outna) v(xa.topp) v(xa.topn) v(xa.xota.ctrl)
+     v(xa.xsmp.xflpp.gate) v(xa.xsmp.xflpn.gate)
+     v(outpb) v(outnb) v(toppb) v(topnb) v(inpb) v(innb) v(xotab.ctrl)
+     i(vbrkp) i(vbrkn)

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

* ---- Voltage injection ----------------------------------------------------
* The sweep starts at 10 Hz, three decades under the 11 kHz corner of the
* 10 Mohm bench paths with the 1.5 pF sampling capacitors, where T is at its
* DC value. Above that corner the paths can still turn T's phase by a whole
* turn (up through +180 degrees near 24 kHz with 12 uA of bias at ff_cold),
* so the margin is read from the phase at crossover, wrapped into one turn.
ac dec 40 10 10G
let tv = -(v(toppb) - v(topnb))/(v(innb) - v(inpb))

* ---- Current injection ----------------------------------------------------
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 10 10G
let iy = i(vbrkp) - i(vbrkn)
let ti = -iy/(iy + 2)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* ---- Loop gain for the datasheet's plot -----------------------------------
set wr_singlescale
wrdata loop_gain.txt tloop
.endc

* ---- Phase margin ---------------------------------------------------------
.include measure/phase_margin.sp

.control
if op1.op_error_mv < 10
  echo "pm_deg = $&pm_deg"
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
else
  echo "loop: the static copy is more than 10 mV from the clocked one"
end
.endc
.end
