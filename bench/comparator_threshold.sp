comparator thresholds of the sub-ADC and the flash
* ==============================================================================
* comparator_threshold.sp  DC threshold of every comparator use
* ==============================================================================
* Each comparator use sees its own slow differential ramp, 1 mV a conversion
* across +-40 mV around its nominal threshold. The threshold is the input at
* the first conversion that decides high, less half a step.
.include circuit/subadc.spice
.include circuit/flash.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vcms  vcms  0 0.9
vrps  vrps  0 1.3
vrns  vrns  0 0.5
rcm   vcms  vcm   50
rrp   vrps  vrefp 50
rrn   vrns  vrefn 50
cdcm  vcm   0 20p
cdrp  vrefp 0 20p
cdrn  vrefn 0 20p

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* stage 1 phases for the sub-ADC (track p2e, latch p1), flash phases
* (track p1e, latch p2)
vp2e  p2es  0 pulse(0 {vdd} 50.5n 1n 1n 46n 100n)
vp1   p1s   0 pulse(0 {vdd} 0.5n  1n 1n 47n 100n)
vp1e  p1es  0 pulse(0 {vdd} 0.5n  1n 1n 46n 100n)
vp2   p2s   0 pulse(0 {vdd} 50.5n 1n 1n 47n 100n)
rp2e  p2es  p2e 50
rp1   p1s   p1  50
rp1e  p1es  p1e 50
rp2   p2s   p2  50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* differential ramp: center - 40 mV at t = 0, +1 mV every 100 ns
.param slope = 1e4
.param tend  = 8.3u
vhip  hips 0 pwl(0 {0.9+(0.2-0.04)/2}  {tend} {0.9+(0.2-0.04+slope*tend)/2})
vhin  hins 0 pwl(0 {0.9-(0.2-0.04)/2}  {tend} {0.9-(0.2-0.04+slope*tend)/2})
vlip  lips 0 pwl(0 {0.9+(-0.2-0.04)/2} {tend} {0.9+(-0.2-0.04+slope*tend)/2})
vlin  lins 0 pwl(0 {0.9-(-0.2-0.04)/2} {tend} {0.9-(-0.2-0.04+slope*tend)/2})
v3ip  f3ps 0 pwl(0 {0.9+(0.4-0.04)/2}  {tend} {0.9+(0.4-0.04+slope*tend)/2})
v3in  f3ns 0 pwl(0 {0.9-(0.4-0.04)/2}  {tend} {0.9-(0.4-0.04+slope*tend)/2})
v2ip  f2ps 0 pwl(0 {0.9+(0-0.04)/2}    {tend} {0.9+(0-0.04+slope*tend)/2})
v2in  f2ns 0 pwl(0 {0.9-(0-0.04)/2}    {tend} {0.9-(0-0.04+slope*tend)/2})
v1ip  f1ps 0 pwl(0 {0.9+(-0.4-0.04)/2} {tend} {0.9+(-0.4-0.04+slope*tend)/2})
v1in  f1ns 0 pwl(0 {0.9-(-0.4-0.04)/2} {tend} {0.9-(-0.4-0.04+slope*tend)/2})
rhip  hips hip 50
rhin  hins hin 50
rlip  lips lip 50
rlin  lins lin 50
r3ip  f3ps f3p 50
r3in  f3ns f3n 50
r2ip  f2ps f2p 50
r2in  f2ns f2n 50
r1ip  f1ps f1p 50
r1in  f1ns f1n 50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xhigh hip hin vrefp vrefn vcm p2e p1 hdp hdz hdn hch hcl vdd 0 subadc
xlow  lip lin vrefp vrefn vcm p2e p1 ldp ldz ldn lch lcl vdd 0 subadc
xf3   f3p f3n vrefp vrefn vcm p1e p2 a3 a2 a1 vdd 0 flash
xf2   f2p f2n vrefp vrefn vcm p1e p2 b3 b2 b1 vdd 0 flash
xf1   f1p f1n vrefp vrefn vcm p1e p2 c3 c2 c1 vdd 0 flash

* DAC switch drivers behind the decisions, logic inputs behind the rest
xlhdp hdp hdpl vdd 0 inv wn=1 wp=2
xlhdz hdz hdzl vdd 0 inv wn=1 wp=2
xlhdn hdn hdnl vdd 0 inv wn=1 wp=2
xlldp ldp ldpl vdd 0 inv wn=1 wp=2
xlldz ldz ldzl vdd 0 inv wn=1 wp=2
xlldn ldn ldnl vdd 0 inv wn=1 wp=2
xlhch hch hchl vdd 0 inv
xlhcl hcl hcll vdd 0 inv
xllch lch lchl vdd 0 inv
xllcl lcl lcll vdd 0 inv
xla3  a3  a3l  vdd 0 inv
xla2  a2  a2l  vdd 0 inv
xla1  a1  a1l  vdd 0 inv
xlb3  b3  b3l  vdd 0 inv
xlb2  b2  b2l  vdd 0 inv
xlb1  b1  b1l  vdd 0 inv
xlc3  c3  c3l  vdd 0 inv
xlc2  c2  c2l  vdd 0 inv
xlc1  c1  c1l  vdd 0 inv

* A decision at 1 mV rests on top-plate voltages that the default tolerance
* of 1e-3 lets drift by about as much, which moved the thresholds by tens of
* millivolts.
.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save hip hin lip lin f3p f3n f2p f2n f1p f1n hch lcl a3 b2 c1
tran 0.5n 8.3u

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* the first conversion after the first real decision is taken; 0.5 mV is half
* a ramp step
let dhi = v(hip)-v(hin)
let dlo = v(lip)-v(lin)
let d3 = v(f3p)-v(f3n)
let d2 = v(f2p)-v(f2n)
let d1 = v(f1p)-v(f1n)
let hi = -1e9
let lo = -1e9
let t3 = -1e9
let t2 = -1e9
let t1 = -1e9
meas tran hi find dhi when v(hch)=0.9 rise=1 td=110n
meas tran lo find dlo when v(lcl)=0.9 rise=1 td=110n
meas tran t3 find d3 when v(a3)=0.9  rise=1 td=60n
meas tran t2 find d2 when v(b2)=0.9  rise=1 td=60n
meas tran t1 find d1 when v(c1)=0.9  rise=1 td=60n
if hi > -1e8 and lo > -1e8 and t3 > -1e8 and t2 > -1e8 and t1 > -1e8
  let threshold_hi_mv = 1000*hi - 0.5
  let threshold_lo_mv = 1000*lo - 0.5
  let threshold_f3_mv = 1000*t3 - 0.5
  let threshold_f2_mv = 1000*t2 - 0.5
  let threshold_f1_mv = 1000*t1 - 0.5
  echo "threshold_hi_mv = $&threshold_hi_mv"
  echo "threshold_lo_mv = $&threshold_lo_mv"
  echo "threshold_f3_mv = $&threshold_f3_mv"
  echo "threshold_f2_mv = $&threshold_f2_mv"
  echo "threshold_f1_mv = $&threshold_f1_mv"
else
  echo "error: a threshold measure did not run"
end
.endc
.end
