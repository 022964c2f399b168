* ==========================================================================
* overhold.sp              Overhold track-and-hold, top level
* ==========================================================================
*
* Each net between blocks carries an estimated load for the routing between
* the blocks. Wiring inside the drawn core comes from its extracted netlist.

.include sampler.sp
.include trim_logic.sp

.subckt overhold vinp vinn voutp voutn vcm ibias clk rst_n fast ready vdd vss

* ---- Signal path ----------------------------------------------------------
xsmp   vinp vinn topp topn voutp voutn vcm sample sample_b phi1e phi1e_b
+      flip flip_b short short_b vdd vss  sampler
xota   topn topp voutp voutn foldp foldn vcm vbn vbnc vbp vbpc vbcm
+      phi1 phi1_b phi2 phi2_b vdd vss  ota

* ---- Bias and trim --------------------------------------------------------
xbias  ibias fast vbn vbnc vbp vbpc vbcm vbdac vdd vss  bias
xdac   code0 code1 code2 code3 code4 code5 half vbdac foldp foldn vdd vss  trimdac
xcmp   voutp voutn strobe sign vdd vss  comparator
xlogic clk rst_n sign code0 code1 code2 code3 code4 code5 half trim zero
+      strobe ready vdd vss  trim_logic

* ---- Phases ---------------------------------------------------------------
xclk   clk trim zero phi1 phi1_b phi1e phi1e_b phi2 phi2_b sample sample_b
+      flip flip_b short short_b vdd vss  clockgen

* ---- Estimated wire loads -------------------------------------------------
cwop   voutp   vss  15f
cwon   voutn   vss  15f
cwfp   foldp   vss  10f
cwfn   foldn   vss  10f
cwbn   vbn     vss  10f
cwbnc  vbnc    vss  10f
cwbp   vbp     vss  10f
cwbpc  vbpc    vss  10f
cwbcm  vbcm    vss  10f
cwbd   vbdac   vss  10f
cwp1   phi1    vss  20f
cwp1b  phi1_b  vss  20f
cwp2   phi2    vss  20f
cwp2b  phi2_b  vss  20f
cwe    phi1e   vss  20f
cweb   phi1e_b vss  20f
cws    sample  vss  20f
cwsb   sample_b vss 20f
cwf    flip    vss  20f
cwfb   flip_b  vss  20f
cwz    short   vss  20f
cwzb   short_b vss  20f
cwc0   code0   vss  5f
cwc1   code1   vss  5f
cwc2   code2   vss  5f
cwc3   code3   vss  5f
cwc4   code4   vss  5f
cwc5   code5   vss  5f
cwh    half    vss  5f
cwt    trim    vss  5f
cwzr   zero    vss  5f
cwst   strobe  vss  5f
cwsg   sign    vss  5f

.ends overhold
