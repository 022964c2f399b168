* ==========================================================================
* harness.sp               Bench sources and loads around the hold
* ==========================================================================
*
* The including deck sets per, nclk, trst, tramp and the sources vsrcp and
* vsrcn on nodes srcp and srcn.

.include ../circuits/overhold.sp

* ---- Supply and references ------------------------------------------------
vsup    vdd     0        PWL(0 0 {tramp} {vdd})
vbsup   bsup    0        {vdd}
ibias   bsup    ibias    10u
ribias  bsup    ibias    10meg
vvcm    vcmsrc  0        0.9
rvcm    vcmsrc  vcm      50
xcvcm   vcm     0        sky130_fd_pr__cap_mim_m3_1  w=70.7  l=70.7   $ 10 pF bench decoupling

* ---- Clock, reset and range ----------------------------------------------
vclk    clksrc  0        PULSE(0 {vdd} {tclk} 0.5n 0.5n {per/2-0.5n} {per} {nclk})
rclk    clksrc  clk      100
vrst    rstsrc  0        PWL(0 0 {trst} 0 {trst+0.5n} {vdd})
rrst    rstsrc  rst_n    100
vfast   fastsrc 0        PWL(0 0 {tramp} {fast*vdd})
rfast   fastsrc fast     100

* ---- Inputs ---------------------------------------------------------------
rinp    srcp    vinp     100
rinn    srcn    vinn     100

* ---- Hold and loads -------------------------------------------------------
xdut    vinp vinn voutp voutn vcm ibias clk rst_n fast ready vdd 0  overhold
xclp    voutp   0        sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4   $ 1 pF
xcln    voutn   0        sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4

* ---- Switch stress probe --------------------------------------------------
* Input, top-plate, flip and zero switches, each gate with its two terminals.
.include measure/stress_probe.sp
xstress stress
+   xdut.xsmp.xinp.gate   vinp      xdut.xsmp.botp
+   xdut.xsmp.xinn.gate   vinn      xdut.xsmp.botn
+   xdut.xsmp.xtopp.gate  vcm       xdut.topp
+   xdut.xsmp.xtopn.gate  vcm       xdut.topn
+   xdut.xsmp.xflpp.gate  voutp     xdut.xsmp.botp
+   xdut.xsmp.xflpn.gate  voutn     xdut.xsmp.botn
+   xdut.xsmp.xzero.gate  voutp     voutn
+   stress_probe
