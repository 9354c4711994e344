refbuf: reference levels, power, power-down current and wake
* ==============================================================================
* refbuf.sp  reference levels, power, power-down current and wake
* ==============================================================================
* Copy a runs from its operating point and gives the levels and the power.
* Copy b is powered down for 0.5 us and released; its supply current before
* the release is the power-down current, and the wake is the time from the
* release to the last instant at which vrefp, vrefn or vcm lies more than
* 1 mV from its final value. Each copy takes vbg through 10 kohm and has
* 10 pF on every observation pin.

.param trelease = 0.5u
.param tstop    = 2.5u
.csparam trelease = {trelease}
.csparam tstop    = {tstop}
.csparam supply_v = {vdd}

vsupa    vdda     0      {vdd}
vsupb    vddb     0      {vdd}
vbgas    vbga_src 0      1.2
vbgbs    vbgb_src 0      1.2
rbga     vbga_src vbga   10k
rbgb     vbgb_src vbgb   10k

vpda     pda      0      0
vpdb     pdb_src  0      pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpdb     pdb_src  pdb    50

xa       vbga pda refpa refna cma pinpa pinna pinma vdda 0 refbuf
xb       vbgb pdb refpb refnb cmb pinpb pinnb pinmb vddb 0 refbuf
cpinpa   pinpa    0      10p
cpinna   pinna    0      10p
cpinma   pinma    0      10p
cpinpb   pinpb    0      10p
cpinnb   pinnb    0      10p
cpinmb   pinmb    0      10p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Levels and power, copy a
* ------------------------------------------------------------------------------
op
let span = v(refpa) - v(refna)
let common = v(cma)
let supply = -i(vsupa)
if span < 0.7 or span > 0.9 or supply < 50u
  echo "refbuf: copy a has no working operating point"
  quit 1
end
let span_error_pct = 100*abs(span/0.8 - 1)
let cm_error_mv = 1000*abs(common - 0.9)
let power_mw = 1000*supply*supply_v
let upper = v(refpa)
let lower = v(refna)
echo "vrefp $&upper V, vrefn $&lower V, vcm $&common V"
echo "span_error_pct = $&span_error_pct"
echo "cm_error_mv = $&cm_error_mv"
echo "power_mw = $&power_mw"

* ------------------------------------------------------------------------------
* Power-down current and wake, copy b
* ------------------------------------------------------------------------------
save refpb refnb cmb refpa refna cma vsupb#branch
tran 0.5n $&tstop 0 2n
let tfrom = trelease - 200n
let ipd = 1
meas tran ipd avg vsupb#branch from=$&tfrom to=$&trelease
if ipd > 0
  echo "refbuf: power-down current measure failed"
  quit 1
end
let pd_current_ua = -1e6*ipd
echo "pd_current_ua = $&pd_current_ua"

let wake = 0
foreach node refp refn cm
  let final = v({$node}b)[length(v({$node}b)) - 1]
  let settled = v({$node}a)[length(v({$node}a)) - 1]
  if abs(final - settled) > 0.2m
    echo "refbuf: $node of copy b ends $&final V, copy a holds $&settled V"
    quit 1
  end
  let distance = abs(v({$node}b) - final)
  let last = -1
  meas tran last when distance=1m cross=last
  if last < trelease
    echo "refbuf: no wake instant of $node"
    quit 1
  end
  echo "$node within 1 mV $&last s"
  if last - trelease > wake
    let wake = last - trelease
  end
end
let wake_us = 1e6*wake
echo "wake_us = $&wake_us"
quit 0
.endc
.end
