* trimdac.sp: trim range, step, half step and major carry at the hold input
*
* The static hold-phase copy has unity DC feedback through its bench paths,
* so its differential output is the OTA's input offset. Codes 0 and 63 give
* the full span at the OTA input; dividing by the feedback factor refers it
* to the hold input, where the clocked hold adds offset over beta. The bench
* path to the CMFB control node settles where the switched-capacitor CMFB
* would, so the output common mode at codes 0 and 63 is printed as well.
* Codes 31, 32 and 33 and the half element at code 32 give the half-step
* and major-carry ratios, which need no feedback factor.

* The deck leaves out the clocked copy, whose operating point it never
* reads: with that copy each operating point needed gmin stepping and the
* run took six times as long, and without mismatch the printed figures are
* the same to the last digit (design notes, section 28). With mismatch the
* draws that the clocked copy took now fall to the static copy, so each
* fixed-seed sample differs from the one drawn with that copy present.
.include hold_network.sp

* ---- Copy b's OTA inputs follow the top plates ------------------------------
vlinkp  toppb   innb     0
vlinkn  topnb   inpb     0

* ---- Drive for beta ---------------------------------------------------------
* AC currents into the outputs, with no DC, so the operating points are
* those of the hold alone.
idrvp   0       outpb    DC 0 AC 1u
idrvn   0       outnb    DC 0 AC 1u 180

.csparam vsupply = {vdd}
.save v(outpb) v(outnb) v(toppb) v(topnb) v(vcm)

.control
* Copy b's flip gates stay at the bench's 2.5 V. Every figure here is DC or
* taken at 1 MHz, and setting the gates from a transient of the clocked copy
* changed none in the sixth digit while it took 60 % of the run time.

* ---- Feedback factor ------------------------------------------------------
ac lin 1 1meg 1meg
let beta = mag((v(toppb) - v(topnb))/(v(outpb) - v(outnb)))

* ---- Code 32, half element on and off ------------------------------------
op
let vout = v(outpb) - v(outnb)
alter vhalfb = 0
op
let vout = v(outpb) - v(outnb)
alter vhalfb = vsupply

* ---- Codes 33 and 31 ------------------------------------------------------
alter vcodeb0 = vsupply
op
let vout = v(outpb) - v(outnb)
alter vcodeb1 = vsupply
alter vcodeb2 = vsupply
alter vcodeb3 = vsupply
alter vcodeb4 = vsupply
alter vcodeb5 = 0
op
let vout = v(outpb) - v(outnb)

* ---- Codes 63 and 0 -------------------------------------------------------
alter vcodeb5 = vsupply
op
let vout = v(outpb) - v(outnb)
let cm_high = (v(outpb) + v(outnb))/2 - v(vcm)
alter vcodeb0 = 0
alter vcodeb1 = 0
alter vcodeb2 = 0
alter vcodeb3 = 0
alter vcodeb4 = 0
alter vcodeb5 = 0
op
let vout = v(outpb) - v(outnb)
let cm_low = (v(outpb) + v(outnb))/2 - v(vcm)

* ---- Half step and major carry --------------------------------------------
let out_half = op1.vout
let out_whole = op2.vout
let out_next = op3.vout
let out_below = op4.vout
let out_high = op5.vout
let out_low = op6.vout
.endc

.include measure/trim_ratio.sp

.control
* ---- Range, step and common mode ------------------------------------------
let span = (out_high - out_low)/ac1.beta
let trim_range_mv = 1000*span/2
let trim_step_mv = 1000*span/63
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
let cm_code_mv = 1000*cm_low
echo "cm_code_mv = $&cm_code_mv"
let cm_code_mv = 1000*op5.cm_high
echo "cm_code_mv = $&cm_code_mv"
echo "half_ratio = $&half_ratio"
echo "carry_error = $&carry_error"

* ---- Offset at the middle code, at the hold input ---------------------------
let offset_middle_mv = 1000*out_half/ac1.beta
echo "offset_middle_mv = $&offset_middle_mv"
.endc
.end
