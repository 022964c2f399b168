* ==========================================================================
* hold_network.sp          Clocked and static hold-phase copies
* ==========================================================================
*
* Copy a runs clocked at the middle code and gives the settled operating
* point. Copy b is held in the hold phase for AC and noise runs. Its summing
* nodes, CMFB control node and boosted flip gates have no DC path, so each
* gets a bench-only 10 Mohm path, open above 100 kHz. A 1 Tohm path would be
* overruled by ngspice's gmin (1e-12 S across every junction), and at 125 C
* by the off switches' leakage of a few tenths of a nA. The including deck
* sets per, tclk and nclk, and breaks copy b between its top plates (toppb,
* topnb) and its OTA inputs (inpb, innb). The leaf cells are included for
* the drawn core's own configuration, which supplies only the OTA.

.include clocked_core.sp
.include ../circuits/bias.sp
.include ../circuits/trimdac.sp
.include ../circuits/bootstrap.sp
.include ../circuits/comparator.sp
.include ../circuits/clockgen.sp

* ---- Supplies, references and inputs --------------------------------------
vsup    vdd     0        {vdd}
vbsup   bsup    0        {vdd}
ibias   bsup    ibias    10u
ribias  bsup    ibias    10meg
vvcm    vcmsrc  0        0.9
rvcm    vcmsrc  vcm      50
xcvcm   vcm     0        sky130_fd_pr__cap_mim_m3_1  w=70.7  l=70.7   $ 10 pF bench decoupling
vfast   fastsrc 0        {fast*vdd}
rfast   fastsrc fast     100
vsrcp   srcp    0        DC 0.9 AC 0
vsrcn   srcn    0        0.9
rinp    srcp    vinp     100
rinn    srcn    vinn     100
vclk    clksrc  0        PULSE(0 {vdd} {tclk} 0.5n 0.5n {per/2-0.5n} {per} {nclk})
rclk    clksrc  clk      100

* ctrl floats in the hold phase, and at the default reltol of 1e-3 the
* clocked copy's output common mode wandered by several mV from cycle to
* cycle, so the operating-point check failed by chance.
.options reltol=1e-4

* ---- Shared bias ----------------------------------------------------------
xbias   ibias fast vbn vbnc vbp vbpc vbcm vbdac vdd 0  bias

* ---- Copy a, clocked ------------------------------------------------------
xa      vinp vinn outpa outna vcm vbn vbnc vbp vbpc vbcm vbdac clk vdd 0  clocked_core

* ---- Copy b, held in the hold phase ---------------------------------------
xsmpb   vinp vinn toppb topnb outpb outnb vcm 0 vdd 0 vdd
+       vdd 0 0 vdd vdd 0  sampler
xotab   inpb innb outpb outnb foldpb foldnb vcm vbn vbnc vbp vbpc vbcm
+       0 vdd vdd 0 vdd 0  ota
xdacb   codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 halfb vbdac foldpb foldnb vdd 0  trimdac
vcodeb0 codeb0  0        0
vcodeb1 codeb1  0        0
vcodeb2 codeb2  0        0
vcodeb3 codeb3  0        0
vcodeb4 codeb4  0        0
vcodeb5 codeb5  0        {vdd}
vhalfb  halfb   0        {vdd}
xcmpb   outpb outnb 0 signb vdd 0  comparator
xclpb   outpb   0        sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
xclnb   outnb   0        sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4

* ---- Bench-only DC paths of copy b ---------------------------------------
rdcsp   toppb   xsmpb.botp   10meg
rdcsn   topnb   xsmpb.botn   10meg
ecm     cmref   0        vol='(v(outpb) + v(outnb))/2 - v(vcm) + v(vbcm)'
rdccm   cmref   xotab.ctrl   10meg
vgatep  gtargp  0        2.5
vgaten  gtargn  0        2.5
rdcgp   gtargp  xsmpb.xflpp.gate  10meg
rdcgn   gtargn  xsmpb.xflpn.gate  10meg
