pd_blocks: supply current of each block group in power-down, clock running
* ==============================================================================
* pd_blocks.sp  power-down current of each block group
* ==============================================================================
* The converter starts as after a reset, converts a mid-scale input for
* three periods, and pd rises in the sixth period with the clock running.
* The current is averaged from the third period of power-down on. opamp1 is
* still settling there, because its CMFB preset passes vbp to cmc through an
* nfet, which lifts cmc towards vdd only in weak inversion, so the two halves
* of the window are printed as well.
*
* pd is not held from the start, as in adc_ramp, because the operating point
* with pd high is symmetric: the floating top plates of every comparator sit
* at one voltage, and the static hold stays balanced at mid-rail, where it and
* the decision gates draw crowbar current that a real latch, resolved by
* noise, never draws. That start read 121 uA at ff_hot, 107 uA of it in the
* sub-ADCs.
.include bench/block_supplies.spice

.csparam tstart   = {tclock+8*period-2n}
.csparam tmiddle  = {tclock+10*period-2n}
.csparam tstop    = {tclock+12*period-2n}

vpd      pd_src    0  pwl(0 0 {tclock+5*period+20n} 0 {tclock+5*period+21n} {vdd})
rpd      pd_src    pd 50
vreset   reset_src 0  pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   reset_src reset 50

.control
set num_threads=1
foreach group $groups
  save v{$group}#branch
end
tran 0.05n $&tstop 0 0.2n

* ------------------------------------------------------------------------------
* Current of each group
* ------------------------------------------------------------------------------
* Averaged over periods 8 to 12. Every average starts at 1 A, which no group
* can draw, so a measure that did not run is caught.
let pd_total_ua = 0
let early_total = 0
let late_total = 0
foreach group $groups
  let whole = 1
  let first = 1
  let second = 1
  meas tran whole  avg i(v{$group}) from=$&tstart to=$&tstop
  meas tran first  avg i(v{$group}) from=$&tstart to=$&tmiddle
  meas tran second avg i(v{$group}) from=$&tmiddle to=$&tstop
  if whole > 0.5 or first > 0.5 or second > 0.5
    echo "pd_blocks: the supply current measure of $group failed"
    quit 1
  end
  let current = -whole*1e6
  echo "pd_{$group}_ua = $&current"
  let pd_total_ua = pd_total_ua + current
  let early_total = early_total - first*1e6
  let late_total = late_total - second*1e6
end
echo "total over periods 8 to 10 $&early_total uA, over 10 to 12 $&late_total uA"
echo "pd_total_ua = $&pd_total_ua"

quit 0
.endc
.end
