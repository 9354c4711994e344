power_blocks: supply power of stage 1, stages 2 to 6 with the flash, the bias and the clock generator
* ==============================================================================
* power_blocks.sp  supply power of each block group at 10 MS/s
* ==============================================================================
* The analog part of the converter as in its top level, with each group on
* its own supply source. The logic runs in d_cosim, whose bridges draw nothing
* from a supply, and is left out, so the decisions c1h to f3 are left open.
* The reference, clock and trim sources are outside every group, as in the
* converter runs, and a source holds the phases in place of the reset gates
* of the top level.

.include circuit/subadc.spice
.include circuit/flash.spice
.include circuit/stage1.spice
.include circuit/stage.spice

.param period  = 100n
.param tclock  = 5n
.csparam supply_v = {vdd}
.csparam tstart   = {tclock+8*period-2n}
.csparam tmiddle  = {tclock+11*period-2n}
.csparam tstop    = {tclock+14*period-2n}

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------
vstage1  vdd_stage1   0  {vdd}
vbackend vdd_backend  0  {vdd}
vbias    vdd_bias     0  {vdd}
vclock   vdd_clock    0  {vdd}

vcms     vcm_src  0      0.9
vrps     vrp_src  0      1.3
vrns     vrn_src  0      0.5
rcm      vcm_src  vcm    50
rrp      vrp_src  vrefp  50
rrn      vrn_src  vrefn  50
xdecp    vrefp    0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecn    vrefn    0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecm    vcm      0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100

vclk     clk_src  0      pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period})
rclk     clk_src  clk    50
vpd      pd       0      0

* The phases are held for the first two periods, as after a reset, so that
* every CMFB capacitor starts from its refresh targets.
vhold    hold_src 0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rhold    hold_src hold   50

* middle trim code, itest into its board resistor
vtrim3   trim3    0      {vdd}
vtrim2   trim2    0      0
vtrim1   trim1    0      0
vtrim0   trim0    0      0
rtest    itest    0      40k

* mid-scale input
vinps    inp_src  0      0.9
vinns    inn_src  0      0.9
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

* ------------------------------------------------------------------------------
* Clocks and bias
* ------------------------------------------------------------------------------
xclock   clk hold p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd_clock 0 clockgen
xbias    pd trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 itest vdd_bias 0 bias

* ------------------------------------------------------------------------------
* Pipeline
* ------------------------------------------------------------------------------
* stage 1 with its sub-ADC
xstage1  vinp vinn vrefp vrefn vcm out1p out1n c1h c1l
+        p1 p1b p2 p2b p2e pm pp ppb ib1 pdx pdxb vdd_stage1 0 stage1

* stages 2 to 6 and the flash, each loaded by the next
xstage2  out1p out1n vrefp vrefn vcm out2p out2n c2h c2l
+        p2 p2b p2e p1 p1b ib2 pdx pdxb vdd_backend 0 stage
xstage3  out2p out2n vrefp vrefn vcm out3p out3n c3h c3l
+        p1 p1b p1e p2 p2b ib3 pdx pdxb vdd_backend 0 stage
xstage4  out3p out3n vrefp vrefn vcm out4p out4n c4h c4l
+        p2 p2b p2e p1 p1b ib4 pdx pdxb vdd_backend 0 stage
xstage5  out4p out4n vrefp vrefn vcm out5p out5n c5h c5l
+        p1 p1b p1e p2 p2b ib5 pdx pdxb vdd_backend 0 stage
xstage6  out5p out5n vrefp vrefn vcm out6p out6n c6h c6l
+        p2 p2b p2e p1 p1b ib6 pdx pdxb vdd_backend 0 stage
xflash   out6p out6n vrefp vrefn vcm p1e p2 f3 f2 f1 vdd_backend 0 flash

.control
save i(vstage1) i(vbackend) i(vbias) i(vclock)

* Power is averaged over periods 8 to 14, six periods that start 2 ns before
* a clk rising edge, where no phase moves. A measure ends on the first time
* step past its end, so a window that ended on an edge would take in part of
* the next edge's charge.
tran 0.05n $&tstop 0 0.2n

* ------------------------------------------------------------------------------
* Power of each group
* ------------------------------------------------------------------------------
* Every average starts positive, which no supply delivering current can read,
* so a measure that did not run is caught.
let power = vector(4)
let early = vector(4)
let late = vector(4)
let k = 0
foreach source vstage1 vbackend vbias vclock
  let current_$source = 1
  let early_$source = 1
  let late_$source = 1
  meas tran current_$source avg i($source) from=$&tstart to=$&tstop
  meas tran early_$source avg i($source) from=$&tstart to=$&tmiddle
  meas tran late_$source avg i($source) from=$&tmiddle to=$&tstop
  let whole = current_$source
  let first = early_$source
  let second = late_$source
  if whole >= 0 or first >= 0 or second >= 0
    echo "power_blocks: the supply current measure of $source failed"
    quit 1
  end
  let power[k] = -whole*supply_v*1000
  let early[k] = -first*supply_v*1000
  let late[k] = -second*supply_v*1000
  let k = k + 1
end

let power_stage1_mw = power[0]
let power_backend_mw = power[1]
let power_bias_mw = power[2]
let power_clock_mw = power[3]
let power_total_mw = power[0] + power[1] + power[2] + power[3]
let early_total = early[0] + early[1] + early[2] + early[3]
let late_total = late[0] + late[1] + late[2] + late[3]
let settle_pct = 100*(late_total - early_total)/power_total_mw
echo "total power over periods 8 to 11 $&early_total mW, over 11 to 14 $&late_total mW, $&settle_pct % apart"
echo "power_stage1_mw = $&power_stage1_mw"
echo "power_backend_mw = $&power_backend_mw"
echo "power_bias_mw = $&power_bias_mw"
echo "power_clock_mw = $&power_clock_mw"
echo "power_total_mw = $&power_total_mw"
quit 0
.endc
.end
