opamp1 loop gain and margins in the stage-1 amplify network
* ==============================================================================
* opamp1_loop.sp  stage-1 opamp loop gain and margins
* ==============================================================================
* Two copies of the amplify network are simulated side by side, both on
* opamp1_split. This is the opamp1 netlist under test with cmc cut in two,
* cmc_load on the pfet load gates and cmc_sense on the CMFB side, and with
* vbp brought out. Copy a joins the two halves of cmc and has its
* differential loop broken between each output and its feedback capacitor.
* Copy b has its common-mode loop broken between the halves. Both loops use
* Middlebrook's voltage and current injection, so the loading across each
* break is exact.
*
* opamp1_split is written for each run by model.loop_netlist, which also
* adds the includes, so this deck runs only through that script. The script
* finds cmc and vbp by their connections, because a layout that fails LVS is
* extracted without the inner net names of the schematic.
*
* Neither the summing nodes nor cmc have a DC path in amplify. Huge inductors
* put the summing nodes at vcm plus or minus half the differential output,
* which closes the differential operating point at unity gain, and one
* into cmc from a source at v(out cm) - v(vcm) + v(vbp) gives cmc the charge
* balance that the refresh capacitors reach after many cycles. The inductors
* are open at every frequency used here.
*
* dc_gain_db is the open-loop differential gain measured in the network,
* v(outp,outn) / v(inp,inn) at 10 Hz.

* ------------------------------------------------------------------------------
* Supplies, references and bias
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

iba   vdd   iba 20u
ibb   vdd   ibb 20u

* ------------------------------------------------------------------------------
* Copy a: differential loop
* ------------------------------------------------------------------------------
* rst low, amp high, pdx low
xa    inpa inna outpa outna vcm iba 0 vdd vdd 0 0 vdd vdd 0 cma cma vbpa opamp1_split

* loop break between output (y) and feedback capacitor (x)
vzpa  outpa fbpa dc 0 ac 1
vzna  outna fbna dc 0 ac 1 180
izpa  0 fbpa dc 0 ac 0
izna  0 fbna dc 0 ac 0

* feedback and DAC halves, 200 fF each; summing-node switches and wiring
xcfpa inna fbpa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfna inpa fbna sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdpa inna vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdna inpa vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cspa  inna 0 10f
csna  inpa 0 10f

* operating point paths
bfpa  dcpa 0 v = v(vcm) + (v(outpa) - v(outna))/2
bfna  dcna 0 v = v(vcm) - (v(outpa) - v(outna))/2
lfpa  dcpa inna 1e12
lfna  dcna inpa 1e12
bcma  cmsa 0 v = (v(outpa) + v(outna))/2 - v(vcm) + v(vbpa)
lcma  cmsa cma 1e12

* stage-2 sampling halves and sub-ADC comparators in track
xtpa  outpa smpa vdd 0 vdd 0 tgate wn=4 wp=8
xtna  outna smna vdd 0 vdd 0 tgate wn=4 wp=8
xcspa smpa vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsna smna vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xkha  outpa outna vrefp vrefn vcm vdd 0 kha1 kha2 vdd 0 comparator_quarter
xkla  outpa outna vrefn vrefp vcm vdd 0 kla1 kla2 vdd 0 comparator_quarter
cwpa  outpa 0 10f
cwna  outna 0 10f

* ------------------------------------------------------------------------------
* Copy b: common-mode loop
* ------------------------------------------------------------------------------
xb    inpb innb outpb outnb vcm ibb 0 vdd vdd 0 0 vdd vdd 0 cmx cmy vbpb opamp1_split

* loop break between the CMFB network (y) and the load gates (x)
vzcb  cmy cmx dc 0 ac 1
izcb  0 cmx dc 0 ac 0
bcmb  cmsb 0 v = (v(outpb) + v(outnb))/2 - v(vcm) + v(vbpb)
lcmb  cmsb cmy 1e12

xcfpb innb outpb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfnb inpb outnb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdpb innb vcm   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdnb inpb vcm   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cspb  innb 0 10f
csnb  inpb 0 10f
bfpb  dcpb 0 v = v(vcm) + (v(outpb) - v(outnb))/2
bfnb  dcnb 0 v = v(vcm) - (v(outpb) - v(outnb))/2
lfpb  dcpb innb 1e12
lfnb  dcnb inpb 1e12

xtpb  outpb smpb vdd 0 vdd 0 tgate wn=4 wp=8
xtnb  outnb smnb vdd 0 vdd 0 tgate wn=4 wp=8
xcspb smpb vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsnb smnb vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xkhb  outpb outnb vrefp vrefn vcm vdd 0 khb1 khb2 vdd 0 comparator_quarter
xklb  outpb outnb vrefn vrefp vcm vdd 0 klb1 klb2 vdd 0 comparator_quarter
cwpb  outpb 0 10f
cwnb  outnb 0 10f

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* 1 Tohm from every node to ground gives a floating plate of a faulty layout
* an operating point. Without it ngspice falls back to a transient operating
* point, which leaves the 1e12 H paths unsettled and the outputs at a rail.
.options rshunt=1e12

.control
set num_threads=1
save outpa outna fbpa fbna inpa inna cmx cmy vzpa#branch vzna#branch vzcb#branch

* ------------------------------------------------------------------------------
* Injections
* ------------------------------------------------------------------------------
* voltage injection first, then current injection
op
ac dec 40 10 10g
alter vzpa acmag = 0
alter vzna acmag = 0
alter vzcb acmag = 0
alter izpa acmag = 1
alter izna acmag = 1
alter izna acphase = 180
alter izcb acmag = 1
ac dec 40 10 10g

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
let tv  = -(ac1.v(outpa) - ac1.v(outna)) / (ac1.v(fbpa) - ac1.v(fbna))
let ird = i(vzpa) - i(vzna)
let ti  = -ird / (ird + 2)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tvc = -ac1.v(cmy) / ac1.v(cmx)
let tic = -i(vzcb) / (i(vzcb) + 1)
let tcm = (tvc*tic - 1) / (tvc + tic + 2)

let dmdb = db(tdm)
let dmph = 180/pi*cph(tdm)
let cmdb = db(tcm)
let cmph = 180/pi*cph(tcm)
let adb  = db((ac1.v(outpa) - ac1.v(outna)) / (ac1.v(inpa) - ac1.v(inna)))

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* cph unwraps from 10 Hz, where the common-mode phase is set by teraohm
* impedances and can start a whole turn away (453.7 deg at ff_hot on the
* schematic), so each margin is folded into -180 to 180.
let fdm = -1
let fcm = -1
let pdm = -1e9
let pcm = -1e9
let a0  = -1e9
meas ac fdm when dmdb=0 cross=last
meas ac fcm when cmdb=0 cross=last
meas ac a0  find adb at=10
if fdm > 0
  meas ac pdm find dmph at=fdm
end
if fcm > 0
  meas ac pcm find cmph at=fcm
end
if fdm > 0 and fcm > 0 and pdm > -1e8 and pcm > -1e8 and a0 > -1e8
  let dc_gain_db = a0
  let phase_margin_deg = 180 + pdm - 360*ceil(pdm/360)
  let cm_phase_margin_deg = 180 + pcm - 360*ceil(pcm/360)
  echo "dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
  echo "crossover: differential $&fdm Hz, common mode $&fcm Hz"
else
  echo "error: a loop measure did not run"
end
.endc
.end
