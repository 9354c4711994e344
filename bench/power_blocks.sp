power_blocks: supply power of each block group of the converter at 10 MS/s
* ==============================================================================
* power_blocks.sp  supply power of each block group at 10 MS/s
* ==============================================================================
.include bench/block_supplies.spice

.csparam supply_v = {vdd}
.csparam tstart   = {tclock+8*period-2n}
.csparam tmiddle  = {tclock+11*period-2n}
.csparam tstop    = {tclock+14*period-2n}

* Reset is held for the first two periods, so that every CMFB capacitor
* starts from its refresh targets.
vpd      pd        0  0
vreset   reset_src 0  pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   reset_src reset 50

.control
set num_threads=1
foreach group $groups
  save v{$group}#branch
end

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
let power_total_mw = 0
let early_total = 0
let late_total = 0
foreach group $groups
  let whole = 1
  let first = 1
  let second = 1
  meas tran whole  avg i(v{$group}) from=$&tstart to=$&tstop
  meas tran first  avg i(v{$group}) from=$&tstart to=$&tmiddle
  meas tran second avg i(v{$group}) from=$&tmiddle to=$&tstop
  if whole >= 0 or first >= 0 or second >= 0
    echo "power_blocks: the supply current measure of $group failed"
    quit 1
  end
  let power_{$group}_mw = -whole*supply_v*1000
  let power = power_{$group}_mw
  echo "power_{$group}_mw = $&power"
  let power_total_mw = power_total_mw + power
  let early_total = early_total - first*supply_v*1000
  let late_total = late_total - second*supply_v*1000
end

* the groups of the stage cells, as tabled before the split
let power_stage1_mw = power_capshare_mw + power_opamp1_mw + power_subadc1_mw
let power_backend_mw = power_mdac_mw + power_opamp2_mw + power_subadcs_mw + power_flash_mw
let settle_pct = 100*(late_total - early_total)/power_total_mw
echo "total power over periods 8 to 11 $&early_total mW, over 11 to 14 $&late_total mW, $&settle_pct % apart"
echo "power_stage1_mw = $&power_stage1_mw"
echo "power_backend_mw = $&power_backend_mw"
echo "power_total_mw = $&power_total_mw"
quit 0
.endc
.end
