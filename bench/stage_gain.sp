stage_gain: closed-loop gain error of stages 2 to 6 at the -1 dBFS residue swing
* ==============================================================================
* stage_gain.sp  stage 2 gain error, small and at the residue swing
* ==============================================================================
* The MDAC and opamp2 of one stage with the DAC at the middle code, so that
* the output is twice the sampled input. The input steps every period through
* +-25 mV and +-225 mV differential, which drives the output to +-50 mV and
* +-450 mV, the residue swing of a -1 dBFS input with twice the comparator
* offset. The gain error is taken where the next stage samples the output, as
* p1e falls through 80% of vdd, at speed and in the same run with a ten times
* slower clock, which leaves the static part alone.
* Each error is the magnitude of 1 - gain / 2; the gains are printed too.

.param period = 100n
.param tclock = 5n
.csparam vread = {0.8*vdd}

* supplies, references, clock and bias
.include bench/stage_harness.spice
xbdiode1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* DAC at the middle code
vdz      dz       0      {vdd}
rdp      dp       0      50
rdn      dn       0      50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Stage 2 samples in p2 and amplifies in p1 of the next period. The level of
* period k is held from the middle of its p1 to the middle of the next one:
* +25 mV, -25 mV, +225 mV, -225 mV, repeated.
.param tstep = {tclock+0.25*period}
vinps    inp_src  0      pwl(0 0.9125
+ {tstep+1*period} 0.9125 {tstep+1*period+1n} 0.8875
+ {tstep+2*period} 0.8875 {tstep+2*period+1n} 1.0125
+ {tstep+3*period} 1.0125 {tstep+3*period+1n} 0.7875
+ {tstep+4*period} 0.7875 {tstep+4*period+1n} 0.9125
+ {tstep+5*period} 0.9125 {tstep+5*period+1n} 0.8875
+ {tstep+6*period} 0.8875 {tstep+6*period+1n} 1.0125
+ {tstep+7*period} 1.0125 {tstep+7*period+1n} 0.7875)
vinns    inn_src  0      pwl(0 0.8875
+ {tstep+1*period} 0.8875 {tstep+1*period+1n} 0.9125
+ {tstep+2*period} 0.9125 {tstep+2*period+1n} 0.7875
+ {tstep+3*period} 0.7875 {tstep+3*period+1n} 1.0125
+ {tstep+4*period} 1.0125 {tstep+4*period+1n} 0.8875
+ {tstep+5*period} 0.8875 {tstep+5*period+1n} 0.9125
+ {tstep+6*period} 0.9125 {tstep+6*period+1n} 0.7875
+ {tstep+7*period} 0.7875 {tstep+7*period+1n} 1.0125)
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

* ------------------------------------------------------------------------------
* Stage and its load
* ------------------------------------------------------------------------------
xmdac    vinp vinn vrefp vrefn vcm sump sumn outp outn dp dz dn
+        p2 p2b p2e p1 p1b vdd 0 mdac
xopamp   sumn sump outp outn vcm ib2 p2 p2b p1 p1b pdx pdxb vdd 0 opamp2

* next stage's sampling capacitors and comparators, 255 fF a side
xloadp   outp     0      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xloadn   outn     0      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

.control
save outp outn p1e

* The output at the end of each amplify of the second round: periods 5 to
* 8 amplify the levels of periods 4 to 7.
tran 0.05n 955n 0 0.2n
let vout = v(outp) - v(outn)
let tend = vector(4)
let vend = vector(4)
let k = 0
while k < 4
  let tcross = -1
  let from = 5n + (5 + k)*100n
  meas tran tcross when v(p1e)=$&vread fall=1 from=$&from
  if tcross < 0
    echo "stage_gain: no end of amplify in period $&k of the fast run"
    quit 1
  end
  let vat = 0
  meas tran vat find vout at=$&tcross
  let vend[k] = vat
  let k = k + 1
end
let small_fast = (vend[0] - vend[1])/0.05
let large_fast = (vend[2] - vend[3])/0.45
if abs(large_fast) < 1 or abs(small_fast) < 1
  echo "stage_gain: the fast run did not amplify"
  quit 1
end
set small_text = "$&small_fast"
set large_text = "$&large_fast"

* same run, clock ten times slower
alterparam period=1u
reset
tran 0.5n 9.505u 0 1n
let vout = v(outp) - v(outn)
let vend = vector(4)
let k = 0
while k < 4
  let tcross = -1
  let from = 5n + (5 + k)*1u
  meas tran tcross when v(p1e)=$&vread fall=1 from=$&from
  if tcross < 0
    echo "stage_gain: no end of amplify in period $&k of the slow run"
    quit 1
  end
  let vat = 0
  meas tran vat find vout at=$&tcross
  let vend[k] = vat
  let k = k + 1
end
let small_slow = (vend[0] - vend[1])/0.05
let large_slow = (vend[2] - vend[3])/0.45
let small_fast = $small_text
let large_fast = $large_text
let gain_error_pct = 100*abs(1 - large_fast/2)
let small_error_pct = 100*abs(1 - small_fast/2)
let static_error_pct = 100*abs(1 - large_slow/2)
echo "gain at speed $&small_fast at 50 mV, $&large_fast at 450 mV; slow $&small_slow and $&large_slow"
echo "gain_error_pct = $&gain_error_pct"
echo "small_error_pct = $&small_error_pct"
echo "static_error_pct = $&static_error_pct"
quit 0
.endc
.end
