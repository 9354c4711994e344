logic cosim check
* ==============================================================================
* logic_cosim_check.sp  codes, valid and reset of the logic in d_cosim
* ==============================================================================
* Each decision input is a pulse train that changes when its comparator would
* latch: 4 ns after the clk rising edge for stages on p1, 54 ns after it for
* stages on p2, and one period later for each later sample. Input k of sample n
* is high while n mod period < width:
*
*   input       period  ch width  cl width  first latch
*   stage 1     5       2         3         p1 of period 0
*   stage 2     3       1         2         p1 of period 1
*   stage 3     4       1         3         p2 of period 1
*   stage 4     7       3         5         p1 of period 2
*   stage 5     2       1         1         p2 of period 2
*   stage 6     6       2         4         p1 of period 3
*   flash       5       f1 4, f2 2, f3 1    p2 of period 3
*
* The trains stop once the last sample read from them has latched. From 4000 ns
* the inputs hold four patterns for eight periods each: every stage at dz with
* the flash at mid-scale (code 128), every comparator high (255), every
* comparator low (0), and stage 1 at dn with every later stage at dp and the
* flash full (127, through the redundancy).
*
* reset is held until 250 ns and pd is pulsed from 2050 ns to 2250 ns. Outputs
* are read 60 ns after every clk rising edge. Every check prints one plain
* line, and any miss ends the run with exit code 1.
.include circuit/logic_cosim.inc

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------
vsupply  vdd       0  {vdd}
vclk     clk_src   0  pulse(0 {vdd} 0 1n 1n 49n 100n)
vreset   reset_src 0  pwl(0 {vdd} 250n {vdd} 251n 0)
vpd      pd_src    0  pwl(0 0 2050n 0 2051n {vdd} 2250n {vdd} 2251n 0)
rclk     clk_src   clk   50
rreset   reset_src reset 50
rpd      pd_src    pd    50

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
vc1h  c1h_train 0 pulse(0 {vdd} 4n   1n 1n 199n 500n 7)
vc1l  c1l_train 0 pulse(0 {vdd} 4n   1n 1n 299n 500n 7)
vc2h  c2h_train 0 pulse(0 {vdd} 104n 1n 1n 99n  300n 11)
vc2l  c2l_train 0 pulse(0 {vdd} 104n 1n 1n 199n 300n 11)
vc3h  c3h_train 0 pulse(0 {vdd} 154n 1n 1n 99n  400n 9)
vc3l  c3l_train 0 pulse(0 {vdd} 154n 1n 1n 299n 400n 9)
vc4h  c4h_train 0 pulse(0 {vdd} 204n 1n 1n 299n 700n 5)
vc4l  c4l_train 0 pulse(0 {vdd} 204n 1n 1n 499n 700n 5)
vc5h  c5h_train 0 pulse(0 {vdd} 254n 1n 1n 99n  200n 16)
vc5l  c5l_train 0 pulse(0 {vdd} 254n 1n 1n 99n  200n 16)
vc6h  c6h_train 0 pulse(0 {vdd} 304n 1n 1n 199n 600n 6)
vc6l  c6l_train 0 pulse(0 {vdd} 304n 1n 1n 399n 600n 6)
vf1   f1_train  0 pulse(0 {vdd} 354n 1n 1n 399n 500n 7)
vf2   f2_train  0 pulse(0 {vdd} 354n 1n 1n 199n 500n 7)
vf3   f3_train  0 pulse(0 {vdd} 354n 1n 1n 99n  500n 7)

* constant patterns from 4000 ns, one every 800 ns
vc1hk c1h_src c1h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0)
vc1lk c1l_src c1l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0)
vc2hk c2h_src c2h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc2lk c2l_src c2l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc3hk c3h_src c3h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc3lk c3l_src c3l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc4hk c4h_src c4h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc4lk c4l_src c4l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc5hk c5h_src c5h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc5lk c5l_src c5l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc6hk c6h_src c6h_train pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vc6lk c6l_src c6l_train pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vf1k  f1_src  f1_train  pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vf2k  f2_src  f2_train  pwl(0 0 4004n 0 4005n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
vf3k  f3_src  f3_train  pwl(0 0 4804n 0 4805n {vdd} 5604n {vdd} 5605n 0 6404n 0 6405n {vdd})
rc1h  c1h_src c1h 50
rc1l  c1l_src c1l 50
rc2h  c2h_src c2h 50
rc2l  c2l_src c2l 50
rc3h  c3h_src c3h 50
rc3l  c3l_src c3l 50
rc4h  c4h_src c4h 50
rc4l  c4l_src c4l 50
rc5h  c5h_src c5h 50
rc5l  c5l_src c5l 50
rc6h  c6h_src c6h 50
rc6l  c6l_src c6l 50
rf1   f1_src  f1  50
rf2   f2_src  f2  50
rf3   f3_src  f3  50

xlogic clk pd reset c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l f1 f2 f3
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 alecs_logic

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
cl7  code7 0 20f
cl6  code6 0 20f
cl5  code5 0 20f
cl4  code4 0 20f
cl3  code3 0 20f
cl2  code2 0 20f
cl1  code1 0 20f
cl0  code0 0 20f
clv  valid 0 20f

.control
set num_threads=1
save vdd clk pd reset code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 0.1n 7400n 0 1n

* Measure results go to /dev/null because their printed form would read as
* figures. Every result starts at -1, where a measure that does not run leaves it.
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
* Expected codes
* ------------------------------------------------------------------------------
* code of sample n = 64 s1 + 32 s2 + 16 s3 + 8 s4 + 4 s5 + 2 s6 + t, with
* s = ch + cl and t = f1 + f2 + f3 from the table above
compose expected values 255 198 107 75 80 147 222 117 59 98 195 138 173 53 42 213 218 89 101 36 173 228 137 17 116 191 156 131 89 32 239
compose segment_reads values 45 46 47 48 49 53 54 55 56 57 61 62 63 64 65 69 70 71 72 73
compose segment_codes values 128 128 128 128 128 255 255 255 255 255 0 0 0 0 0 127 127 127 127 127
let latency = 5

* reads taken while reset or pd is held by the synchroniser, then the reads
* with valid codes: release at the clk edge of 400 ns and 2400 ns
compose held_reads values 0 1 2 3 20 21 22 23
compose valid_reads values 9 10 11 12 13 14 15 16 17 18 19 29 30 31 32 33 34 35
compose invalid_reads values 4 5 6 7 8 24 25 26 27 28

* ------------------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------------------
set bits = ( code7 code6 code5 code4 code3 code2 code1 code0 )
let reads = 74
let code = 0*vector(74) - 1
let flag = 0*vector(74) - 1
let unknown = 0*vector(74)
let j = 0
while j < reads
  let when = 100e-9*j + 60e-9
  let value = 0
  let weight = 128
  foreach bit $bits
    let level = -1
    meas tran level find v($bit) at=$&when > /dev/null
    if level < -0.5
      echo "check measures FAIL ($bit at read $&j did not run)"
      quit 1
    end
    if level > vlo and level < vhi
      let unknown[j] = unknown[j] + 1
    end
    let value = value + weight*(level gt vh)
    let weight = weight/2
  end
  let level = -1
  meas tran level find v(valid) at=$&when > /dev/null
  if level < -0.5
    echo "check measures FAIL (valid at read $&j did not run)"
    quit 1
  end
  if level > vlo and level < vhi
    let unknown[j] = unknown[j] + 1
  end
  let code[j] = value
  let flag[j] = level gt vh
  let j = j + 1
end

let t_valid1 = -1
let t_valid2 = -1
let t_drop = -1
meas tran t_valid1 when v(valid)=vh rise=1 > /dev/null
meas tran t_valid2 when v(valid)=vh rise=2 > /dev/null
meas tran t_drop   when v(valid)=vh fall=1 > /dev/null
if t_valid1 < 0 or t_valid2 < 0 or t_drop < 0
  echo "check measures FAIL (a valid edge is missing)"
  quit 1
end

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
let failures = 0

* no unknown level at any read, from the first one on
let total_unknown = mean(unknown)*length(unknown)
if total_unknown eq 0
  echo "check unknown_levels 0 ok"
else
  echo "check unknown_levels $&total_unknown FAIL"
  let failures = failures + 1
end

* code and valid cleared while reset or pd is held
let misses = 0
let k = 0
while k < length(held_reads)
  let j = held_reads[k]
  let c = code[j]
  let f = flag[j]
  if c ne 0 or f ne 0
    echo "check held read $&j code $&c valid $&f FAIL (0 0 expected)"
    let misses = misses + 1
  end
  let k = k + 1
end
if misses eq 0
  echo "check held_reads code 0 and valid 0 ok"
else
  let failures = failures + 1
end

* valid low while the pipeline flushes
let misses = 0
let k = 0
while k < length(invalid_reads)
  let j = invalid_reads[k]
  let f = flag[j]
  if f ne 0
    echo "check flush read $&j valid $&f FAIL (0 expected)"
    let misses = misses + 1
  end
  let k = k + 1
end
if misses eq 0
  echo "check flush_reads valid 0 ok"
else
  let failures = failures + 1
end

* every valid code against its sample
let misses = 0
let k = 0
while k < length(valid_reads)
  let j = valid_reads[k]
  let sample = j - latency
  let c = code[j]
  let f = flag[j]
  let e = expected[sample]
  if c eq e and f eq 1
    echo "check read $&j sample $&sample code $&c ok"
  else
    echo "check read $&j sample $&sample code $&c valid $&f FAIL (code $&e valid 1 expected)"
    let misses = misses + 1
  end
  let k = k + 1
end
if misses > 0
  let failures = failures + 1
end

* constant patterns: mid-scale, both ends, and mid-scale less one through the
* redundancy (stage 1 low, every later stage high)
let misses = 0
let k = 0
while k < length(segment_reads)
  let j = segment_reads[k]
  let c = code[j]
  let f = flag[j]
  let e = segment_codes[k]
  if c eq e and f eq 1
    echo "check read $&j pattern code $&c ok"
  else
    echo "check read $&j pattern code $&c valid $&f FAIL (code $&e valid 1 expected)"
    let misses = misses + 1
  end
  let k = k + 1
end
if misses > 0
  let failures = failures + 1
end

* valid edges: up on the fifth rising edge after each release, down at once on
* pd, each 2 ns (the d_cosim output delay) plus the bridge after its cause
let rise1 = floor(1e11*(t_valid1 - 900.5e-9) + 0.5)/100
let rise2 = floor(1e11*(t_valid2 - 2900.5e-9) + 0.5)/100
let drop = floor(1e11*(t_drop - 2050.5e-9) + 0.5)/100
if rise1 > 2 and rise1 < 3
  echo "check valid_after_reset $&rise1 ns after clk ok"
else
  echo "check valid_after_reset $&rise1 ns after the clk edge at 900 ns FAIL (2 to 3 ns)"
  let failures = failures + 1
end
if rise2 > 2 and rise2 < 3
  echo "check valid_after_pd $&rise2 ns after clk ok"
else
  echo "check valid_after_pd $&rise2 ns after the clk edge at 2900 ns FAIL (2 to 3 ns)"
  let failures = failures + 1
end
if drop > 2 and drop < 3
  echo "check valid_drop_on_pd $&drop ns after pd ok"
else
  echo "check valid_drop_on_pd $&drop ns after pd FAIL (2 to 3 ns)"
  let failures = failures + 1
end

echo "failed_checks = $&failures"
if failures > 0
  echo "logic cosim check: $&failures checks failed"
  quit 1
end
echo "logic cosim check: every check passed"
.endc
.end
