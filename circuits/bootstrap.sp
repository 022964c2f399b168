* ==========================================================================
* bootstrap.sp             Bootstrapped NMOS sampling switch
* ==========================================================================

.subckt bootstrap in out phi phi_b vdd vss w=20 capscale=1

* ---- Sizes ---------------------------------------------------------------
* The switch is four lvt fingers of w/4, so w below 1.68 puts a finger
* under the kit minimum of 0.42 um.
.param wf    = {w/4}
.param wbig  = {max(0.42, w/5)}
.param wchg  = {max(0.42, 1.25*w)}
.param wpull = {max(0.42, w/4)}
.param af    = {wf*0.29}      pf    = {2*(wf + 0.29)}
.param abig  = {wbig*0.29}    pbig  = {2*(wbig + 0.29)}
.param achg  = {wchg*0.29}    pchg  = {2*(wchg + 0.29)}
.param apull = {wpull*0.29}   ppull = {2*(wpull + 0.29)}

* boost 1.43 V at ss_hot to 1.61 V at ff_cold_rc; capscale below 1 lowers
* it for a switch whose far terminal can dip below the driven one
.param cside = {sqrt(capscale*(6.4*w + 5.5))}

* ---- Main switch ---------------------------------------------------------
* lvt, 75 ohm x 20/w at ss_hot
xsw1   out   gate   in    vss   sky130_fd_pr__nfet_01v8_lvt  w={wf}     l=0.15  ad={af}     as={af}     pd={pf}     ps={pf}
xsw2   in    gate   out   vss   sky130_fd_pr__nfet_01v8_lvt  w={wf}     l=0.15  ad={af}     as={af}     pd={pf}     ps={pf}
xsw3   out   gate   in    vss   sky130_fd_pr__nfet_01v8_lvt  w={wf}     l=0.15  ad={af}     as={af}     pd={pf}     ps={pf}
xsw4   in    gate   out   vss   sky130_fd_pr__nfet_01v8_lvt  w={wf}     l=0.15  ad={af}     as={af}     pd={pf}     ps={pf}

* ---- Boost capacitor -----------------------------------------------------
* top plate on the floating node, bottom plate on the driven one
xcb    top   bot    sky130_fd_pr__cap_mim_m3_1  w={cside}  l={cside}

* ---- Charge phase --------------------------------------------------------
* The wells of xchg and xtop sit on the top plate, so no junction
* forward-biases when it rises above vdd. The top plate must in turn stay
* within 0.3 V of vdd, so xchg is a quarter wider than the switch and holds
* it up while the gate takes its charge at the closing edge.
* xchg is 0.18 um long because it sits at zero gate-source voltage while the
* switch is on. At 0.15 um it leaked 0.26 uA from the boosted plate into vdd
* at fast devices and 125 C, which the flip switches drew from the OTA
* outputs through the whole hold.
xchg   top   gate   vdd   top   sky130_fd_pr__pfet_01v8      w={wchg}   l=0.18  ad={achg}   as={achg}   pd={pchg}   ps={pchg}
* slow, so xchg refills the top plate as the bottom plate falls
xbot   bot   phi_b  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42     l=2     ad=0.1218   as=0.1218   pd=1.42     ps=1.42

* ---- Boost phase ---------------------------------------------------------
* w/5, scaled with the gate load that they move
xtop   gate  pg     top   top   sky130_fd_pr__pfet_01v8      w={wbig}   l=0.15  ad={abig}   as={abig}   pd={pbig}   ps={pbig}
xref   bot   gate   in    vss   sky130_fd_pr__nfet_01v8      w={wbig}   l=0.15  ad={abig}   as={abig}   pd={pbig}   ps={pbig}
* minimum, it only moves pg
xkick  pg    phi    bot   vss   sky130_fd_pr__nfet_01v8      w=0.42     l=0.15  ad=0.1218   as=0.1218   pd=1.42     ps=1.42
* long, so xpgup lifts pg at once when phi falls
xhold  pg    gate   bot   vss   sky130_fd_pr__nfet_01v8      w=0.42     l=1     ad=0.1218   as=0.1218   pd=1.42     ps=1.42
* pg near vdd before the gate discharge starts
xpgup  pg    phi    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1        l=0.15  ad=0.29     as=0.29     pd=2.58     ps=2.58

* ---- Gate discharge ------------------------------------------------------
* The cascode at vdd keeps the boosted gate off the drain of xoff. xlock
* holds the discharge until a slow inverter has seen phi fall, because
* phi_b rises ahead of phi falling and xtop would otherwise drain the top
* plate through xoff. At w/4 the gate is below 1.3 V within 0.55 ns of
* phi_b at every corner.
xoffc  gate  vdd    mid   vss   sky130_fd_pr__nfet_01v8      w={wpull}  l=0.15  ad={apull}  as={apull}  pd={ppull}  ps={ppull}
xoff   mid   phi_b  lock  vss   sky130_fd_pr__nfet_01v8      w={wpull}  l=0.15  ad={apull}  as={apull}  pd={ppull}  ps={ppull}
xlock  lock  phi_l  vss   vss   sky130_fd_pr__nfet_01v8      w={wpull}  l=0.15  ad={apull}  as={apull}  pd={ppull}  ps={ppull}
* long channels delay phi_l behind phi
xlaten phi_l phi    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42     l=0.5   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xlatep phi_l phi    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84     l=0.5   ad=0.2436   as=0.2436   pd=2.26     ps=2.26

* ---- Wire loads ----------------------------------------------------------
cwgate gate  vss  {(1 + 0.1*w)*1e-15}
cwtop  top   vss  1f
cwbot  bot   vss  1f
cwpg   pg    vss  0.5f
cwlate phi_l vss  0.5f

.ends bootstrap
