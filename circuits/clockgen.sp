* ==========================================================================
* clockgen.sp              Non-overlapping sampler and CMFB phases
* ==========================================================================
*
* Each arm of the cross-coupled core runs through five delay cells, and the
* arms feed back from their last cell, so the gap between the phases spans
* all five. phi1e is taken after the second cell. It falls three cells
* ahead of phi1 and sample, less its OR gate, so the top-plate switches set
* the sampling instant, and it rises as far ahead of them, so the top plates
* are held at VCM before the bottom plates step. dlygate4sd3_1 spreads
* little over the corners in the kit models (0.28 ns at ff_cold, 0.42 ns at
* tt).

.subckt clockgen clk trim zero phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ sample sample_b flip flip_b short short_b vdd vss

* ---- Input ----------------------------------------------------------------
xin    clk                   vss vss vdd vdd  clk_b    sky130_fd_sc_hd__inv_1

* ---- Non-overlap core -----------------------------------------------------
xnor1  clk_b   late2         vss vss vdd vdd  start1   sky130_fd_sc_hd__nor2_1
xnor2  clk     late1         vss vss vdd vdd  start2   sky130_fd_sc_hd__nor2_1

* arm 1: gap, then the lead of phi1e over phi1
xd1a   start1                vss vss vdd vdd  gap1     sky130_fd_sc_hd__dlygate4sd3_1
xd1b   gap1                  vss vss vdd vdd  early1   sky130_fd_sc_hd__dlygate4sd3_1
xd1c   early1                vss vss vdd vdd  lead1a   sky130_fd_sc_hd__dlygate4sd3_1
xd1d   lead1a                vss vss vdd vdd  lead1b   sky130_fd_sc_hd__dlygate4sd3_1
xd1e   lead1b                vss vss vdd vdd  late1    sky130_fd_sc_hd__dlygate4sd3_1

* arm 2: the same delay, so both gaps match
xd2a   start2                vss vss vdd vdd  gap2     sky130_fd_sc_hd__dlygate4sd3_1
xd2b   gap2                  vss vss vdd vdd  early2   sky130_fd_sc_hd__dlygate4sd3_1
xd2c   early2                vss vss vdd vdd  lead2a   sky130_fd_sc_hd__dlygate4sd3_1
xd2d   lead2a                vss vss vdd vdd  lead2b   sky130_fd_sc_hd__dlygate4sd3_1
xd2e   lead2b                vss vss vdd vdd  late2    sky130_fd_sc_hd__dlygate4sd3_1

* ---- Trim gating ----------------------------------------------------------
* sample and flip are held open in trim; the top plates stay on VCM and the
* zero switch follows zero, so the OTA integrates its own offset
xti    trim                  vss vss vdd vdd  trim_b   sky130_fd_sc_hd__inv_1
xgs    late1   trim_b        vss vss vdd vdd  gsample  sky130_fd_sc_hd__and2_1
xgf    late2   trim_b        vss vss vdd vdd  gflip    sky130_fd_sc_hd__and2_1
xge    early1  trim          vss vss vdd vdd  gearly   sky130_fd_sc_hd__or2_1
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
