stage1_gain: stage-1 closed-loop gain of each sampling set
* ==============================================================================
* stage1_gain.sp  stage-1 gain of set A and set B, DAC at the middle code
* ==============================================================================
* The input holds +-200 mV differential for two periods each, so that each
* set samples both signs in turn and amplifies them to +-400 mV with the DAC
* at the middle code. The gain of a set is the change of its two outputs over
* the change of its two inputs, read where stage 2 samples them, as p2e
* falls through 80% of vdd and the stage-2 top-plate switches still conduct. Set A is the set that samples while pp is low.

.param period  = 100n
.param tclock  = 5n
.param level   = 0.1
.csparam vread = {0.8*vdd}
.csparam vmid  = {vdd/2}
.csparam swing = {4*level}

* supplies, references, clock and bias
.include bench/stage_harness.spice

* DAC at the middle code
vdz      dz       0      {vdd}
rdp      dp       0      50
rdn      dn       0      50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The level of period k is +level a side for k = 0, 1 and -level for k = 2, 3,
* repeated, with each edge half a period before its sampling edge.
vinps    inp_src  0      pulse({0.9+level} {0.9-level} {tclock+2.5*period} 1n 1n {2*period-1n} {4*period})
vinns    inn_src  0      pulse({0.9-level} {0.9+level} {tclock+2.5*period} 1n 1n {2*period-1n} {4*period})
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

* ------------------------------------------------------------------------------
* Stage 1 and its stage-2 load
* ------------------------------------------------------------------------------
xsets    vinp vinn vrefp vrefn vcm sump sumn out1p out1n dp dz dn
+        p1 p2 p2b pm pp ppb vdd 0 capshare
xopamp   sumn sump out1p out1n vcm ib1 p1 p1b p2 p2b pdx pdxb vdd 0 opamp1
xstage2  out1p out1n vrefp vrefn vcm out2p out2n c2h c2l
+        p2 p2b p2e p1 p1b ib2 pdx pdxb vdd 0 stage
xload2p  out2p    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xload2n  out2n    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xbdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
save out1p out1n p2e pp

* Samples 12 to 15 (+, +, -, -) are amplified in periods 13 to 16.
tran 0.05n 1.755u 0 0.2n
let vout = v(out1p) - v(out1n)
let vend = vector(4)
let k = 0
while k < 4
  let tcross = -1
  let from = 5n + (13 + k)*100n + 50n
  meas tran tcross when v(p2e)=$&vread fall=1 from=$&from
  if tcross < 0
    echo "stage1_gain: no end of amplify for sample $&k"
    quit 1
  end
  let vat = 0
  meas tran vat find vout at=$&tcross
  let vend[k] = vat
  let k = k + 1
end

* pp while sample 12 is taken
let tsample12 = 5n + 12*100n + 60n
let pp12 = -1
meas tran pp12 find v(pp) at=$&tsample12
if pp12 < -0.5
  echo "stage1_gain: pp was not read"
  quit 1
end
let gain_even = (vend[0] - vend[2])/swing
let gain_odd = (vend[1] - vend[3])/swing
if abs(gain_even) < 1 or abs(gain_odd) < 1
  echo "stage1_gain: the stage did not amplify"
  quit 1
end
if pp12 < vmid
  let gain_a = gain_even
  let gain_b = gain_odd
else
  let gain_a = gain_odd
  let gain_b = gain_even
end
let mismatch_pct = 100*(gain_a/gain_b - 1)
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "mismatch_pct = $&mismatch_pct"
quit 0
.endc
.end
