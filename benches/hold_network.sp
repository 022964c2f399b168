* ==========================================================================
* hold_network.sp          Static hold-phase copy and its shared bias
* ==========================================================================
*
* Copy b is held in the hold phase for AC and noise runs. Its summing
* nodes, CMFB control node and boosted flip gates have no DC path, so each
* gets a bench-only 10 Mohm path, open above 100 kHz. A 1 Tohm path would be
* overruled by ngspice's gmin (1e-12 S across every junction), and at 125 C
* by the off switches' leakage of a few tenths of a nA. The including deck
* breaks copy b between its top plates (toppb, topnb) and its OTA inputs
* (inpb, innb), and includes hold_clocked.sp after this file where it needs
* the clocked copy a. The leaf cells are included for the drawn core's own
* configuration, which supplies only the OTA.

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

* ctrl floats in the hold phase, and at the default reltol of 1e-3 the
* clocked copy's output common mode wandered by several mV from cycle to
* cycle, so the operating-point check failed by chance. The trim DAC deck,
* without the clocked copy, keeps the same tolerance for its operating
* points.
.options reltol=1e-4

* ---- Shared bias ----------------------------------------------------------
xbias   ibias fast vbn vbnc vbp vbpc vbcm vbdac vdd 0  bias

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
