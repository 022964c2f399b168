* offset_mid.sp: held offset in reset, middle code, no trim
* ==========================================================================
* offset_mid.sp            Held offset at the middle code in reset
* ==========================================================================
*
* rst_n stays low, so the hold runs at code 32 with the half element on
* (31.5 codes). Without mismatch the DAC and the core are symmetric, so a
* held offset here comes from the drawn core alone. At tt in the fast range
* the held value moved by 4 uV from cycle 8 to cycle 12.

.param per   = {200n*fast + 1u*(1-fast)}
.param tramp = 1u
.param tclk  = 100n
.param kread = 10
.param nclk  = {kread + 1}
.param trst  = {tclk + (nclk+2)*per}

vsrcp   srcp    0  0.9
vsrcn   srcn    0  0.9

.include harness.sp

.csparam tread  = {tclk + (kread+1)*per - 0.5n}
.csparam tfinal = {tclk + nclk*per + per/4}
.save v(voutp) v(voutn)

.csparam tmax = {per/100}

.control
* The trim logic's XSPICE devices would drop trtol from 7 to 1 for the whole
* circuit; at 7 the held offset moved by at most 2.3 uV at the four corners
* (design notes, section 28).
set xtrtol=7
tran 0.2n $&tfinal 0 $&tmax
let vdiff = v(voutp) - v(voutn)
meas tran held find vdiff at=$&tread
let held_mv = 1000*held
echo "held_mv = $&held_mv"
.endc
.end
