opamp2 loop gain and margins in the stage-2 amplify network
* ==============================================================================
* opamp2_loop.sp  stage-2 opamp loop gain and margins
* ==============================================================================
* Two copies of the amplify network are simulated side by side, each an opamp2
* closed by its own MDAC in amplify and loaded by the next MDAC and sub-ADC in
* track. Copy a holds opamp2 whole and has its differential loop broken between
* each output and the MDAC output port. Copy b builds the same opamp from its
* core and CMFB subcircuits and has its common-mode loop broken at the control
* node cmc. Both loops use Middlebrook's voltage and current injection, so the
* loading across each break is exact.
*
* Neither the summing nodes nor cmc have a DC path in amplify. Huge inductors
* put the summing nodes at vcm plus or minus half the differential output,
* which closes the differential operating point at unity gain, and one into
* cmc from a source at v(out cm) - v(vcm) + v(vbp) gives cmc the charge balance
* that the refresh capacitors reach after many cycles. The inductors are open
* at every frequency used here.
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

iba   vdd   iba 10u
ibb   vdd   ibb 10u

* ------------------------------------------------------------------------------
* Copy a: differential loop
* ------------------------------------------------------------------------------
* rst low, amp high, pdx low
xa    inpa inna outpa outna vcm iba 0 vdd vdd 0 0 vdd vdd 0 opamp2

* loop break between output (y) and MDAC output port (x)
vzpa  outpa fbpa dc 0 ac 1
vzna  outna fbna dc 0 ac 1 180
izpa  0 fbpa dc 0 ac 0
izna  0 fbna dc 0 ac 0

* own MDAC in amplify with the DAC at vcm; outp feeds back to the inverting input
xma   vcm vcm vrefp vrefn vcm inna inpa fbpa fbna 0 vdd 0 0 vdd 0 vdd 0 vdd 0 mdac

* operating point paths
bfpa  dcpa 0 v = v(vcm) + (v(outpa) - v(outna))/2
bfna  dcna 0 v = v(vcm) - (v(outpa) - v(outna))/2
lfpa  dcpa inna 1e12
lfna  dcna inpa 1e12
bcma  cmsa 0 v = (v(outpa) + v(outna))/2 - v(vcm) + v(xa.vbp)
lcma  cmsa xa.cmc 1e12

* next MDAC and sub-ADC comparators in track
xna   outpa outna vrefp vrefn vcm nspa nsna vcm vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac
xkha  outpa outna vrefp vrefn vcm vdd 0 kha1 kha2 vdd 0 comparator_quarter
xkla  outpa outna vrefn vrefp vcm vdd 0 kla1 kla2 vdd 0 comparator_quarter
cwpa  outpa 0 10f
cwna  outna 0 10f

* ------------------------------------------------------------------------------
* Copy b: common-mode loop
* ------------------------------------------------------------------------------
xcb   inpb innb outpb outnb vcm ibb cmx vbpb 0 vdd 0 opamp2_core
xfb   outpb outnb vcm cmy vbpb vdd 0 0 vdd vdd 0 opamp2_cmfb

* loop break between the CMFB network (y) and the load gates (x)
vzcb  cmy cmx dc 0 ac 1
izcb  0 cmx dc 0 ac 0
bcmb  cmsb 0 v = (v(outpb) + v(outnb))/2 - v(vcm) + v(vbpb)
lcmb  cmsb cmy 1e12

xmb   vcm vcm vrefp vrefn vcm innb inpb outpb outnb 0 vdd 0 0 vdd 0 vdd 0 vdd 0 mdac
bfpb  dcpb 0 v = v(vcm) + (v(outpb) - v(outnb))/2
bfnb  dcnb 0 v = v(vcm) - (v(outpb) - v(outnb))/2
lfpb  dcpb innb 1e12
lfnb  dcnb inpb 1e12

xnb   outpb outnb vrefp vrefn vcm nspb nsnb vcm vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac
xkhb  outpb outnb vrefp vrefn vcm vdd 0 khb1 khb2 vdd 0 comparator_quarter
xklb  outpb outnb vrefn vrefp vcm vdd 0 klb1 klb2 vdd 0 comparator_quarter
cwpb  outpb 0 10f
cwnb  outnb 0 10f

* The operating point at ss_hot is found only from a start near the
* working point of every loop.
.nodeset v(inpa)=0.9 v(inna)=0.9 v(outpa)=0.9 v(outna)=0.9
.nodeset v(inpb)=0.9 v(innb)=0.9 v(outpb)=0.9 v(outnb)=0.9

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
  let phase_margin_deg = 180 + pdm
  let cm_phase_margin_deg = 180 + pcm
  echo "dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
  echo "crossover: differential $&fdm Hz, common mode $&fcm Hz"
else
  echo "error: a loop measure did not run"
end
.endc
.end
