* ==========================================================================
* phase_timing.sp          Sampling lead and non-overlap of the phases
* ==========================================================================
*
* The cycle judged starts at the clock's rising edge tcycle and ends one
* period later. phi1e must fall ahead of both phi1 and sample, and each of
* the four gaps is given on its own.
*
* Needs: vectors early (phi1e), first (phi1), sampling (sample), second
*        (phi2) and flipping (flip) in the current transient plot, scalar
*        half (the switching threshold) and csparam tcycle.
* Gives: phi1e_lead_ns, the smaller lead of phi1e over phi1 and sample;
*        gap_first_ns (phi1 falling to phi2 rising), gap_second_ns (phi2
*        falling to phi1 rising), gap_sample_ns (sample falling to flip
*        rising), gap_flip_ns (flip falling to sample rising) and
*        early_gap_ns (phi2 or flip falling, whichever is later, to phi1e
*        rising).

.control
* edges of the hold phase that ends the previous cycle
meas tran second_fall   when second=$&half   fall=1 td=$&tcycle > /dev/null
meas tran flipping_fall when flipping=$&half fall=1 td=$&tcycle > /dev/null
meas tran early_rise    when early=$&half    rise=1 td=$&tcycle > /dev/null
meas tran first_rise    when first=$&half    rise=1 td=$&tcycle > /dev/null
meas tran sampling_rise when sampling=$&half rise=1 td=$&tcycle > /dev/null

* edges of the sampling instant
meas tran early_fall    when early=$&half    fall=1 td=$&tcycle > /dev/null
meas tran first_fall    when first=$&half    fall=1 td=$&tcycle > /dev/null
meas tran sampling_fall when sampling=$&half fall=1 td=$&tcycle > /dev/null
meas tran second_rise   when second=$&half   rise=1 td=$&tcycle > /dev/null
meas tran flipping_rise when flipping=$&half rise=1 td=$&tcycle > /dev/null

let phi1e_lead_ns = 1e9*(min(first_fall, sampling_fall) - early_fall)
let gap_first_ns  = 1e9*(second_rise - first_fall)
let gap_second_ns = 1e9*(first_rise - second_fall)
let gap_sample_ns = 1e9*(flipping_rise - sampling_fall)
let gap_flip_ns   = 1e9*(sampling_rise - flipping_fall)
let early_gap_ns  = 1e9*(early_rise - max(second_fall, flipping_fall))
.endc
