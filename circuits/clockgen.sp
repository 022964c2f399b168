* ==========================================================================
* clockgen.sp              Non-overlapping sampler and CMFB phases
* ==========================================================================
*
* Each arm of the cross-coupled core is a NOR, an inverter and an RC delay
* into a second inverter, and the arms feed back from their last inverter,
* so the gap between the phases spans the whole arm. phi1e is taken before
* the RC delay. It falls that delay ahead of phi1 and sample, less its NAND
* gate, so the top-plate switches set the sampling instant, and it rises as
* far ahead of them, so the top plates are held at VCM before the bottom
* plates step. One RC delay makes two switching events an edge where a
* chain of delay cells made many, and every event costs the whole hold's
* simulation short time steps. The RC delay spreads with the
* specification's corners, which pair slow devices with high resistance and
* capacitance, so the gap holds one RC delay and the lead is all of it.

.subckt clockgen clk trim zero phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ sample sample_b flip flip_b short short_b vdd vss

* ---- Input ----------------------------------------------------------------
xin    clk                   vss vss vdd vdd  clk_b    sky130_fd_sc_hd__inv_1

* ---- Non-overlap core -----------------------------------------------------
xnor1  clk_b   late2         vss vss vdd vdd  start1   sky130_fd_sc_hd__nor2_1
xnor2  clk     late1         vss vss vdd vdd  start2   sky130_fd_sc_hd__nor2_1

* arm 1: the gap, of which the RC delay is the lead
xc1a   start1  vss           sky130_fd_pr__cap_mim_m3_1  w=2     l=2      $ about 0.2 ns on the NOR, phi1e clear of phi2
xi1a   start1                vss vss vdd vdd  early1_b sky130_fd_sc_hd__inv_1
xr1    early1_b rc1  vss     sky130_fd_pr__res_high_po   w=0.35  l=30     $ 30 kohm, far above the inverter's drive
xc1    rc1     vss           sky130_fd_pr__cap_mim_m3_1  w=4     l=4      $ about 1 ns with xr1, lead 0.7 ns at ff_cold
xi1b   rc1                   vss vss vdd vdd  late1    sky130_fd_sc_hd__inv_2

* arm 2: the same delay, so both gaps match
xc2a   start2  vss           sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xi2a   start2                vss vss vdd vdd  early2_b sky130_fd_sc_hd__inv_1
xr2    early2_b rc2  vss     sky130_fd_pr__res_high_po   w=0.35  l=30
xc2    rc2     vss           sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xi2b   rc2                   vss vss vdd vdd  late2    sky130_fd_sc_hd__inv_2

* ---- Trim gating ----------------------------------------------------------
* sample and flip are held open in trim; the top plates stay on VCM and the
* zero switch follows zero, so the OTA integrates its own offset
xti    trim                  vss vss vdd vdd  trim_b   sky130_fd_sc_hd__inv_1
xgs    late1   trim_b        vss vss vdd vdd  gsample  sky130_fd_sc_hd__and2_1
xgf    late2   trim_b        vss vss vdd vdd  gflip    sky130_fd_sc_hd__and2_1
* phi1e = early1 or trim, taken from the inverted arm by one NAND
xge    early1_b trim_b       vss vss vdd vdd  gearly   sky130_fd_sc_hd__nand2_1
xgz    late1   zero   trim   vss vss vdd vdd  gshort   sky130_fd_sc_hd__mux2_1

* ---- Output drivers -------------------------------------------------------
xb1    late1                 vss vss vdd vdd  phi1     sky130_fd_sc_hd__buf_2
xi1    late1                 vss vss vdd vdd  phi1_b   sky130_fd_sc_hd__inv_2
xb2    late2                 vss vss vdd vdd  phi2     sky130_fd_sc_hd__buf_2
xi2    late2                 vss vss vdd vdd  phi2_b   sky130_fd_sc_hd__inv_2
xbe    gearly                vss vss vdd vdd  phi1e    sky130_fd_sc_hd__buf_2
xie    gearly                vss vss vdd vdd  phi1e_b  sky130_fd_sc_hd__inv_2
xbs    gsample               vss vss vdd vdd  sample   sky130_fd_sc_hd__buf_2
xis    gsample               vss vss vdd vdd  sample_b sky130_fd_sc_hd__inv_2
xbf    gflip                 vss vss vdd vdd  flip     sky130_fd_sc_hd__buf_2
xif    gflip                 vss vss vdd vdd  flip_b   sky130_fd_sc_hd__inv_2
xbz    gshort                vss vss vdd vdd  short    sky130_fd_sc_hd__buf_2
xiz    gshort                vss vss vdd vdd  short_b  sky130_fd_sc_hd__inv_2

.ends clockgen
