refbuf_loops: loop gain and phase margin of the ladder loop and of each buffer
* ==============================================================================
* refbuf_loops.sp  ladder and buffer loop margins of the reference buffer
* ==============================================================================
* Four copies of the reference buffer are built from its own subcircuits, as
* refbuf joins them, and each has one loop broken: the ladder loop between
* tap 12 (y) and the sense input of its opamp (x), and each buffer loop
* between its output (y) and the gate of its feedback input (x). The output
* keeps its decoupling and series resistor, and every observation pin has
* its 10 pF, so the decoupling's corner is that of the run. Both of
* Middlebrook's injections are used, so the loading across each break is
* exact, and the series source closes every loop at DC.
*
* The copy subcircuit must join the blocks exactly as refbuf does, so a
* whole refbuf runs beside the copies and every copy must hold its levels.

vsupply  vdd      0      {vdd}
vbgs     vbg_src  0      1.2
vpd      pd       0      0

.subckt refbuf_copy vbg pd pinp pinn pinm vdd vss ladder_x ladder_y
+ refp_x refp_y cm_x cm_y refn_x refn_y
xbias    pd pdb pb nb vdd vss refbuf_bias
xladder  vbg ladder_x ladder_y tap13 tap9 tap5 nb pdb vdd vss refbuf_ladder
xbufp    tap13 refp_x refp_y pinp nb pd pdb vdd vss refbuf_amp_p
xbufm    tap9  cm_x   cm_y   pinm nb pd pdb vdd vss refbuf_amp_p
xbufn    tap5  refn_x refn_y pinn pb pd vdd vss refbuf_amp_n
.ends refbuf_copy

* ------------------------------------------------------------------------------
* Copies, one loop broken in each
* ------------------------------------------------------------------------------
rbgl     vbg_src  vbgl   10k
xl       vbgl pd lpinp lpinn lpinm vdd 0 lx ly lp lp lm lm ln ln refbuf_copy
vzl      ly lx dc 0 ac 1
izl      0  lx dc 0 ac 0

rbgp     vbg_src  vbgp   10k
xp       vbgp pd ppinp ppinn ppinm vdd 0 pl pl px py pm pm pn pn refbuf_copy
vzp      py px dc 0 ac 1
izp      0  px dc 0 ac 0

rbgm     vbg_src  vbgm   10k
xm       vbgm pd mpinp mpinn mpinm vdd 0 ml ml mp mp mx my mn mn refbuf_copy
vzm      my mx dc 0 ac 1
izm      0  mx dc 0 ac 0

rbgn     vbg_src  vbgn   10k
xn       vbgn pd npinp npinn npinm vdd 0 nl nl np np nm nm nx ny refbuf_copy
vzn      ny nx dc 0 ac 1
izn      0  nx dc 0 ac 0

* the whole buffer, for its levels
rbgw     vbg_src  vbgw   10k
xw       vbgw pd wrefp wrefn wcm wpinp wpinn wpinm vdd 0 refbuf

* observation pins
cpin1    lpinp 0 10p
cpin2    lpinn 0 10p
cpin3    lpinm 0 10p
cpin4    ppinp 0 10p
cpin5    ppinn 0 10p
cpin6    ppinm 0 10p
cpin7    mpinp 0 10p
cpin8    mpinn 0 10p
cpin9    mpinm 0 10p
cpin10   npinp 0 10p
cpin11   npinn 0 10p
cpin12   npinm 0 10p
cpin13   wpinp 0 10p
cpin14   wpinn 0 10p
cpin15   wpinm 0 10p

.control
set num_threads=1
save lx ly px py mx my nx ny wrefp wrefn wcm xw.tap12 vzl#branch vzp#branch vzm#branch vzn#branch

* ------------------------------------------------------------------------------
* Injections
* ------------------------------------------------------------------------------
* voltage injection first, then current injection
op
let apart = vector(4)
let apart[0] = abs(v(py) - v(wrefp))
let apart[1] = abs(v(ny) - v(wrefn))
let apart[2] = abs(v(my) - v(wcm))
let apart[3] = abs(v(ly) - v(xw.tap12))
if vecmax(apart) > 0.1m
  echo "refbuf_loops: a copy lies $&apart V from the whole buffer"
  quit 1
end
ac dec 40 10 10g
alter vzl acmag = 0
alter vzp acmag = 0
alter vzm acmag = 0
alter vzn acmag = 0
alter izl acmag = 1
alter izp acmag = 1
alter izm acmag = 1
alter izn acmag = 1
ac dec 40 10 10g

* ------------------------------------------------------------------------------
* Loop gains and margins
* ------------------------------------------------------------------------------
let failed = 0
let margins = vector(4)
let index = 0
foreach loop l p m n
  let tv = -ac1.v({$loop}y) / ac1.v({$loop}x)
  let ti = -i(vz{$loop}) / (i(vz{$loop}) + 1)
  let gain = (tv*ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let crossing = -1
  let at_crossing = -1e9
  meas ac crossing when gain_db=0 cross=last
  if crossing > 0
    meas ac at_crossing find phase at=$&crossing
  end
  let low = gain_db[0]
  if crossing < 0 or at_crossing < -1e8 or low < 20
    echo "refbuf_loops: loop $loop has no crossover or too little gain"
    let failed = 1
  else
    let margins[index] = 180 + at_crossing
    let margin = margins[index]
    echo "loop $loop: $&low dB at 10 Hz, crossover $&crossing Hz, margin $&margin deg"
  end
  let index = index + 1
end
if failed > 0
  quit 1
end
let ladder_margin_deg = margins[0]
let refp_margin_deg = margins[1]
let cm_margin_deg = margins[2]
let refn_margin_deg = margins[3]
echo "ladder_margin_deg = $&ladder_margin_deg"
echo "refp_margin_deg = $&refp_margin_deg"
echo "refn_margin_deg = $&refn_margin_deg"
echo "cm_margin_deg = $&cm_margin_deg"
quit 0
.endc
.end
