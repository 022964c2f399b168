* ==========================================================================
* trimunit.sp              Trim DAC unit current source
* ==========================================================================
*
* Two long devices in series, 38 um in all, because the kit's models stop at
* 20 um. The DAC's units, its diode in the bias generator and the replica's
* load there all use it.

.subckt trimunit drain gate vss
xlower mid    gate   vss    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48  $ low overdrive for the carry's 3 sigma
xupper drain  gate   mid    vss  sky130_fd_pr__nfet_01v8  w=1.95  l=19  ad=0.57  as=0.57  pd=4.48  ps=4.48
.ends trimunit
