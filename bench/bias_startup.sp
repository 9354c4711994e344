bias start-up from discharged nodes and from power-down
* ==============================================================================
* bias_startup.sp  bias start-up time after power-down release
* ==============================================================================
* Copy a starts with every node at 0 V and pd already low, so it is released
* as the supply rises. Copy b rises in power-down and is released at 1 us,
* which leaves the core at its zero-current state and fires the start-up.
* start_us is the later of the two times from release until ib_s1 stays
* within 1% of its value at the end of the run.

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
.param trelease = 1u
* Each copy has its own supply, so that the release of copy b does not move
* copy a through a shared source resistance.
vsup  vsup  0 pwl(0 0 10n {vdd})
rsupa vsup  vdda 1
rsupb vsup  vddb 1

vpda  pdas  0 0
vpdb  pdbs  0 pwl(0 0 10n {vdd} {trelease} {vdd} {trelease+1n} 0)
rpda  pdas  pda 50
rpdb  pdbs  pdb 50

* trim code 1000
* trim pins of each copy apart, for the same reason
rta3  vsup  ta3 50
rta2  0     ta2 50
rta1  0     ta1 50
rta0  0     ta0 50
rtb3  vsup  tb3 50
rtb2  0     tb2 50
rtb1  0     tb1 50
rtb0  0     tb0 50

xa    pda ta0 ta1 ta2 ta3 a1 a2 a3 a4 a5 a6 atest vdda 0 bias
vsa   a1  a1d 0
xa1   a1d a1d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa2   a2  a2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa3   a3  a3  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4   a4  a4  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa5   a5  a5  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa6   a6  a6  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
rat   atest 0 40k

xb    pdb tb0 tb1 tb2 tb3 b1 b2 b3 b4 b5 b6 btest vddb 0 bias
vsb   b1  b1d 0
xb1   b1d b1d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb2   b2  b2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb3   b3  b3  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4   b4  b4  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb5   b5  b5  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb6   b6  b6  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
rbt   btest 0 40k

.control
set num_threads=1
save vsa#branch vsb#branch pdb
tran 0.5n 3u

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
let ifa = -1
let ifb = -1
let ta = -1
let tb = -1
meas tran ifa avg vsa#branch from=2.8u to=3u
meas tran ifb avg vsb#branch from=2.8u to=3u
* Each current is averaged over 10 ns windows, and a copy has settled at the
* end of the last window more than 1% off. Taken point by point, a single
* time point at a breakpoint, 2% off at ff and -40 C with high resistors,
* read as the settling instant.
if ifa > 5u and ifa < 60u and ifb > 5u and ifb < 60u
  let ta = 0
  let tb = 0
  let k = 0
  while k < 280
    let wfrom = k*10n
    let wto = (k + 1)*10n
    let wa = 0
    let wb = 0
    meas tran wa avg vsa#branch from=$&wfrom to=$&wto
    meas tran wb avg vsb#branch from=$&wfrom to=$&wto
    if abs(wa/ifa - 1) > 0.01
      let ta = wto
    end
    if abs(wb/ifb - 1) > 0.01
      let tb = wto
    end
    let k = k + 1
  end
end
let rel = -1
meas tran rel when v(pdb)=0.9 fall=1
if ta > 0 and tb > 0 and rel > 0
  let start_us = 1e6*max(ta, tb - rel)
  echo "start_us = $&start_us"
  echo "from discharged nodes $&ta s, from power-down $&tb s after release at $&rel s"
  echo "final ib_s1 $&ifa A and $&ifb A"
else
  echo "error: ib_s1 did not settle, or a measure did not run"
end
.endc
.end
