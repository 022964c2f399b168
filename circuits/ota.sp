* ==========================================================================
* ota.sp                   Folded-cascode OTA with its CMFB
* ==========================================================================
*
* Currents for the fast range; the bias block scales every one of them by a
* quarter in the slow range. The PMOS sources also carry the trim DAC's
* standing current of 31.5 units on each folding node.
*
* Every finger is listed as drawn. A 20 um device and two 10 um fingers of
* the kit's models differ by several percent of current at the same bias, and
* the vbcm replica in the bias block repeats these same units.

.include cmfb.sp

.subckt ota inp inn outp outn foldp foldn vcm vbn vbnc vbp vbpc vbcm
+ phi1 phi1_b phi2 phi2_b vdd vss

* ---- Input pair, common centroid ABBA / BAAB ------------------------------
* lvt for tail headroom at ss_cold; 40 um2 a side for a 2.5 mV offset sigma
xm1a   foldn  inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm2a   foldp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm2b   foldp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm1b   foldn  inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm2c   foldp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm1c   foldn  inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm1d   foldn  inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm2d   foldp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* ---- Tail, 100 uA ---------------------------------------------------------
xm0a   tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 0.15 V overdrive
xm0b   tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58
xm0c   tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58
xm0d   tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58

* ---- Folding sources, 50 uA pair + 50 uA branch + DAC ---------------------
* Regular PMOS, 120 um a side: the lvt one has a tenth of the output
* resistance, and 0.15 V saturation keeps the output at 1.15 V at 1.7 V.
xm3a   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3b   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3c   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3d   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3e   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3f   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3g   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3h   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3i   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3j   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3k   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm3l   foldp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4a   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4b   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4c   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4d   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4e   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4f   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4g   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4h   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4i   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4j   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4k   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xm4l   foldn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* ---- PMOS cascodes, lvt for headroom -------------------------------------
xm5a   outp   vbpc  foldp vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58  $ long for gm ro
xm5b   outp   vbpc  foldp vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm5c   outp   vbpc  foldp vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm5d   outp   vbpc  foldp vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm6a   outn   vbpc  foldn vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm6b   outn   vbpc  foldn vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm6c   outn   vbpc  foldn vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
xm6d   outn   vbpc  foldn vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58

* ---- NMOS cascodes --------------------------------------------------------
xm7a   outp   vbnc  sinkp vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 0.12 V saturation at ss_hot
xm7b   outp   vbnc  sinkp vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
xm8a   outn   vbnc  sinkn vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
xm8b   outn   vbnc  sinkn vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---- Sinks under CMFB control, 60 uA -------------------------------------
xm9a   sinkp  ctrl  vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 0.13 V saturation
xm9b   sinkp  ctrl  vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xm10a  sinkn  ctrl  vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xm10b  sinkn  ctrl  vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---- Common-mode feedback -------------------------------------------------
xcmfb  outp outn ctrl vcm vbcm phi1 phi1_b phi2 phi2_b vdd vss cmfb

.ends ota
