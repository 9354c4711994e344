clockgen check
* ==============================================================================
* clockgen_check.sp  phase timing, ping-pong bit and power of clockgen
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------
* pd is released at 220 ns, in a clk high half. The timing window starts at the
* clk rising edge at 600 ns, once pdx has fallen.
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

.tran 10p 820n

.control
set num_threads=1
save p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb pd i(vsupply)
run

let vh = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Every result starts at -1, so a measure that fails leaves a negative value.
let a_p2f = -1
let a_p2ef = -1
let a_p2br = -1
let a_p2ebr = -1
let a_p1r = -1
let a_p1er = -1
let a_p1bf = -1
let a_p1ebf = -1
let b_p1f = -1
let b_p1ef = -1
let b_p1br = -1
let b_p1ebr = -1
let b_p2r = -1
let b_p2er = -1
let b_p2bf = -1
let b_p2ebf = -1
let a_pp10 = -1
let a_pp90 = -1
let a_ppb10 = -1
let a_ppb90 = -1
let c_p1r = -1
let c_p2ef = -1
let c_pp10 = -1
let c_pp90 = -1
let c_ppb10 = -1
let c_ppb90 = -1
let t_pdf = -1
let t_pdxf = -1
let c_p2f = -1
let i_run = -1
let s_p1 = -1
let s_p1e = -1
let s_pm = -1
let s_pdx = -1
let s_p2 = -1
let s_p2e = -1
let s_pp = -1
let s_p1b = -1
let i_down = -1

* clk rising at 600 ns: phase 2 off, phase 1 on
meas tran a_p2f   when v(p2)=vh   fall=1 td=590n
meas tran a_p2ef  when v(p2e)=vh  fall=1 td=590n
meas tran a_p2br  when v(p2b)=vh  rise=1 td=590n
meas tran a_p2ebr when v(p2eb)=vh rise=1 td=590n
meas tran a_p1r   when v(p1)=vh   rise=1 td=590n
meas tran a_p1er  when v(p1e)=vh  rise=1 td=590n
meas tran a_p1bf  when v(p1b)=vh  fall=1 td=590n
meas tran a_p1ebf when v(p1eb)=vh fall=1 td=590n
meas tran a_pp10  when v(pp)=vlo  cross=1 td=590n
meas tran a_pp90  when v(pp)=vhi  cross=1 td=590n
meas tran a_ppb10 when v(ppb)=vlo cross=1 td=590n
meas tran a_ppb90 when v(ppb)=vhi cross=1 td=590n

* clk falling at 650 ns: phase 1 off, phase 2 on
meas tran b_p1f   when v(p1)=vh   fall=1 td=640n
meas tran b_p1ef  when v(p1e)=vh  fall=1 td=640n
meas tran b_p1br  when v(p1b)=vh  rise=1 td=640n
meas tran b_p1ebr when v(p1eb)=vh rise=1 td=640n
meas tran b_p2r   when v(p2)=vh   rise=1 td=640n
meas tran b_p2er  when v(p2e)=vh  rise=1 td=640n
meas tran b_p2bf  when v(p2b)=vh  fall=1 td=640n
meas tran b_p2ebf when v(p2eb)=vh fall=1 td=640n

* clk rising at 700 ns: pp moves the other way
meas tran c_p2ef  when v(p2e)=vh  fall=1 td=690n
meas tran c_p1r   when v(p1)=vh   rise=1 td=690n
meas tran c_pp10  when v(pp)=vlo  cross=1 td=690n
meas tran c_pp90  when v(pp)=vhi  cross=1 td=690n
meas tran c_ppb10 when v(ppb)=vlo cross=1 td=690n
meas tran c_ppb90 when v(ppb)=vhi cross=1 td=690n
meas tran c_p2f   when v(p2)=vh   fall=1 td=690n

* power-down release and supply current
meas tran t_pdf   when v(pd)=vh   fall=1
meas tran t_pdxf  when v(pdx)=vh  fall=1
meas tran i_run   avg i(vsupply) from=600n to=800n
meas tran i_down  avg i(vsupply) from=100n to=200n
meas tran s_p1    find v(p1)   at=200n
meas tran s_p1e   find v(p1e)  at=200n
meas tran s_pm    find v(pm)   at=200n
meas tran s_pdx   find v(pdx)  at=200n
meas tran s_p2    find v(p2)   at=200n
meas tran s_p2e   find v(p2e)  at=200n
meas tran s_pp    find v(pp)   at=200n
meas tran s_p1b   find v(p1b)  at=200n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let times = vector(29)
let times[0] = a_p2f
let times[1] = a_p2ef
let times[2] = a_p2br
let times[3] = a_p2ebr
let times[4] = a_p1r
let times[5] = a_p1er
let times[6] = a_p1bf
let times[7] = a_p1ebf
let times[8] = b_p1f
let times[9] = b_p1ef
let times[10] = b_p1br
let times[11] = b_p1ebr
let times[12] = b_p2r
let times[13] = b_p2er
let times[14] = b_p2bf
let times[15] = b_p2ebf
let times[16] = a_pp10
let times[17] = a_pp90
let times[18] = a_ppb10
let times[19] = a_ppb90
let times[20] = c_p1r
let times[21] = c_p2ef
let times[22] = c_pp10
let times[23] = c_pp90
let times[24] = c_ppb10
let times[25] = c_ppb90
let times[26] = t_pdf
let times[27] = t_pdxf
let times[28] = c_p2f
let failed = 0
if min(times) < 0
  let failed = 1
end
if i_run > 0
  let failed = 1
end

* two edges of each group and the gap between the last off and the first on
let off2 = max(max(a_p2f, a_p2ef), max(a_p2br, a_p2ebr))
let on1 = min(min(a_p1r, a_p1er), min(a_p1bf, a_p1ebf))
let off1 = max(max(b_p1f, b_p1ef), max(b_p1br, b_p1ebr))
let on2 = min(min(b_p2r, b_p2er), min(b_p2bf, b_p2ebf))
let gap_min_ns = 1e9*min(on1 - off2, on2 - off1)

let lead_p1 = min(b_p1f - b_p1ef, b_p1br - b_p1ebr)
let lead_p2 = min(a_p2f - a_p2ef, a_p2br - a_p2ebr)
let early_lead_ns = 1e9*min(lead_p1, lead_p2)
let lead_p1x = max(b_p1f - b_p1ef, b_p1br - b_p1ebr)
let lead_p2x = max(a_p2f - a_p2ef, a_p2br - a_p2ebr)
let early_lead_max_ns = 1e9*max(lead_p1x, lead_p2x)
let early_rise_skew_ns = 1e9*max(max(abs(a_p1r - a_p1er), abs(a_p1bf - a_p1ebf)), max(abs(b_p2r - b_p2er), abs(b_p2bf - b_p2ebf)))

* pp is settled at the later of its 10% and 90% crossings
let pp_set_a = max(max(a_pp10, a_pp90), max(a_ppb10, a_ppb90))
let pp_set_c = max(max(c_pp10, c_pp90), max(c_ppb10, c_ppb90))
let pp_margin_ns = 1e9*min(a_p1r - pp_set_a, c_p1r - pp_set_c)
let pp_go_a = min(min(a_pp10, a_pp90), min(a_ppb10, a_ppb90))
let pp_go_c = min(min(c_pp10, c_pp90), min(c_ppb10, c_ppb90))
let pp_after_p2e_ns = 1e9*min(pp_go_a - a_p2ef, pp_go_c - c_p2ef)

let phase_high_ns = 1e9*min(b_p1f - a_p1r, c_p2f - b_p2r)
let pdx_hold_ns = 1e9*(t_pdxf - t_pdf)
let power_uw = -1e6*vdd*i_run
let pd_current_ua = -1e6*i_down

* power-down state just before release: p1, p1e, pm and pdx high, the rest low
let pd_high = vector(4)
let pd_high[0] = s_p1
let pd_high[1] = s_p1e
let pd_high[2] = s_pm
let pd_high[3] = s_pdx
let pd_low = vector(4)
let pd_low[0] = s_p2
let pd_low[1] = s_p2e
let pd_low[2] = s_pp
let pd_low[3] = s_p1b
let pd_state_errors = sum(pd_high < vhi) + sum(pd_low > vlo)

if failed > 0
  echo "clockgen check: a measure failed, no figures printed"
else
  print gap_min_ns
  print early_lead_ns
  print early_lead_max_ns
  print early_rise_skew_ns
  print pp_margin_ns
  print pp_after_p2e_ns
  print phase_high_ns
  print pdx_hold_ns
  print power_uw
  print pd_current_ua
  print pd_state_errors
end
.endc
.end
