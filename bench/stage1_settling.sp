stage1_settling: stage-1 residue settling after a conversion of the opposite polarity
* ==============================================================================
* stage1_settling.sp  stage-1 settling error against a ten times longer amplify
* ==============================================================================
* The input alternates between the full-scale ends and the DAC follows it from
* dp to dn, so each amplify steps the output by 0.8 V differential from the
* reset, after a conversion of the other sign. The error is the output at the
* end of the last amplify less the output of the same run with a ten times
* slower clock.
*
* Both runs read the output 0.5 ns before p2e falls through mid-rail. On that
* edge stage 2 takes its sample, and the output is kicked by several mV within
* 0.1 ns, so a reading on the edge measures the kick and where each run's time
* steps fall on it. Both runs use the same 0.2 ns step limit for that reason.
.include bench/settling_drive.spice

.param period  = 100n
.param tclock  = 5n
.csparam vmid   = {vdd/2}
.csparam ahead  = 0.5n

* supplies, references, clock and bias
.include bench/stage_harness.spice

* input and DAC code, from dp to dn and back
xdrive   vinp vinn dp dz dn vdd 0 settling_drive

* ------------------------------------------------------------------------------
* Stage 1 and its stage-2 load
* ------------------------------------------------------------------------------
* bias outputs of stages 3 to 6
xbdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

xsets    vinp vinn vrefp vrefn vcm sump sumn out1p out1n dp dz dn
+        p1 p2 p2b pm pp ppb vdd 0 capshare
xopamp   sumn sump out1p out1n vcm ib1 p1 p1b p2 p2b pdx pdxb vdd 0 opamp1

xstage2  out1p out1n vrefp vrefn vcm out2p out2n c2h c2l
+        p2 p2b p2e p1 p1b ib2 pdx pdxb vdd 0 stage
xload2p  out2p    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xload2n  out2n    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8


.control
save out1p out1n p2e

* fast run, to the middle of period 8
tran 0.05n 855n 0 0.2n
let vout = v(out1p) - v(out1n)
let tend = -1
meas tran tend when v(p2e)=$&vmid fall=last
if tend < 0
  echo "stage1_settling: no end of amplify found"
  quit 1
end
let tread = tend - ahead
let vfast = 0
meas tran vfast find vout at=$&tread
if abs(vfast) < 0.1
  echo "stage1_settling: no output at the end of amplify"
  quit 1
end
set vfast_text = "$&vfast"
set tfast_text = "$&tend"

* same run, clock ten times slower
alterparam period=1u
reset
tran 0.5n 8.505u 0 0.2n
let vout = v(out1p) - v(out1n)
let tend = -1
meas tran tend when v(p2e)=$&vmid fall=last
if tend < 0
  echo "stage1_settling: no end of amplify found in the slow run"
  quit 1
end
let tread = tend - ahead
let vslow = 0
meas tran vslow find vout at=$&tread
if abs(vslow) < 0.7
  echo "stage1_settling: the slow run did not reach a full-scale output"
  quit 1
end
let vfast = $vfast_text
let error = abs(vfast - vslow)*1000
echo "settled output $&vslow V, at $tfast_text s $&vfast V"
echo "error_mv = $&error"
quit 0
.endc
.end
