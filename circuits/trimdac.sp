* ==========================================================================
* trimdac.sp               6-bit offset-binary trim current DAC
* ==========================================================================
*
* A set bit sinks its current from foldn and a clear one from foldp, so a
* higher code drives the OTA output positive. The two upper bits are decoded
* into three equal elements of 16 units, which halves the units that change
* sides at the major carry. The half element sinks one whole unit from foldp
* while half is asserted and is dumped to vdd otherwise. A code step moves a
* unit from foldp to foldn, two units of difference, so the half element
* moves the output half a step down.

.subckt trimdac code0 code1 code2 code3 code4 code5 half vbdac foldp foldn vdd vss

* ---- Unit sources ---------------------------------------------------------
* A weight of k units is one device with mult and m set to k, which scales
* its current and its mismatch as k separate units would at a fraction of
* the simulation time. Fingers (nf) are not used, because the kit's current
* per finger depends on the finger count.
xs0   s0    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=1  m=1   $ 37 um2, 19 um long for a low overdrive
xs1   s1    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=2  m=2
xs2   s2    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=4  m=4
xs3   s3    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=8  m=8

* ---- Upper elements, 16 units each ---------------------------------------
xe1   e1    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=16 m=16
xe2   e2    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=16 m=16
xe3   e3    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=16 m=16

* ---- Half element, one unit ----------------------------------------------
xsh   sh    vbdac  vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=1  m=1

* ---- Upper-bit decoder ---------------------------------------------------
xdor   code4  code5  vss vss vdd vdd  therm1_b  sky130_fd_sc_hd__nor2_1
xdand  code4  code5  vss vss vdd vdd  therm3_b  sky130_fd_sc_hd__nand2_1
xdi1   therm1_b      vss vss vdd vdd  therm1    sky130_fd_sc_hd__inv_1
xdi3   therm3_b      vss vss vdd vdd  therm3    sky130_fd_sc_hd__inv_1

* ---- Complements ----------------------------------------------------------
xi0    code0         vss vss vdd vdd  code0_b   sky130_fd_sc_hd__inv_1
xi1    code1         vss vss vdd vdd  code1_b   sky130_fd_sc_hd__inv_1
xi2    code2         vss vss vdd vdd  code2_b   sky130_fd_sc_hd__inv_1
xi3    code3         vss vss vdd vdd  code3_b   sky130_fd_sc_hd__inv_1
xi5    code5         vss vss vdd vdd  code5_b   sky130_fd_sc_hd__inv_1
xih    half          vss vss vdd vdd  half_b    sky130_fd_sc_hd__inv_1

* ---- Steering switches ----------------------------------------------------
* Widths follow the current, so every unit sees nearly the same drain voltage.
* Minimum switches on every weight shortened the major-carry step by 3 to
* 5 %, through the lower drain voltage of the elements' units.
xn0    foldn  code0    s0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ 0.42 um a unit
xp0    foldp  code0_b  s0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xn1    foldn  code1    s1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xp1    foldp  code1_b  s1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xn2    foldn  code2    s2   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xp2    foldp  code2_b  s2   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xn3    foldn  code3    s3   vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  ad=0.97  as=0.97  pd=7.30  ps=7.30
xp3    foldp  code3_b  s3   vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  ad=0.97  as=0.97  pd=7.30  ps=7.30
xne1   foldn  therm1   e1   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xpe1   foldp  therm1_b e1   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xne2   foldn  code5    e2   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xpe2   foldp  code5_b  e2   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xne3   foldn  therm3   e3   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xpe3   foldp  therm3_b e3   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.02  ps=14.02
xnh    foldp  half     sh   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xph    vdd    half_b   sh   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends trimdac
