* ==========================================================================
* bias.sp                  Range currents, cascode biases, replicas
* ==========================================================================
*
* The master current is 10 uA in the slow range and 40 uA in the fast one.
* Every OTA current follows it, so the slow range runs at a quarter.

.subckt bias ibias fast vbn vbnc vbp vbpc vbcm vbdac vdd vss

* ---- Reference and range switch ------------------------------------------
xnref  ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xnlow  vbp    ibias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xnhigh fastsw ibias  vss    vss  sky130_fd_pr__nfet_01v8      w=3    l=1    ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 30 uA more when fast
xnsw   vbp    fast   fastsw vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- PMOS master, folding-source density ---------------------------------
xpm    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=45   l=1    ad=13.05 as=13.05 pd=90.58 ps=90.58

* ---- Tail bias ------------------------------------------------------------
xp1    vbn    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=45   l=1    ad=13.05 as=13.05 pd=90.58 ps=90.58
xn1    vbn    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ tail is 2.5x

* ---- NMOS cascode bias ----------------------------------------------------
xp2    vbnc   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=45   l=1    ad=13.05 as=13.05 pd=90.58 ps=90.58
xn2    vbnc   vbnc   vss    vss  sky130_fd_pr__nfet_01v8      w=1.6  l=1    ad=0.46  as=0.46  pd=3.78  ps=3.78   $ sink Vds near 0.35 V

* ---- PMOS cascode bias ----------------------------------------------------
xn3    vbpc   vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xp3    vbpc   vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ source Vds near 0.3 V

* ---- Common-mode replica of one OTA side --------------------------------
* vbcm is the sink gate voltage that balances a folding node carrying the
* pair's and the DAC's standing currents, which is where the CMFB settles.
* Every device is its OTA twin's unit, repeated by mult as often as the
* twin's fingers, because scaled copies were off by 8 %.
xrp    rfold  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=12 m=12
xrin   rfold  rb     rtail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xrtail rtail  vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58  mult=2 m=2
xrd    rfold  vbdac  vss    vss  sky130_fd_pr__nfet_01v8      w=1.95 l=19   ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=32 m=32  $ 32 DAC units, the folding node's load in trim
xrpc   vbcm   vbpc   rfold  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58  mult=4 m=4
xrnc   vbcm   vbnc   rsink  vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58  mult=2 m=2
xrsink rsink  vbcm   vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=2 m=2

* ---- Trim step reference --------------------------------------------------
* The pair repeats the OTA input unit in strings of four in series, four
* strings a side. That is a quarter of the OTA current at sixteen times the
* unit area, so its offset is a small share of the 36 mV across the
* resistor. Series strings of this unit carry a few percent less current
* than an exact copy, and the unit count of the DAC diode takes that up.

* resistor current
xnr    pref   ibias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=2 m=2  $ two xnref copies, 20 uA
xppr1  pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=10   ad=11.6  as=11.6  pd=80.58 ps=80.58  $ lvt, so its drain sits near that of xpra
xpra1  ra     pref   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=10   ad=11.6  as=11.6  pd=80.58 ps=80.58
xrdv   ra     rb     vss    sky130_fd_pr__res_high_po  w=4  l=21.1  $ 36 mV, wide so the heads matter little
xdd    rb     rb     vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=2 m=2  $ near vcm at every corner

* pair, side a
xqa1   da     ra     qa1    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4  $ OTA input unit
xqa2   qa1    ra     qa2    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xqa3   qa2    ra     qa3    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xqa4   qa3    ra     qtail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4

* pair, side b
xqb1   db     rb     qb1    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xqb2   qb1    rb     qb2    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xqb3   qb2    rb     qb3    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4
xqb4   qb3    rb     qtail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=4 m=4

* tail, a quarter of the OTA tail
xqt1   qtail  vbn    qt1    vss  sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=2 m=2  $ OTA tail unit
xqt2   qt1    vbn    qt2    vss  sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=2 m=2
xqt3   qt2    vbn    qt3    vss  sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=2 m=2
xqt4   qt3    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  mult=2 m=2

* ---- Current subtractor --------------------------------------------------
* Both sides of the pair load equal PMOS diodes, so their drains match. Side
* a is copied into vbdac, side b is copied twice and taken out of it, and
* the difference alone flows into the DAC diode.
xpda   da     da     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=15   l=16   ad=4.35  as=4.35  pd=30.58 ps=30.58  mult=4 m=4  $ lvt for headroom, long and wide because its error acts on a whole side
xpya   vbdac  da     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=15   l=16   ad=4.35  as=4.35  pd=30.58 ps=30.58  mult=4 m=4
xpdb   db     db     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=15   l=16   ad=4.35  as=4.35  pd=30.58 ps=30.58  mult=4 m=4
xpyb   nb     db     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=15   l=16   ad=4.35  as=4.35  pd=30.58 ps=30.58  mult=4 m=4
xnbd   nb     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58  mult=4 m=4  $ gate near vbdac, so both sit at equal drain voltages
xnbm   vbdac  nb     vss    vss  sky130_fd_pr__nfet_01v8      w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58  mult=4 m=4

* DAC diode, 34 units
xnd    vbdac  vbdac  vss    vss  sky130_fd_pr__nfet_01v8      w=1.95 l=19   ad=0.57  as=0.57  pd=4.48  ps=4.48  mult=34 m=34  $ 34 DAC units, the count sets the step
.ends bias
