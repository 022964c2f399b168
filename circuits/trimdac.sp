* ==========================================================================
* trimdac.sp               6-bit offset-binary trim current DAC
* ==========================================================================
*
* Written by trimdac.py beside this file; edit the script, not the netlist.
*
* A set bit sinks its current from foldn and a clear one from foldp, so a
* higher code drives the OTA output positive. The two upper bits are decoded
* into three equal elements of 16 units, which halves the units that change
* sides at the major carry. The half element sinks one whole unit from foldp
* while half is asserted and is dumped to vdd otherwise. A code step moves a
* unit from foldp to foldn, two units of difference, so the half element
* moves the output half a step down.
*
* Every unit is a separate instance of one size. The kit's current per
* finger depends on the finger count (at ss_hot a single finger carries 5 %
* less than each of 16), which fingered binary devices would turn into a
* quarter-step error at the major carry. Separate instances also draw their
* own mismatch of the unit in trimunit.sp.

.subckt trimdac code0 code1 code2 code3 code4 code5 half vbdac foldp foldn vdd vss

* ---- Binary units, bits 0 to 3 -------------------------------------------
xu0    s0     vbdac  vss    trimunit  $ one step
xu1_1  s1     vbdac  vss    trimunit
xu1_2  s1     vbdac  vss    trimunit
xu2_1  s2     vbdac  vss    trimunit
xu2_2  s2     vbdac  vss    trimunit
xu2_3  s2     vbdac  vss    trimunit
xu2_4  s2     vbdac  vss    trimunit
xu3_1  s3     vbdac  vss    trimunit
xu3_2  s3     vbdac  vss    trimunit
xu3_3  s3     vbdac  vss    trimunit
xu3_4  s3     vbdac  vss    trimunit
xu3_5  s3     vbdac  vss    trimunit
xu3_6  s3     vbdac  vss    trimunit
xu3_7  s3     vbdac  vss    trimunit
xu3_8  s3     vbdac  vss    trimunit

* ---- Upper elements, 16 units each ---------------------------------------
xe1_1  e1     vbdac  vss    trimunit
xe1_2  e1     vbdac  vss    trimunit
xe1_3  e1     vbdac  vss    trimunit
xe1_4  e1     vbdac  vss    trimunit
xe1_5  e1     vbdac  vss    trimunit
xe1_6  e1     vbdac  vss    trimunit
xe1_7  e1     vbdac  vss    trimunit
xe1_8  e1     vbdac  vss    trimunit
xe1_9  e1     vbdac  vss    trimunit
xe1_10 e1     vbdac  vss    trimunit
xe1_11 e1     vbdac  vss    trimunit
xe1_12 e1     vbdac  vss    trimunit
xe1_13 e1     vbdac  vss    trimunit
xe1_14 e1     vbdac  vss    trimunit
xe1_15 e1     vbdac  vss    trimunit
xe1_16 e1     vbdac  vss    trimunit

xe2_1  e2     vbdac  vss    trimunit
xe2_2  e2     vbdac  vss    trimunit
xe2_3  e2     vbdac  vss    trimunit
xe2_4  e2     vbdac  vss    trimunit
xe2_5  e2     vbdac  vss    trimunit
xe2_6  e2     vbdac  vss    trimunit
xe2_7  e2     vbdac  vss    trimunit
xe2_8  e2     vbdac  vss    trimunit
xe2_9  e2     vbdac  vss    trimunit
xe2_10 e2     vbdac  vss    trimunit
xe2_11 e2     vbdac  vss    trimunit
xe2_12 e2     vbdac  vss    trimunit
xe2_13 e2     vbdac  vss    trimunit
xe2_14 e2     vbdac  vss    trimunit
xe2_15 e2     vbdac  vss    trimunit
xe2_16 e2     vbdac  vss    trimunit

xe3_1  e3     vbdac  vss    trimunit
xe3_2  e3     vbdac  vss    trimunit
xe3_3  e3     vbdac  vss    trimunit
xe3_4  e3     vbdac  vss    trimunit
xe3_5  e3     vbdac  vss    trimunit
xe3_6  e3     vbdac  vss    trimunit
xe3_7  e3     vbdac  vss    trimunit
xe3_8  e3     vbdac  vss    trimunit
xe3_9  e3     vbdac  vss    trimunit
xe3_10 e3     vbdac  vss    trimunit
xe3_11 e3     vbdac  vss    trimunit
xe3_12 e3     vbdac  vss    trimunit
xe3_13 e3     vbdac  vss    trimunit
xe3_14 e3     vbdac  vss    trimunit
xe3_15 e3     vbdac  vss    trimunit
xe3_16 e3     vbdac  vss    trimunit

* ---- Half element, one unit ----------------------------------------------
xuh    sh     vbdac  vss    trimunit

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
