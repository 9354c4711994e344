comparator thresholds of the sub-ADC and the flash
* ==============================================================================
* comparator_threshold.sp  DC threshold of every comparator use
* ==============================================================================
* Each comparator use sees its own slow differential ramp, one step a
* conversion. A coarse ramp of 10 mV steps crosses +-70 mV around the nominal
* threshold, six times the offset sigma of the mismatch samples, and a fine
* ramp of 1 mV steps then crosses from 13 mV below the coarse figure to 3 mV
* above it. The threshold is the input at the first conversion that decides
* high, less half a step.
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
* Differential ramps from <use>_from at t = 0, one step every 100 ns. The
* coarse ramp's three extra steps cover the first decision, which is not
* taken, and the comparators' memory of it.
.param span    = 0.07
.param step    = 10m
.param steps   = {2*span/step + 3}
.param tend    = {steps*100n}
.param slope   = {step/100n}
.param hi_from = {0.2-span}
.param lo_from = {-0.2-span}
.param f3_from = {0.4-span}
.param f2_from = {0-span}
.param f1_from = {-0.4-span}
vhip  hips 0 pwl(0 {0.9+hi_from/2} {tend} {0.9+(hi_from+slope*tend)/2})
vhin  hins 0 pwl(0 {0.9-hi_from/2} {tend} {0.9-(hi_from+slope*tend)/2})
vlip  lips 0 pwl(0 {0.9+lo_from/2} {tend} {0.9+(lo_from+slope*tend)/2})
vlin  lins 0 pwl(0 {0.9-lo_from/2} {tend} {0.9-(lo_from+slope*tend)/2})
v3ip  f3ps 0 pwl(0 {0.9+f3_from/2} {tend} {0.9+(f3_from+slope*tend)/2})
v3in  f3ns 0 pwl(0 {0.9-f3_from/2} {tend} {0.9-(f3_from+slope*tend)/2})
v2ip  f2ps 0 pwl(0 {0.9+f2_from/2} {tend} {0.9+(f2_from+slope*tend)/2})
v2in  f2ns 0 pwl(0 {0.9-f2_from/2} {tend} {0.9-(f2_from+slope*tend)/2})
v1ip  f1ps 0 pwl(0 {0.9+f1_from/2} {tend} {0.9+(f1_from+slope*tend)/2})
v1in  f1ns 0 pwl(0 {0.9-f1_from/2} {tend} {0.9-(f1_from+slope*tend)/2})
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
set uses = ( hi lo f3 f2 f1 )
save hip hin lip lin f3p f3n f2p f2n f1p f1n hch lcl a3 b2 c1

* ------------------------------------------------------------------------------
* Coarse and fine ramps
* ------------------------------------------------------------------------------
* Each use's figure is the ramp input when its output rises, first after the
* first decision, which is not taken. The fine ramp starts 13 mV below the
* coarse figure, one coarse step and the untaken first decision lower. A measure that does not run leaves -1e9, which ends the run.
compose spans values 0.07 6.5e-3
compose steps values 10e-3 1e-3
let coarse = vector(5)
let fine = vector(5)
let pass = 0
while pass < 2
  let span = spans[pass]
  let step = steps[pass]
  let tstop = (2*span/step + 3)*100e-9
  if pass = 1
    let k = 0
    foreach use $uses
      let from = coarse[k] - 13e-3
      alterparam {$use}_from = $&from
      let k = k + 1
    end
    alterparam span = $&span
    alterparam step = $&step
    reset
  end
  tran 0.5n $&tstop

  let dhi = v(hip)-v(hin)
  let dlo = v(lip)-v(lin)
  let df3 = v(f3p)-v(f3n)
  let df2 = v(f2p)-v(f2n)
  let df1 = v(f1p)-v(f1n)
  let found = -1e9*unitvec(5)
  let value = -1e9
  meas tran value find dhi when v(hch)=0.9 rise=1 td=110n > /dev/null
  let found[0] = value
  let value = -1e9
  meas tran value find dlo when v(lcl)=0.9 rise=1 td=110n > /dev/null
  let found[1] = value
  let value = -1e9
  meas tran value find df3 when v(a3)=0.9 rise=1 td=60n > /dev/null
  let found[2] = value
  let value = -1e9
  meas tran value find df2 when v(b2)=0.9 rise=1 td=60n > /dev/null
  let found[3] = value
  let value = -1e9
  meas tran value find df1 when v(c1)=0.9 rise=1 td=60n > /dev/null
  let found[4] = value
  if vecmin(found) < -1e8
    echo "error: a threshold measure of ramp $&pass did not run"
    quit 1
  end
  if pass = 0
    let coarse = found
  else
    let fine = found
  end
  destroy all
  let pass = pass + 1
end

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* A fine figure more than 12.5 mV from the coarse one means that the two
* ramps disagree.
let k = 0
foreach use $uses
  let figure = 1000*fine[k] - 0.5
  let distance = abs(fine[k] - coarse[k])
  if distance > 12.5e-3
    echo "error: the fine ramp of $use missed its threshold"
    quit 1
  end
  echo "threshold_{$use}_mv = $&figure"
  let k = k + 1
end
.endc
.end
