* ==========================================================================
* trim_ratio.sp            Half-step and major-carry ratios of the trim DAC
* ==========================================================================
*
* Needs: in the current plot, the differential output in volts at code 32
*        with the half element on (out_half) and off (out_whole), and with it
*        on at codes 33 (out_next), 31 (out_below), 0 (out_low) and 63
*        (out_high).
* Gives: vectors half_ratio and carry_error. An output that does not rise
*        with the code gives neither, and the bench prints no figure.

.control
let code_step = out_next - out_half
let mean_step = (out_high - out_low)/63

if (code_step > 0) and (mean_step > 0)
  * shift from asserting half over the step from 32 to 33, so the element
  * that centres the search's residual gives -0.5
  let half_ratio = (out_half - out_whole)/code_step
  let carry_error = (out_half - out_below)/mean_step - 1
else
  echo "trim_ratio: the output does not rise with the code"
end
.endc
