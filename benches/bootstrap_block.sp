Bootstrap switch block bench
* ==========================================================================
* bootstrap_block.sp       Bootstrapped switch in its four sampler uses
* ==========================================================================

.include ../circuits/sampler.sp

* ---- Supply, VCM and clock -----------------------------------------------
vsupply   vdd           0             {vdd}
vvcm      vcm_source    0             0.9
rvcm      vcm_source    vcm           50
cvcm      vcm           0             10p

vclock    clock_source  0             pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
rclock    clock_source  clock         100
xphi      clock  0 0 vdd vdd  phi     sky130_fd_sc_hd__buf_4
xphib     clock  0 0 vdd vdd  phi_b   sky130_fd_sc_hd__inv_4

* ---- Input switch --------------------------------------------------------
* The second and third closing edges meet the sampling capacitor at the
* other end of full scale, 0.5 V below and then 0.5 V above the input.
vinput    input_source  0             pwl(0 0.65 250n 0.65 250.5n 1.15 450n 1.15 450.5n 0.65 650n 0.65 650.5n 0.9)
rinput    input_source  input_in      100
xinput    input_in      input_out     phi phi_b vdd 0  bootstrap  w=20
xcsinput  vcm           input_out     sky130_fd_pr__cap_mim_m3_1  w=27.24  l=27.24
iinput    0             input_out     pwl(0 0 340n 0 341n 100u 380n 100u 381n 0)

* ---- Flip switch ---------------------------------------------------------
* Closing edges with the capacitor 0.25 V below, 0.25 V below and 0.25 V
* above the OTA output.
vflip     flip_source   0             pwl(0 0.65 250n 0.65 250.5n 0.9 450n 0.9 450.5n 1.15 650n 1.15 650.5n 0.9)
rflip     flip_source   flip_in       100
xload     flip_in       0             sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xflip     flip_in       flip_out      phi phi_b vdd 0  bootstrap  w=20
xcsflip   vcm           flip_out      sky130_fd_pr__cap_mim_m3_1  w=27.24  l=27.24
iflip     0             flip_out      pwl(0 0 540n 0 541n 100u 580n 100u 581n 0)

* ---- Top-plate switch ----------------------------------------------------
* The current source moves the open top plate 0.1 V up, then 0.1 V down,
* before the next closing edges, and then carries the test current.
xtop      vcm           top_out       phi phi_b vdd 0  bootstrap  w=4  capscale=0.5
xcstop    top_out       0             sky130_fd_pr__cap_mim_m3_1  w=29.85  l=29.85
itop      0             top_out       pwl(0 0 250n 0 250.5n 18u 260n 18u 260.5n 0 450n 0 450.5n -18u 460n -18u 460.5n 0 540n 0 541n 10u 580n 10u 581n 0)

* ---- Zero switch ---------------------------------------------------------
vzero     zero_source   0             0.9
rzero     zero_source   zero_p        100
xloadp    zero_p        0             sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xzero     zero_p        zero_n        phi phi_b vdd 0  bootstrap  w=4
xloadn    zero_n        0             sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
izero     0             zero_n        pwl(0 0 450n 0 450.5n -10u 460n -10u 460.5n 0 540n 0 541n 10u 580n 10u 581n 0)

* ---- Zero switch after the trim search -----------------------------------
* The outputs start 1.4 V apart. An unboosted lvt device shorts them on phi,
* and the bootstrapped switch closes only after the sampler's own delayed
* boost, which delays the closing edge alone, so the switch still opens with
* phi.
xshortp   short_p       0             sky130_fd_pr__cap_mim_m3_1  w=27.24  l=27.24
xshortn   short_n       0             sky130_fd_pr__cap_mim_m3_1  w=27.24  l=27.24
xshort    short_p  phi  short_n  0    sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdelay    phi       phi_late  phi_late_b  vdd 0  zero_boost
xlate     short_p       short_n       phi_late phi_late_b vdd 0  bootstrap  w=4

* ---- Boost plate probe ---------------------------------------------------
.include measure/plate_probe.sp
xdip      dip  vdd  xinput.top  xflip.top  xtop.top  xzero.top  xlate.top  plate_probe

* ---- Open nodes at the start --------------------------------------------
.ic v(short_p)=1.6 v(short_n)=0.2 v(input_out)=0.65 v(flip_out)=0.65 v(top_out)=0.9 v(zero_n)=0.9

* ---- Analysis and figures ------------------------------------------------
.control
save v(vdd) v(phi) v(phi_b) v(phi_late) v(vcm)
save v(input_in) v(input_out) v(xinput.gate)
save v(flip_in) v(flip_out) v(xflip.gate)
save v(top_out) v(xtop.gate)
save v(zero_p) v(zero_n) v(xzero.gate)
save v(short_p) v(short_n) v(xlate.gate)
save v(dip)
tran 0.1n 850n
let half = v(vdd)[0]/2

* Every meas echoes its result, so the intermediate ones are sent to
* /dev/null and only the figures below are printed.

* on-resistance from the test-current step
let drop = v(input_out) - v(input_in)
meas tran input_before find drop at=338n > /dev/null
meas tran input_after find drop at=378n > /dev/null
let ron_input_ohm = (input_after - input_before)/100u
let drop = v(flip_out) - v(flip_in)
meas tran flip_before find drop at=538n > /dev/null
meas tran flip_after find drop at=578n > /dev/null
let ron_flip_ohm = (flip_after - flip_before)/100u
let drop = v(top_out) - v(vcm)
meas tran top_before find drop at=538n > /dev/null
meas tran top_after find drop at=578n > /dev/null
let ron_top_ohm = (top_after - top_before)/10u
let drop = v(zero_n) - v(zero_p)
meas tran zero_before find drop at=538n > /dev/null
meas tran zero_after find drop at=578n > /dev/null
let ron_zero_ohm = (zero_after - zero_before)/10u

* boost at mid-scale
let lift = v(xinput.gate) - v(input_in)
meas tran lift_mid find lift at=790n > /dev/null
let boost_v = lift_mid

* peak gate above the lower terminal, with min and max built from abs
let peak = vecmax(v(xinput.gate) - (v(input_in) + v(input_out) - abs(v(input_in) - v(input_out)))/2)
let other = vecmax(v(xflip.gate) - (v(flip_in) + v(flip_out) - abs(v(flip_in) - v(flip_out)))/2)
let peak = (peak + other + abs(peak - other))/2
let other = vecmax(v(xtop.gate) - (v(vcm) + v(top_out) - abs(v(vcm) - v(top_out)))/2)
let peak = (peak + other + abs(peak - other))/2
let other = vecmax(v(xzero.gate) - (v(zero_p) + v(zero_n) - abs(v(zero_p) - v(zero_n)))/2)
let peak = (peak + other + abs(peak - other))/2
let other = vecmax(v(xlate.gate) - (v(short_p) + v(short_n) - abs(v(short_p) - v(short_n)))/2)
let switch_vgs_v = (peak + other + abs(peak - other))/2

* sampling edge
meas tran edge_phi when v(phi_b)=$&half td=799n rise=1 > /dev/null
meas tran edge_gate when v(xinput.gate)=1.3 td=799n fall=1 > /dev/null
let gate_off_ns = (edge_gate - edge_phi)*1e9

* pre-short time against the delay chain
let split = v(short_p) - v(short_n)
meas tran short_start when v(phi)=$&half rise=1 > /dev/null
meas tran short_met when split=0.1 fall=1 > /dev/null
meas tran late_start when v(phi_late)=$&half rise=1 > /dev/null
let zero_meet_ns = (short_met - short_start)*1e9
let zero_delay_ns = (late_start - short_start)*1e9
meas tran short_end when v(phi)=$&half fall=1 > /dev/null
meas tran late_end when v(phi_late)=$&half fall=1 > /dev/null
let zero_release_ns = (late_end - short_end)*1e9

* top plates below vdd, every switch, whole run
let top_dip_v = vecmax(v(dip))

print ron_input_ohm ron_flip_ohm ron_top_ohm ron_zero_ohm boost_v switch_vgs_v top_dip_v
print gate_off_ns zero_meet_ns zero_delay_ns zero_release_ns
.endc

.end
