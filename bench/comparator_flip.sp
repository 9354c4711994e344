comparator decisions that follow a full-scale decision of the opposite sign
* ==============================================================================
* comparator_flip.sp  decision after an opposite full-scale decision
* ==============================================================================
* One sub-ADC with stage-1 phasing and one flash each get a new differential
* level every period. Each level crosses at least one threshold from the
* full-scale level before it, by 0.2 V to 1 V or by delta alone. Every output
* is read 0.2 ns before the next latch edge, at the end of its hold, against
* the side of its threshold that the input was on just before sampling.
.include circuit/subadc.spice
.include circuit/flash.spice

* overdrive of the near-threshold levels, full scale
.param delta  = 3m
.param fs     = 0.8
.csparam supply = {vdd}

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
* The sub-ADC level changes as p2e rises, the flash level as p1e rises, each
* with a 1 ns edge, so a full-scale step settles within one track phase.
.param s1  = {fs}
.param s2  = {-fs}
.param s3  = {fs}
.param s4  = {-0.6}
.param s5  = {fs}
.param s6  = {-fs}
.param s7  = {0.6}
.param s8  = {-fs}
.param s9  = {0.2+delta}
.param s10 = {fs}
.param s11 = {0.2-delta}
.param s12 = {-fs}
.param s13 = {-0.2+delta}
.param s14 = {fs}
.param s15 = {-0.2-delta}
.param s16 = {-fs}
.param s17 = {fs}
.param s18 = {-fs}
.param s19 = {fs}
.param s20 = {-fs}
vsp   sps 0 pwl(0 {0.9+s1/2}
+ 150n {0.9+s1/2}  151n {0.9+s2/2}  250n {0.9+s2/2}  251n {0.9+s3/2}
+ 350n {0.9+s3/2}  351n {0.9+s4/2}  450n {0.9+s4/2}  451n {0.9+s5/2}
+ 550n {0.9+s5/2}  551n {0.9+s6/2}  650n {0.9+s6/2}  651n {0.9+s7/2}
+ 750n {0.9+s7/2}  751n {0.9+s8/2}  850n {0.9+s8/2}  851n {0.9+s9/2}
+ 950n {0.9+s9/2}  951n {0.9+s10/2}  1050n {0.9+s10/2}  1051n {0.9+s11/2}
+ 1150n {0.9+s11/2}  1151n {0.9+s12/2}  1250n {0.9+s12/2}  1251n {0.9+s13/2}
+ 1350n {0.9+s13/2}  1351n {0.9+s14/2}  1450n {0.9+s14/2}  1451n {0.9+s15/2}
+ 1550n {0.9+s15/2}  1551n {0.9+s16/2}  1650n {0.9+s16/2}  1651n {0.9+s17/2}
+ 1750n {0.9+s17/2}  1751n {0.9+s18/2}  1850n {0.9+s18/2}  1851n {0.9+s19/2}
+ 1950n {0.9+s19/2}  1951n {0.9+s20/2})
vsn   sns 0 pwl(0 {0.9-s1/2}
+ 150n {0.9-s1/2}  151n {0.9-s2/2}  250n {0.9-s2/2}  251n {0.9-s3/2}
+ 350n {0.9-s3/2}  351n {0.9-s4/2}  450n {0.9-s4/2}  451n {0.9-s5/2}
+ 550n {0.9-s5/2}  551n {0.9-s6/2}  650n {0.9-s6/2}  651n {0.9-s7/2}
+ 750n {0.9-s7/2}  751n {0.9-s8/2}  850n {0.9-s8/2}  851n {0.9-s9/2}
+ 950n {0.9-s9/2}  951n {0.9-s10/2}  1050n {0.9-s10/2}  1051n {0.9-s11/2}
+ 1150n {0.9-s11/2}  1151n {0.9-s12/2}  1250n {0.9-s12/2}  1251n {0.9-s13/2}
+ 1350n {0.9-s13/2}  1351n {0.9-s14/2}  1450n {0.9-s14/2}  1451n {0.9-s15/2}
+ 1550n {0.9-s15/2}  1551n {0.9-s16/2}  1650n {0.9-s16/2}  1651n {0.9-s17/2}
+ 1750n {0.9-s17/2}  1751n {0.9-s18/2}  1850n {0.9-s18/2}  1851n {0.9-s19/2}
+ 1950n {0.9-s19/2}  1951n {0.9-s20/2})

.param f1  = {fs}
.param f2  = {-fs}
.param f3  = {fs}
.param f4  = {-fs}
.param f5  = {-0.4+delta}
.param f6  = {fs}
.param f7  = {-0.4-delta}
.param f8  = {-fs}
.param f9  = {delta}
.param f10 = {fs}
.param f11 = {-delta}
.param f12 = {-fs}
.param f13 = {0.4+delta}
.param f14 = {fs}
.param f15 = {0.4-delta}
.param f16 = {-fs}
.param f17 = {0.2}
.param f18 = {-fs}
.param f19 = {fs}
.param f20 = {-0.2}
vfp   fps 0 pwl(0 {0.9+f1/2}
+ 99n {0.9+f1/2}  100n {0.9+f2/2}  199n {0.9+f2/2}  200n {0.9+f3/2}
+ 299n {0.9+f3/2}  300n {0.9+f4/2}  399n {0.9+f4/2}  400n {0.9+f5/2}
+ 499n {0.9+f5/2}  500n {0.9+f6/2}  599n {0.9+f6/2}  600n {0.9+f7/2}
+ 699n {0.9+f7/2}  700n {0.9+f8/2}  799n {0.9+f8/2}  800n {0.9+f9/2}
+ 899n {0.9+f9/2}  900n {0.9+f10/2}  999n {0.9+f10/2}  1000n {0.9+f11/2}
+ 1099n {0.9+f11/2}  1100n {0.9+f12/2}  1199n {0.9+f12/2}  1200n {0.9+f13/2}
+ 1299n {0.9+f13/2}  1300n {0.9+f14/2}  1399n {0.9+f14/2}  1400n {0.9+f15/2}
+ 1499n {0.9+f15/2}  1500n {0.9+f16/2}  1599n {0.9+f16/2}  1600n {0.9+f17/2}
+ 1699n {0.9+f17/2}  1700n {0.9+f18/2}  1799n {0.9+f18/2}  1800n {0.9+f19/2}
+ 1899n {0.9+f19/2}  1900n {0.9+f20/2})
vfn   fns 0 pwl(0 {0.9-f1/2}
+ 99n {0.9-f1/2}  100n {0.9-f2/2}  199n {0.9-f2/2}  200n {0.9-f3/2}
+ 299n {0.9-f3/2}  300n {0.9-f4/2}  399n {0.9-f4/2}  400n {0.9-f5/2}
+ 499n {0.9-f5/2}  500n {0.9-f6/2}  599n {0.9-f6/2}  600n {0.9-f7/2}
+ 699n {0.9-f7/2}  700n {0.9-f8/2}  799n {0.9-f8/2}  800n {0.9-f9/2}
+ 899n {0.9-f9/2}  900n {0.9-f10/2}  999n {0.9-f10/2}  1000n {0.9-f11/2}
+ 1099n {0.9-f11/2}  1100n {0.9-f12/2}  1199n {0.9-f12/2}  1200n {0.9-f13/2}
+ 1299n {0.9-f13/2}  1300n {0.9-f14/2}  1399n {0.9-f14/2}  1400n {0.9-f15/2}
+ 1499n {0.9-f15/2}  1500n {0.9-f16/2}  1599n {0.9-f16/2}  1600n {0.9-f17/2}
+ 1699n {0.9-f17/2}  1700n {0.9-f18/2}  1799n {0.9-f18/2}  1800n {0.9-f19/2}
+ 1899n {0.9-f19/2}  1900n {0.9-f20/2})
rsp   sps sp 50
rsn   sns sn 50
rfp   fps fp 50
rfn   fns fn 50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xsub  sp sn vrefp vrefn vcm p2e p1 dp dz dn ch cl vdd 0 subadc
xfl   fp fn vrefp vrefn vcm p1e p2 f3 f2 f1 vdd 0 flash

* DAC switch drivers behind the decisions, logic inputs behind the rest
xldp  dp dpl vdd 0 inv wn=1 wp=2
xldz  dz dzl vdd 0 inv wn=1 wp=2
xldn  dn dnl vdd 0 inv wn=1 wp=2
xlch  ch chl vdd 0 inv
xlcl  cl cll vdd 0 inv
xlf3  f3 f3l vdd 0 inv
xlf2  f2 f2l vdd 0 inv
xlf1  f1 f1l vdd 0 inv

* tolerances of comparator_threshold, for decisions a few millivolts from
* the threshold
.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save sp sn fp fn p1 p2 ch cl f3 f2 f1 xsub.chb xsub.clb xfl.f3b xfl.f2b xfl.f1b
tran 0.2n 2.11u

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* Sub-ADC level k is read at k*100 ns - 3 ns, just before p2e falls, latched
* as p1 rises at k*100 ns + 1 ns and its outputs read at (k+1)*100 ns + 0.3 ns.
* The flash runs 50 ns earlier on p1e and p2.
let vsub = v(sp)-v(sn)
let vfl = v(fp)-v(fn)
let high = 0.7*supply
let low = 0.3*supply
let half = 0.5*supply
let errors = 0
let decisions = 0
let delay = 0
let failed = 0

* comparators 0 to 4: sub-ADC high and low, flash f3, f2 and f1
compose threshold values 0.2 (-0.2) 0.4 0 (-0.4)
compose use values 0 0 1 1 1
let last = 0*vector(5)
let known = 0*vector(5)

let k = 1
while k <= 20
  let ts = (k-1)*100n + 97n
  let vin = -1e9
  meas tran vin find vsub at=$&ts > /dev/null
  let ts = ts - 51n
  let vfin = -1e9
  meas tran vfin find vfl at=$&ts > /dev/null
  if vin < -1e8 or vfin < -1e8
    let failed = failed + 1
  end

  let c = 0
  while c < 5
    if use[c] = 0
      let input = vin
      let tlatch = (k-1)*100n + 100n
    else
      let input = vfin
      let tlatch = (k-1)*100n + 50n
    end
    let tread = tlatch + 100.3n
    let expect = input gt threshold[c]

    * outputs at the end of the hold
    let vp = -1e9
    let vn = -1e9
    if c = 0
      meas tran vp find v(ch) at=$&tread > /dev/null
      meas tran vn find v(xsub.chb) at=$&tread > /dev/null
    end
    if c = 1
      meas tran vp find v(cl) at=$&tread > /dev/null
      meas tran vn find v(xsub.clb) at=$&tread > /dev/null
    end
    if c = 2
      meas tran vp find v(f3) at=$&tread > /dev/null
      meas tran vn find v(xfl.f3b) at=$&tread > /dev/null
    end
    if c = 3
      meas tran vp find v(f2) at=$&tread > /dev/null
      meas tran vn find v(xfl.f2b) at=$&tread > /dev/null
    end
    if c = 4
      meas tran vp find v(f1) at=$&tread > /dev/null
      meas tran vn find v(xfl.f1b) at=$&tread > /dev/null
    end
    if vp < -1e8 or vn < -1e8
      let failed = failed + 1
    end

    if expect
      let right = vp gt high and vn lt low
    else
      let right = vp lt low and vn gt high
    end
    let decisions = decisions + 1
    if right = 0
      let errors = errors + 1
      echo "wrong decision: comparator $&c level $&k input $&input outputs $&vp $&vn"
    end

    * delay of each right decision that changed the outputs
    if right and known[c] and expect ne last[c]
      let tedge = -1
      let tp = -1
      let tn = -1
      let tfrom = tlatch - 5n
      if use[c] = 0
        meas tran tedge when v(p1)=$&half rise=1 td=$&tfrom > /dev/null
      else
        meas tran tedge when v(p2)=$&half rise=1 td=$&tfrom > /dev/null
      end
      if c = 0
        meas tran tp when v(ch)=$&half cross=1 td=$&tfrom > /dev/null
        meas tran tn when v(xsub.chb)=$&half cross=1 td=$&tfrom > /dev/null
      end
      if c = 1
        meas tran tp when v(cl)=$&half cross=1 td=$&tfrom > /dev/null
        meas tran tn when v(xsub.clb)=$&half cross=1 td=$&tfrom > /dev/null
      end
      if c = 2
        meas tran tp when v(f3)=$&half cross=1 td=$&tfrom > /dev/null
        meas tran tn when v(xfl.f3b)=$&half cross=1 td=$&tfrom > /dev/null
      end
      if c = 3
        meas tran tp when v(f2)=$&half cross=1 td=$&tfrom > /dev/null
        meas tran tn when v(xfl.f2b)=$&half cross=1 td=$&tfrom > /dev/null
      end
      if c = 4
        meas tran tp when v(f1)=$&half cross=1 td=$&tfrom > /dev/null
        meas tran tn when v(xfl.f1b)=$&half cross=1 td=$&tfrom > /dev/null
      end
      if tedge < 0 or tp < 0 or tn < 0
        let failed = failed + 1
      else
        let worst = tp - tedge
        if tn > tp
          let worst = tn - tedge
        end
        let worst_ns = worst*1e9
        echo "flip: comparator $&c level $&k delay $&worst_ns ns"
        if worst > delay
          let delay = worst
        end
      end
    end

    let last[c] = expect
    let known[c] = right
    let c = c + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failed > 0
  echo "error: $&failed measures did not run"
  quit 1
end
let delay_ns = delay*1e9
echo "decisions = $&decisions"
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
.endc
.end
