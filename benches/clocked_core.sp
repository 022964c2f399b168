* ==========================================================================
* clocked_core.sp          Hold at the middle code, without trim logic
* ==========================================================================
*
* The analog blocks of the hold wired as in the top level, with the code
* tied to 100000, the half element on and trim and zero low, which is what
* the trim logic drives while rst_n is low. Benches that need two copies in
* one run use it, because only one co-simulation can run in a process.

.include ../circuits/sampler.sp

.subckt clocked_core vinp vinn outp outn vcm vbn vbnc vbp vbpc vbcm vbdac
+ clk vdd vss
xclk   clk vss vss phi1 phi1_b phi1e phi1e_b phi2 phi2_b sample sample_b
+      flip flip_b short short_b vdd vss  clockgen
xsmp   vinp vinn topp topn outp outn vcm sample sample_b phi1e phi1e_b
+      flip flip_b short short_b vdd vss  sampler
xota   topn topp outp outn foldp foldn vcm vbn vbnc vbp vbpc vbcm
+      phi1 phi1_b phi2 phi2_b vdd vss  ota
xdac   vss vss vss vss vss vdd vdd vbdac foldp foldn vdd vss  trimdac
xcmp   outp outn vss sign vdd vss  comparator
xclp   outp    vss      sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4   $ 1 pF
xcln   outn    vss      sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
.ends clocked_core
