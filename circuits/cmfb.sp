* ==========================================================================
* cmfb.sp                  Switched-capacitor common-mode feedback
* ==========================================================================
*
* ctrl sits at vbcm when the output common mode equals vcm, because the
* refresh capacitors carry exactly vcm - vbcm into the sense capacitors.
* Switches are lvt transmission gates: at ss_cold a regular pair is off
* near mid-rail, and these only need to move 50 fF per phase.

.subckt cmfb outp outn ctrl vcm vbcm phi1 phi1_b phi2 phi2_b vdd vss

* ---- Sense capacitors -----------------------------------------------------
xcsp      outp   ctrl  sky130_fd_pr__cap_mim_m3_1  w=7     l=7  $ 98 fF, 0.3 pF load budget
xcsn      outn   ctrl  sky130_fd_pr__cap_mim_m3_1  w=7     l=7

* ---- Refresh capacitors ---------------------------------------------------
xcrp      rtp    rbp   sky130_fd_pr__cap_mim_m3_1  w=7     l=7  $ equal to sense, halves CM error a cycle
xcrn      rtn    rbn   sky130_fd_pr__cap_mim_m3_1  w=7     l=7

* ---- Refresh on phi2 ------------------------------------------------------
xn1p      rtp  phi2    vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1p      rtp  phi2_b  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2p      rbp  phi2    vbcm  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2p      rbp  phi2_b  vbcm  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1n      rtn  phi2    vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1n      rtn  phi2_b  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2n      rbn  phi2    vbcm  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2n      rbn  phi2_b  vbcm  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Share on phi1 --------------------------------------------------------
xn3p      rtp  phi1    outp  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3p      rtp  phi1_b  outp  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4p      rbp  phi1    ctrl  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4p      rbp  phi1_b  ctrl  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3n      rtn  phi1    outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3n      rtn  phi1_b  outn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4n      rbn  phi1    ctrl  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4n      rbn  phi1_b  ctrl  vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends cmfb
