* ==========================================================================
* sampler.sp               Flip-around sampling network, both sides
* ==========================================================================
*
* The top plate goes to the OTA input of the opposite sign, so topp feeds
* inn and topn feeds inp. In hold each bottom plate flips onto the output
* of its own side.

.subckt sampler vinp vinn topp topn outp outn vcm sample sample_b phi1e phi1e_b
+ flip flip_b short short_b vdd vss

* ---- Sampling capacitors, 1.5 pF ------------------------------------------
* top plate (c0) on the OTA input, bottom plate on the driven side
xcsp   topp  botp  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4
xcsn   topn  botn  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4
cwbp   botp  vss   30f   $ bottom plate to substrate, estimate
cwbn   botn  vss   30f
cwtp   topp  vss   10f   $ top-plate wiring, estimate
cwtn   topn  vss   10f

* ---- Input switches -------------------------------------------------------
xinp   vinp  botp  sample  sample_b  vdd vss  bootstrap  w=20   $ 100 ohm at ss_cold
xinn   vinn  botn  sample  sample_b  vdd vss  bootstrap  w=20

* ---- Top-plate switches ---------------------------------------------------
* The boost is referred to VCM, but a bottom-plate step at the start of
* track pulls the top plate below VCM. The half-size boost capacitor holds
* the gate to 1.63 V over topn after a -FS sample at ff_cold_rc.
xtopp  vcm   topp  phi1e   phi1e_b   vdd vss  bootstrap  w=4  capscale=0.5
xtopn  vcm   topn  phi1e   phi1e_b   vdd vss  bootstrap  w=4  capscale=0.5

* ---- Flip switches --------------------------------------------------------
xflpp  outp  botp  flip    flip_b    vdd vss  bootstrap  w=20   $ 150 ohm at ss_cold
xflpn  outn  botn  flip    flip_b    vdd vss  bootstrap  w=20

* ---- Zero switch ----------------------------------------------------------
* The plain lvt gate closes first. The boosted switch closes an RC delay
* later, once the outputs have met, because after an open-loop trim cycle
* they stand near the rails and a boosted gate would then overstress it. The
* delay is longest at the slow corners, where the outputs meet latest. It
* still opens with short, ahead of the flip switches.
xzpn   outp  short    outn  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58
xzpp   outp  short_b  outn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=2.9  as=2.9  pd=20.58  ps=20.58
xzd    short   boost   boost_b vdd vss  zero_boost
xzero  outp  outn  boost  boost_b  vdd vss  bootstrap  w=4

.ends sampler

* ---- Delayed boost of the zero switch -------------------------------------
* boost follows short's rising edge an RC delay late and its falling edge at
* once. The bootstrap bench drives this same subcircuit.
.subckt zero_boost short boost boost_b vdd vss
xzb    short                   vss vss vdd vdd  short_i  sky130_fd_sc_hd__inv_1  $ keeps the RC load off short
xzr    short_i rcz  vss      sky130_fd_pr__res_high_po   w=0.35  l=40     $ 40 kohm
xzc    rcz     vss           sky130_fd_pr__cap_mim_m3_1  w=4     l=4      $ 1.3 to 2.8 ns to the boost, outputs met by 0.4 to 1.6 ns
xzi    rcz                     vss vss vdd vdd  shortd   sky130_fd_sc_hd__inv_1
xzg    short   shortd          vss vss vdd vdd  boost_b  sky130_fd_sc_hd__nand2_1
xzgi   boost_b                 vss vss vdd vdd  boost    sky130_fd_sc_hd__inv_1
.ends zero_boost
