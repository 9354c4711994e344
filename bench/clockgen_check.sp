clockgen check
* ==============================================================================
* clockgen_check.sp  phase timing, ping-pong bit and power-down of clockgen
* ==============================================================================
* pd is released at 220 ns, in a clk high half, so pdx must fall at the clk
* rising edge at 400 ns. The phase timing is taken from the clk rising edge at
* 600 ns on. Every check prints one plain line, and any miss ends the run with
* exit code 1.

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------
vsupply  vdd      0   {vdd}
vclk     clk_src  0   pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk     clk_src  clk 50
vpd      pd_src   0   pwl(0 {vdd} 220n {vdd} 221n 0)
rpd      pd_src   pd  50

xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd 0 clockgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* switch gates across the converter, lumped
cp1      p1    0  2p
cp1b     p1b   0  2p
cp2      p2    0  2p
cp2b     p2b   0  2p
cp1e     p1e   0  0.5p
cp1eb    p1eb  0  0.5p
cp2e     p2e   0  0.5p
cp2eb    p2eb  0  0.5p
cpm      pm    0  0.2p
cpmb     pmb   0  0.2p
cpp      pp    0  0.2p
cppb     ppb   0  0.2p
cpdx     pdx   0  0.5p
cpdxb    pdxb  0  0.5p

.control
set num_threads=1
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb pd i(vsupply)
tran 50p 820n

* supply read back from the run, since a .param is not a vector here
let vsup = -1
meas tran vsup find v(vdd) at=1n > /dev/null
if vsup < 1
  echo "check measures FAIL (supply not read)"
  quit 1
end
let vh  = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Every time and level starts at -1, so a measure that does not run leaves it
* there. A level that did run can undershoot a little below zero, so the test
* is against -0.5. Measure results go to /dev/null because their printed
* form would read as figures.
let a_clk = -1
let a_p2f = -1
let a_p2br = -1
let a_p2ef = -1
let a_p2ebr = -1
let a_p1r = -1
let a_p1bf = -1
let a_p1er = -1
let a_p1ebf = -1
let a_p2f10 = -1
let a_p2br90 = -1
let a_p1r10 = -1
let a_p1bf90 = -1
let a_pmf = -1
let a_pmbr = -1
let a_pmr = -1
let a_pp10 = -1
let a_pp90 = -1
let a_ppb10 = -1
let a_ppb90 = -1
let b_p1f = -1
let b_p1br = -1
let b_p1ef = -1
let b_p1ebr = -1
let b_p2r = -1
let b_p2bf = -1
let b_p2er = -1
let b_p2ebf = -1
let b_p1f10 = -1
let b_p1br90 = -1
let b_p2r10 = -1
let b_p2bf90 = -1
let c_p2ef = -1
let c_p2f = -1
let c_p2f10 = -1
let c_p2br90 = -1
let c_p1r = -1
let c_p1r10 = -1
let c_pp10 = -1
let c_pp90 = -1
let c_ppb10 = -1
let c_ppb90 = -1
let t_pdf = -1
let t_pdxf = -1
let t_pdxbr = -1

* clk rising at 600 ns: phase 2 off, phase 1 on
meas tran a_clk    when v(clk)=vh   rise=1 td=590n > /dev/null
meas tran a_p2f    when v(p2)=vh    fall=1 td=590n > /dev/null
meas tran a_p2br   when v(p2b)=vh   rise=1 td=590n > /dev/null
meas tran a_p2ef   when v(p2e)=vh   fall=1 td=590n > /dev/null
meas tran a_p2ebr  when v(p2eb)=vh  rise=1 td=590n > /dev/null
meas tran a_p1r    when v(p1)=vh    rise=1 td=590n > /dev/null
meas tran a_p1bf   when v(p1b)=vh   fall=1 td=590n > /dev/null
meas tran a_p1er   when v(p1e)=vh   rise=1 td=590n > /dev/null
meas tran a_p1ebf  when v(p1eb)=vh  fall=1 td=590n > /dev/null
meas tran a_p2f10  when v(p2)=vlo   fall=1 td=590n > /dev/null
meas tran a_p2br90 when v(p2b)=vhi  rise=1 td=590n > /dev/null
meas tran a_p1r10  when v(p1)=vlo   rise=1 td=590n > /dev/null
meas tran a_p1bf90 when v(p1b)=vhi  fall=1 td=590n > /dev/null
meas tran a_pmf    when v(pm)=vh    fall=1 td=590n > /dev/null
meas tran a_pmbr   when v(pmb)=vh   rise=1 td=590n > /dev/null
meas tran a_pmr    when v(pm)=vh    rise=1 td=590n > /dev/null
meas tran a_pp10   when v(pp)=vlo   cross=1 td=590n > /dev/null
meas tran a_pp90   when v(pp)=vhi   cross=1 td=590n > /dev/null
meas tran a_ppb10  when v(ppb)=vlo  cross=1 td=590n > /dev/null
meas tran a_ppb90  when v(ppb)=vhi  cross=1 td=590n > /dev/null

* clk falling at 650 ns: phase 1 off, phase 2 on
meas tran b_p1f    when v(p1)=vh    fall=1 td=640n > /dev/null
meas tran b_p1br   when v(p1b)=vh   rise=1 td=640n > /dev/null
meas tran b_p1ef   when v(p1e)=vh   fall=1 td=640n > /dev/null
meas tran b_p1ebr  when v(p1eb)=vh  rise=1 td=640n > /dev/null
meas tran b_p2r    when v(p2)=vh    rise=1 td=640n > /dev/null
meas tran b_p2bf   when v(p2b)=vh   fall=1 td=640n > /dev/null
meas tran b_p2er   when v(p2e)=vh   rise=1 td=640n > /dev/null
meas tran b_p2ebf  when v(p2eb)=vh  fall=1 td=640n > /dev/null
meas tran b_p1f10  when v(p1)=vlo   fall=1 td=640n > /dev/null
meas tran b_p1br90 when v(p1b)=vhi  rise=1 td=640n > /dev/null
meas tran b_p2r10  when v(p2)=vlo   rise=1 td=640n > /dev/null
meas tran b_p2bf90 when v(p2b)=vhi  fall=1 td=640n > /dev/null

* clk rising at 700 ns: pp moves the other way
meas tran c_p2ef   when v(p2e)=vh   fall=1 td=690n > /dev/null
meas tran c_p2f    when v(p2)=vh    fall=1 td=690n > /dev/null
meas tran c_p2f10  when v(p2)=vlo   fall=1 td=690n > /dev/null
meas tran c_p2br90 when v(p2b)=vhi  rise=1 td=690n > /dev/null
meas tran c_p1r    when v(p1)=vh    rise=1 td=690n > /dev/null
meas tran c_p1r10  when v(p1)=vlo   rise=1 td=690n > /dev/null
meas tran c_pp10   when v(pp)=vlo   cross=1 td=690n > /dev/null
meas tran c_pp90   when v(pp)=vhi   cross=1 td=690n > /dev/null
meas tran c_ppb10  when v(ppb)=vlo  cross=1 td=690n > /dev/null
meas tran c_ppb90  when v(ppb)=vhi  cross=1 td=690n > /dev/null

* power-down release
meas tran t_pdf    when v(pd)=vh    fall=1 > /dev/null
meas tran t_pdxf   when v(pdx)=vh   fall=1 > /dev/null
meas tran t_pdxbr  when v(pdxb)=vh  rise=1 > /dev/null

let times = vector(45)
let times[0] = a_clk
let times[1] = a_p2f
let times[2] = a_p2br
let times[3] = a_p2ef
let times[4] = a_p2ebr
let times[5] = a_p1r
let times[6] = a_p1bf
let times[7] = a_p1er
let times[8] = a_p1ebf
let times[9] = a_p2f10
let times[10] = a_p2br90
let times[11] = a_p1r10
let times[12] = a_p1bf90
let times[13] = a_pmf
let times[14] = a_pmbr
let times[15] = a_pmr
let times[16] = a_pp10
let times[17] = a_pp90
let times[18] = a_ppb10
let times[19] = a_ppb90
let times[20] = b_p1f
let times[21] = b_p1br
let times[22] = b_p1ef
let times[23] = b_p1ebr
let times[24] = b_p2r
let times[25] = b_p2bf
let times[26] = b_p2er
let times[27] = b_p2ebf
let times[28] = b_p1f10
let times[29] = b_p1br90
let times[30] = b_p2r10
let times[31] = b_p2bf90
let times[32] = c_p2ef
let times[33] = c_p2f
let times[34] = c_p1r
let times[35] = c_p1r10
let times[36] = c_pp10
let times[37] = c_pp90
let times[38] = c_ppb10
let times[39] = c_ppb90
let times[40] = t_pdf
let times[41] = t_pdxf
let times[42] = t_pdxbr
let times[43] = c_p2f10
let times[44] = c_p2br90

* ------------------------------------------------------------------------------
* Levels and currents
* ------------------------------------------------------------------------------
* power-down state at 200 ns with clk running, in port order
set outputs = ( p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb )
let expected = vector(14)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 0
let expected[7] = 1
let expected[8] = 1
let expected[9] = 0
let expected[10] = 0
let expected[11] = 1
let expected[12] = 1
let expected[13] = 0
let levels = 0*vector(14) - 1
let k = 0
foreach node $outputs
  let level = -1
  meas tran level find v($node) at=200n > /dev/null
  let levels[k] = level
  let k = k + 1
end

* pp in three running periods, and pm inside each phase
let pp_a = -1
let pp_b = -1
let pp_c = -1
let pm_in1 = -1
let pm_in2 = -1
meas tran pp_a   find v(pp) at=550n > /dev/null
meas tran pp_b   find v(pp) at=650n > /dev/null
meas tran pp_c   find v(pp) at=750n > /dev/null
meas tran pm_in1 find v(pm) at=625n > /dev/null
meas tran pm_in2 find v(pm) at=675n > /dev/null

let i_down = 1
let i_run = 1
meas tran i_down avg i(vsupply) from=100n to=200n > /dev/null
meas tran i_run  avg i(vsupply) from=600n to=800n > /dev/null

let broken = 0
if vecmin(times) < 0
  let broken = 1
end
if vecmin(levels) < -0.5 or pp_a < -0.5 or pp_b < -0.5 or pp_c < -0.5 or pm_in1 < -0.5 or pm_in2 < -0.5
  let broken = 1
end
if i_down > 0 or i_run > 0
  let broken = 1
end
if broken > 0
  echo "check measures FAIL (a measure did not run)"
  quit 1
end

* ------------------------------------------------------------------------------
* Timing checks
* ------------------------------------------------------------------------------
* gaps between the last edge of the phase going off and the first edge of the
* phase coming on, at mid-rail and at the 10% and 90% points
let off2 = (a_p2f + a_p2br + abs(a_p2f - a_p2br))/2
let on1a = (a_p1r + a_p1bf - abs(a_p1r - a_p1bf))/2
let on1b = (a_p1er + a_p1ebf - abs(a_p1er - a_p1ebf))/2
let on1 = (on1a + on1b - abs(on1a - on1b))/2
let off1 = (b_p1f + b_p1br + abs(b_p1f - b_p1br))/2
let on2a = (b_p2r + b_p2bf - abs(b_p2r - b_p2bf))/2
let on2b = (b_p2er + b_p2ebf - abs(b_p2er - b_p2ebf))/2
let on2 = (on2a + on2b - abs(on2a - on2b))/2
let off2x = (a_p2f10 + a_p2br90 + abs(a_p2f10 - a_p2br90))/2
let off2y = (c_p2f10 + c_p2br90 + abs(c_p2f10 - c_p2br90))/2
let on1x = (a_p1r10 + a_p1bf90 - abs(a_p1r10 - a_p1bf90))/2
let off1x = (b_p1f10 + b_p1br90 + abs(b_p1f10 - b_p1br90))/2
let on2x = (b_p2r10 + b_p2bf90 - abs(b_p2r10 - b_p2bf90))/2

* pp is moving from its first 10%/90% crossing to its last
let pp_go_a = (a_pp10 + a_ppb10 - abs(a_pp10 - a_ppb10))/2
let pp_go_a = (pp_go_a + a_pp90 - abs(pp_go_a - a_pp90))/2
let pp_go_a = (pp_go_a + a_ppb90 - abs(pp_go_a - a_ppb90))/2
let pp_set_a = (a_pp10 + a_ppb10 + abs(a_pp10 - a_ppb10))/2
let pp_set_a = (pp_set_a + a_pp90 + abs(pp_set_a - a_pp90))/2
let pp_set_a = (pp_set_a + a_ppb90 + abs(pp_set_a - a_ppb90))/2
let pp_go_c = (c_pp10 + c_ppb10 - abs(c_pp10 - c_ppb10))/2
let pp_go_c = (pp_go_c + c_pp90 - abs(pp_go_c - c_pp90))/2
let pp_go_c = (pp_go_c + c_ppb90 - abs(pp_go_c - c_ppb90))/2
let pp_set_c = (c_pp10 + c_ppb10 + abs(c_pp10 - c_ppb10))/2
let pp_set_c = (pp_set_c + c_pp90 + abs(pp_set_c - c_pp90))/2
let pp_set_c = (pp_set_c + c_ppb90 + abs(pp_set_c - c_ppb90))/2

* name, value and limits in ns
set names = ( gap21 gap12 clear21 clear12 lead_p1 lead_p1b lead_p2 lead_p2b rise_p1e rise_p1eb rise_p2e rise_p2eb pm_fall pmb_rise pm_rise pp_after_p2_1 pp_after_p2_2 pp_before_p1_1 pp_before_p1_2 width_p1 width_p2 sample_delay p1_delay pdx_hold pdxb_hold )
let value = vector(25)
let lower = vector(25)
let upper = vector(25)
let value[0] = on1 - off2
let lower[0] = 1
let upper[0] = 3
let value[1] = on2 - off1
let lower[1] = 1
let upper[1] = 3
let value[2] = on1x - off2x
let lower[2] = 0.5
let upper[2] = 4
let value[3] = on2x - off1x
let lower[3] = 0.5
let upper[3] = 4
let value[4] = b_p1f - b_p1ef
let lower[4] = 0.5
let upper[4] = 2
let value[5] = b_p1br - b_p1ebr
let lower[5] = 0.5
let upper[5] = 2
let value[6] = a_p2f - a_p2ef
let lower[6] = 0.5
let upper[6] = 2
let value[7] = a_p2br - a_p2ebr
let lower[7] = 0.5
let upper[7] = 2
let value[8] = a_p1er - a_p1r
let lower[8] = -0.1
let upper[8] = 0.5
let value[9] = a_p1ebf - a_p1bf
let lower[9] = -0.1
let upper[9] = 0.5
let value[10] = b_p2er - b_p2r
let lower[10] = -0.1
let upper[10] = 0.5
let value[11] = b_p2ebf - b_p2bf
let lower[11] = -0.1
let upper[11] = 0.5
let value[12] = a_pmf - a_p2ef
let lower[12] = -0.2
let upper[12] = 0.3
let value[13] = a_pmbr - a_p2ef
let lower[13] = -0.2
let upper[13] = 0.3
let value[14] = a_pmr - a_p1r
let lower[14] = -0.3
let upper[14] = 0.3
let value[15] = pp_go_a - off2x
let lower[15] = 0.1
let upper[15] = 2
let value[16] = pp_go_c - off2y
let lower[16] = 0.1
let upper[16] = 2
let value[17] = a_p1r10 - pp_set_a
let lower[17] = 0.3
let upper[17] = 5
let value[18] = c_p1r10 - pp_set_c
let lower[18] = 0.3
let upper[18] = 5
let value[19] = b_p1f - a_p1r
let lower[19] = 47
let upper[19] = 49
let value[20] = c_p2f - b_p2r
let lower[20] = 47
let upper[20] = 49
let value[21] = a_p2ef - a_clk
let lower[21] = 0.2
let upper[21] = 3
let value[22] = a_p1r - a_clk
let lower[22] = 1
let upper[22] = 7
let value[23] = t_pdxf - t_pdf
let lower[23] = 100
let upper[23] = 200
let value[24] = t_pdxbr - t_pdf
let lower[24] = 100
let upper[24] = 200
let value = 1e9*value
let value = floor(100*value + 0.5)/100

let failures = 0
let k = 0
foreach name $names
  let x = value[k]
  let lo = lower[k]
  let hi = upper[k]
  if x >= lo and x <= hi
    echo "check $name $&x ns ok"
  else
    echo "check $name $&x ns FAIL (limits $&lo to $&hi)"
    let failures = failures + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Level and supply checks
* ------------------------------------------------------------------------------
let wrong = 0
let k = 0
foreach node $outputs
  let level = levels[k]
  let want = expected[k]
  if (want > 0.5 and level < vhi) or (want < 0.5 and level > vlo)
    echo "check pd_level $node FAIL (v = $&level)"
    let wrong = wrong + 1
  end
  let k = k + 1
end
if wrong eq 0
  echo "check pd_levels all 14 outputs ok"
else
  let failures = failures + 1
end

* pp alternates once a period; pm is high inside both phases
let pp_toggles = (pp_a gt vh) + (pp_b lt vh) + (pp_c gt vh)
let pp_toggles = (pp_toggles eq 3) + (pp_toggles eq 0)
let pm_high = (pm_in1 gt vhi) + (pm_in2 gt vhi)
if pp_toggles > 0
  echo "check pp_alternates ok"
else
  echo "check pp_alternates FAIL (pp at 550, 650, 750 ns: $&pp_a $&pp_b $&pp_c V)"
  let failures = failures + 1
end
if pm_high eq 2
  echo "check pm_in_phases ok"
else
  echo "check pm_in_phases FAIL (pm at 625, 675 ns: $&pm_in1 $&pm_in2 V)"
  let failures = failures + 1
end

* supply current in power-down with clk running, and supply power running
let pd_current = floor(-1e9*i_down + 0.5)/1000
let power = floor(-1e6*vsup*i_run + 0.5)
if pd_current <= 2
  echo "check pd_current $&pd_current uA ok"
else
  echo "check pd_current $&pd_current uA FAIL (limit 2 uA)"
  let failures = failures + 1
end
if power <= 600
  echo "check power $&power uW ok"
else
  echo "check power $&power uW FAIL (limit 600 uW)"
  let failures = failures + 1
end

echo "failed_checks = $&failures"
if failures > 0
  echo "clockgen check: $&failures checks failed"
  quit 1
end
echo "clockgen check: every check passed"
.endc
.end
