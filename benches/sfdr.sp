SFDR record: full-scale sine at bin 31 of 64, held samples to a file
* ==========================================================================
* sfdr.sp                  Coherent 64-sample record of the hold
* ==========================================================================

.param per     = {200n*fast + 1u*(1-fast)}
.param tramp   = 1u
.param tclk    = 100n
.param trst    = 1
.param warmup  = 16
.param points  = 64
.param nclk    = {warmup + points}
.param fin     = {31/(points*per)}
.param amp     = 0.25

* ---- Differential sine ----------------------------------------------------
vsrcp   srcp    0  SIN(0.9 {amp} {fin} 0 0 0)
vsrcn   srcn    0  SIN(0.9 {amp} {fin} 0 0 180)

.include harness.sp

* At the default reltol of 1e-3 the held value of a 0.5 V output moved by
* 0.2 mV with the time-step limit alone; 1e-4 holds it to a few uV.
.options reltol=1e-4

.csparam per    = {per}
.csparam tclk   = {tclk}
.csparam warmup = {warmup}
.csparam points = {points}
.csparam tstop  = {tclk + nclk*per + per/4}
.save v(voutp) v(voutn)

.control
* The trim logic's XSPICE devices would drop trtol from 7 to 1 for the whole
* circuit. At 7 the SFDR at ss_hot, the lowest, moved by 0.001 dB in three
* fifths of the time, while the corners above 90 dB, where spurs of a few uV
* stand at the simulation's own error, moved by up to 4.3 dB (design notes,
* section 28).
set xtrtol=7
* A failed run must not leave an old record for the script to read.
shell rm -f sfdr_samples.txt
* A 4 ns step limit moved the SFDR at ss_hot by 0.06 dB against 2 ns.
tran 0.2n $&tstop 0 4n
let vdiff = v(voutp) - v(voutn)

* held value 0.5 ns before each track edge
let samples = vector(points)
let k = 0
while k < points
  let tk = tclk + (warmup + k + 1)*per - 0.5n
  meas tran held find vdiff at=$&tk
  let samples[k] = held
  let k = k + 1
end

* one sample a line, indexed
set record = $curplot
setplot new
let sample = vector(points)
let record_v = {$record}.samples
setscale sample
wrdata sfdr_samples.txt record_v
setplot $record
.endc
.end
