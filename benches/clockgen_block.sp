Clock generator block bench
* ==========================================================================
* clockgen_block.sp        Clock generator into the sampler's switches
* ==========================================================================

.include ../circuits/sampler.sp

* ---- Supply, VCM and clock -----------------------------------------------
vsupply   vdd           0             {vdd}
vvcm      vcm_source    0             0.9
rvcm      vcm_source    vcm           50
cvcm      vcm           0             10p

* A 50 ns period gives the edges of the 200 ns fast-range clock to within
* a picosecond, at a quarter of the run time.
vclock    clock_source  0             pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
rclock    clock_source  clk           100
vtrim     trim          0             0
vzero     zero          0             0

* ---- Clock generator -----------------------------------------------------
xdut      clk trim zero phi1 phi1_b phi1e phi1e_b phi2 phi2_b sample sample_b
+         flip flip_b short short_b vdd 0  clockgen

* ---- Loads ----------------------------------------------------------------
* The sampler's seven switches, the CMFB's phase switches and the wire
* loads of the top level. The signal nodes sit at VCM.
xsampler  vcm vcm topp topn outp outn vcm sample sample_b phi1e phi1e_b
+         flip flip_b short short_b vdd 0  sampler
rtopp     topp          vcm           1k
rtopn     topn          vcm           1k
routp     outp          vcm           1k
routn     outn          vcm           1k

xcmfb1n   vcm  phi1    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb2n   vcm  phi1    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb3n   vcm  phi1    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb4n   vcm  phi1    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb1p   vcm  phi1_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb2p   vcm  phi1_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb3p   vcm  phi1_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb4p   vcm  phi1_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb5n   vcm  phi2    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb6n   vcm  phi2    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb7n   vcm  phi2    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb8n   vcm  phi2    vcm  0    sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb5p   vcm  phi2_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb6p   vcm  phi2_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb7p   vcm  phi2_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26
xcmfb8p   vcm  phi2_b  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.24  as=0.24  pd=2.26  ps=2.26

cwp1      phi1          0             20f
cwp1b     phi1_b        0             20f
cwp2      phi2          0             20f
cwp2b     phi2_b        0             20f
cwe       phi1e         0             20f
cweb      phi1e_b       0             20f
cws       sample        0             20f
cwsb      sample_b      0             20f
cwf       flip          0             20f
cwfb      flip_b        0             20f
cwz       short         0             20f
cwzb      short_b       0             20f

* ---- Analysis and figures ------------------------------------------------
* The second cycle is judged, after the switches' boost capacitors have
* charged.
.csparam tcycle = 70n

.control
save v(vdd) v(phi1e) v(phi1) v(sample) v(phi2) v(flip)
tran 0.05n 125n
let half    = v(vdd)[0]/2
let early    = v(phi1e)
let first    = v(phi1)
let sampling = v(sample)
let second   = v(phi2)
let flipping = v(flip)
.endc

.include measure/phase_timing.sp

.control
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "phase_gap_ns = $&gap_first_ns"
echo "phase_gap_ns = $&gap_second_ns"
echo "phase_gap_ns = $&gap_sample_ns"
echo "phase_gap_ns = $&gap_flip_ns"
echo "early_gap_ns = $&early_gap_ns"
.endc

.end
