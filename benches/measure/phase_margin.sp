* ==========================================================================
* phase_margin.sp          Unity-gain frequency and phase margin of a loop
* ==========================================================================
*
* The loop gain T is taken with the sign of a negative-feedback loop, so a
* stable loop has T real and positive at its lowest frequency. The margin
* is 180 degrees plus the phase of T where |T| first falls through 1, with
* that phase read from T's real and imaginary parts there and so wrapped
* into one turn (-180 to 180 degrees). It is never unwrapped from the lowest
* frequency, because a bench network that lifts the phase there carries the
* unwrapped phase a whole turn off at crossover.
*
* pm_deg is left undefined, so that the bench prints no figure, for a loop
* whose T is negative at the lowest frequency (positive feedback) and for a
* margin outside -180 to 180 degrees (T leading at crossover).
*
* Needs: complex vector tloop in the current AC plot.
* Gives: vectors unity_hz and, for a negative-feedback loop, pm_deg.

.control
let tmag = mag(tloop)
let treal = real(tloop)
let timag = imag(tloop)
let tdc = treal[0]
meas ac unity_hz when tmag=1 fall=1
meas ac real_unity find treal at=unity_hz
meas ac imag_unity find timag at=unity_hz
let phase_deg = 180/pi*ph(real_unity + j(imag_unity))
let margin_deg = 180 + phase_deg
if tdc <= 0
  echo "phase_margin: the loop gain is negative at the lowest frequency"
else
  if margin_deg > 180
    echo "phase_margin: the loop gain leads at crossover, so it has no margin"
  else
    let pm_deg = margin_deg
  end
end
.endc
