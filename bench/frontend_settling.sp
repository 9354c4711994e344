frontend_settling: drawn front end alone, full-scale residue step with the DAC switching
* ==============================================================================
* frontend_settling.sp  front-end residue settling against a ten times longer amplify
* ==============================================================================
* capshare and opamp1 alone. The phases are bench sources with the edges and
* gaps of the clock generator at tt, each through 50 ohm. The input and the
* DAC code come from settling_drive, so the last amplify steps the residue to
* -0.8 V differential with the DAC at dn, after an amplify at +0.8 V with the
* DAC at dp. The error is the output at the end of that amplify less the
* output of the same run with a ten times slower clock. The output is read
* 1 ns before p2 falls, where stage 2 samples it on the early edge of p2.
.include bench/settling_drive.spice

.param period  = 100n
.param tclock  = 5n
.param tedge   = 0.3n
.csparam vmid   = {vdd/2}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vsupply  vdd      0      {vdd}
vcms     vcm_src  0      0.9
vrps     vrp_src  0      1.3
vrns     vrn_src  0      0.5
rcm      vcm_src  vcm    50
rrp      vrp_src  vrefp  50
rrn      vrn_src  vrefn  50
xdecp    vrefp    0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecn    vrefn    0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecm    vcm      0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* The stage-1 bias is trimmed to 20 uA at test, so the bench feeds it.
ibias    vdd      ib1    20u

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Times from each clock edge as the clock generator gives them at tt: p1
* from 3.7 ns to half a period plus 2.2 ns, p2 from half a period plus 3.6 ns
* to a period plus 2.2 ns, p2e falling 1 ns before p2, pm low from a period
* plus 1.3 ns to a period plus 3.9 ns, pp toggling 0.5 ns after p2 falls.
.param t1r  = {tclock+3.7n}
.param t1f  = {tclock+period/2+2.2n}
.param t2r  = {tclock+period/2+3.6n}
.param t2f  = {tclock+period+2.2n}
.param tmf  = {tclock+period+1.3n}
.param tmr  = {tclock+period+3.9n}
.param tppt = {tclock+period+2.7n}
vp1      p1_src   0      pulse(0 {vdd} {t1r} {tedge} {tedge} {t1f-t1r-tedge} {period})
vp1b     p1b_src  0      pulse({vdd} 0 {t1r} {tedge} {tedge} {t1f-t1r-tedge} {period})
vp2      p2_src   0      pulse(0 {vdd} {t2r} {tedge} {tedge} {t2f-t2r-tedge} {period})
vp2b     p2b_src  0      pulse({vdd} 0 {t2r} {tedge} {tedge} {t2f-t2r-tedge} {period})
vpm      pm_src   0      pulse({vdd} 0 {tmf} {tedge} {tedge} {tmr-tmf-tedge} {period})
vpp      pp_src   0      pulse(0 {vdd} {tppt} {tedge} {tedge} {period-tedge} {2*period})
vppb     ppb_src  0      pulse({vdd} 0 {tppt} {tedge} {tedge} {period-tedge} {2*period})
rp1      p1_src   p1     50
rp1b     p1b_src  p1b    50
rp2      p2_src   p2     50
rp2b     p2b_src  p2b    50
rpm      pm_src   pm     50
rpp      pp_src   pp     50
rppb     ppb_src  ppb    50

* The CMFB capacitors are preset through the first period, as after a
* power-down release, so that the loops start from their working charge.
vpdx     pdx_src  0      pwl(0 {vdd} {tclock+period} {vdd} {tclock+period+tedge} 0)
vpdxb    pdxb_src 0      pwl(0 0 {tclock+period} 0 {tclock+period+tedge} {vdd})
rpdx     pdx_src  pdx    50
rpdxb    pdxb_src pdxb   50

* input and DAC code, from dp to dn and back
xdrive   vinp vinn dp dz dn vdd 0 settling_drive

* ------------------------------------------------------------------------------
* Front end and its load
* ------------------------------------------------------------------------------
xsets    vinp vinn vrefp vrefn vcm sump sumn outp outn dp dz dn
+        p1 p2 p2b pm pp ppb vdd 0 capshare
xopamp   sumn sump outp outn vcm ib1 p1 p1b p2 p2b pdx pdxb vdd 0 opamp1

* stage-2 sampling capacitors (200 fF) and its two comparators' inputs
* (88 fF, 44 fF each by .ac in track), one 288 fF MIM a side
xloadp   outp     0      sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xloadn   outn     0      sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

.control
save outp outn p2

* fast run, to the middle of period 8
tran 0.05n 855n 0 0.2n
let vout = v(outp) - v(outn)
let tend = -1
meas tran tend when v(p2)=$&vmid fall=last
if tend < 0
  echo "frontend_settling: no end of amplify found"
  quit 1
end
let tread = tend - 1n
let vfast = 0
meas tran vfast find vout at=$&tread
if vfast > -0.7
  echo "frontend_settling: the last amplify did not reach the negative full scale"
  quit 1
end
set vfast_text = "$&vfast"
set tfast_text = "$&tend"

* same run, clock ten times slower
alterparam period=1u
reset
tran 0.5n 8.505u 0 1n
let vout = v(outp) - v(outn)
let tend = -1
meas tran tend when v(p2)=$&vmid fall=last
if tend < 0
  echo "frontend_settling: no end of amplify found in the slow run"
  quit 1
end
let tread = tend - 1n
let vslow = 0
meas tran vslow find vout at=$&tread
if vslow > -0.7
  echo "frontend_settling: the slow run did not reach the negative full scale"
  quit 1
end
let vfast = $vfast_text
let error = abs(vfast - vslow)*1000
echo "settled output $&vslow V, at $tfast_text s $&vfast V"
echo "error_mv = $&error"
quit 0
.endc
.end
