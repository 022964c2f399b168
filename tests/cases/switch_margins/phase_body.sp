* phase_body.sp: five phases with known edges in the cycle from 50 ns
*
* The including case sets the middle of each edge in ns: ter, tef (phi1e),
* t1r, t1f (phi1), tsr, tsf (sample), t2f, t2r (phi2) and tff, tfr (flip).
* Every edge takes 0.2 ns and the run ends at 200 ns.

.param e = 0.1
vearly  early    0  PWL(0 0 {(ter-e)*1n} 0 {(ter+e)*1n} 1.8 {(tef-e)*1n} 1.8 {(tef+e)*1n} 0)
vfirst  first    0  PWL(0 0 {(t1r-e)*1n} 0 {(t1r+e)*1n} 1.8 {(t1f-e)*1n} 1.8 {(t1f+e)*1n} 0)
vsample sampling 0  PWL(0 0 {(tsr-e)*1n} 0 {(tsr+e)*1n} 1.8 {(tsf-e)*1n} 1.8 {(tsf+e)*1n} 0)
vsecond second   0  PWL(0 1.8 {(t2f-e)*1n} 1.8 {(t2f+e)*1n} 0 {(t2r-e)*1n} 0 {(t2r+e)*1n} 1.8)
vflip   flipping 0  PWL(0 1.8 {(tff-e)*1n} 1.8 {(tff+e)*1n} 0 {(tfr-e)*1n} 0 {(tfr+e)*1n} 1.8)
rload   early    0  1k

.csparam tcycle = 50n

.control
tran 10p 200n
let half     = 0.9
let early    = v(early)
let first    = v(first)
let sampling = v(sampling)
let second   = v(second)
let flipping = v(flipping)
.endc

.include ../../../benches/measure/phase_timing.sp

.control
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "gap_first_ns = $&gap_first_ns"
echo "gap_second_ns = $&gap_second_ns"
echo "gap_sample_ns = $&gap_sample_ns"
echo "gap_flip_ns = $&gap_flip_ns"
echo "early_gap_ns = $&early_gap_ns"
.endc
