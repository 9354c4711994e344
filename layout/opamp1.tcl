# ==============================================================================
# opamp1.tcl  stage-1 opamp layout
# ==============================================================================
cellname rename (UNNAMED) opamp1
load opamp1
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# square centred on (x, y) with half sides hx and hy
proc pad {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# via1 with its m1 surround along a strip (v) or along a bar (h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { pad m1 $x $y 0.13 0.16 } else { pad m1 $x $y 0.16 0.13 }
    pad m2   $x $y 0.16 0.13
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2   $x $y 0.185 0.14
    pad m3   $x $y 0.165
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3   $x $y 0.16 0.19
    pad m4   $x $y 0.165
    pad via3 $x $y 0.16
}

# m1 up to m4, with m3 and m4 pads large enough on their own
proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
    pad m3 $x $y 0.25
    via3 $x $y
    pad m4 $x $y 0.25
}

# m1 up to m3
proc drop {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

proc vwire {x y1 y2 {layer m3} {width 0.4}} {
    rect $layer [expr {$x-$width/2}] $y1 [expr {$x+$width/2}] $y2
}

proc hwire {y x1 x2 {layer m2} {width 0.3}} {
    rect $layer $x1 [expr {$y-$width/2}] $x2 [expr {$y+$width/2}]
}

# m3 wire with a via2 on each listed m2 track
proc trunk {x y1 y2 args} {
    vwire $x $y1 $y2
    foreach y $args { via2 $x $y }
}

proc tap {type xa y1 xb y2} {
    set x1 [expr {min($xa,$xb)}]
    set x2 [expr {max($xa,$xb)}]
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 $y1 $x2 $y2
    foreach {layer inset} [list $contact 0.12 li 0.04 mcon 0.12 m1 0.06] {
        rect $layer [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# generated device centred on (x, y)
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set b [box values]
    set hx [expr {([lindex $b 2]-[lindex $b 0])/2}]
    set hy [expr {([lindex $b 3]-[lindex $b 1])/2}]
    move to [expr {round($x*200)-$hx}]i [expr {round($y*200)-$hy}]i
    select clear
}

proc mim {name w x y flip} {
    place $name cap_mim_m3_1 $x $y w $w l $w
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# ------------------------------------------------------------------------------
# Transistor units and tracks
# ------------------------------------------------------------------------------
# A unit is one generated MOS with its source and drain strips recorded by
# net. Both gate ends get an m1 bar over the poly contacts, which reaches the
# gate track level of the row: reach is half the tallest width in the row, or
# a pair for the top and bottom bars.
proc unit {name device w l nf x y reach nets gate} {
    place $name $device $x $y w $w l $l nf $nf guard 0
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l+0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x+($k-$nf/2.0)*$pitch}]
        lappend ::strips([lindex $nets $k]) [list $sx [expr {$y-$w/2}] [expr {$y+$w/2}]]
    }
    set half [expr {($nf-1)/2.0*$pitch+max($l/2-0.02, 0.145)}]
    lassign $reach top bottom
    if {$bottom eq ""} { set bottom $top }
    foreach side {1 -1} end [list $top $bottom] {
        bar $gate [expr {$x-$half}] [expr {$y+$side*($w/2+0.16)}] \
                  [expr {$x+$half}] [expr {$y+$side*(max($end,$w/2)+0.48)}]
    }
}

# m1 gate bar, or a stub that carries one to a lower track
proc bar {net x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    lappend ::bars($net) [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# m2 track with a via1 on every strip and bar of its net that it crosses
proc track {net y xa xb} {
    set x1 [expr {min($xa,$xb)}]
    set x2 [expr {max($xa,$xb)}]
    hwire $y $x1 $x2
    if {[info exists ::strips($net)]} {
        foreach s $::strips($net) {
            lassign $s sx ylo yhi
            if {$sx >= $x1 && $sx <= $x2 && $y >= $ylo+0.16 && $y <= $yhi-0.16} { via1 $sx $y v }
        }
    }
    if {[info exists ::bars($net)]} {
        foreach b $::bars($net) {
            lassign $b bx1 ylo bx2 yhi
            if {$y < $ylo+0.13 || $y > $yhi-0.13 || $bx2 < $x1 || $bx1 > $x2} continue
            via1 [expr {min(max(($bx1+$bx2)/2, $x1+0.16), $x2-0.16)}] $y h
        }
    }
}

# ------------------------------------------------------------------------------
# Row A: input pair, tail and bias sinks
# ------------------------------------------------------------------------------
# The pair is ABBA with a dummy at each end, between the two tail halves. Its
# top gate bars stay short, so that the ibias track keeps clear of them.
set yA 3.5
foreach side {-1 1} {
    set s [expr {$side < 0 ? "l" : "r"}]
    unit dummy$s nfet_01v8_lvt 4 0.3 2 [expr {$side*4.675}]  $yA {0 2}   {vss vss vss}   vss
    unit xinp$s  nfet_01v8_lvt 4 0.3 2 [expr {$side*2.805}]  $yA {0 2}   {tail foldn tail} inp
    unit xinn$s  nfet_01v8_lvt 4 0.3 2 [expr {$side*0.935}]  $yA {0 2}   {tail foldp tail} inn
    unit xtail$s nfet_01v8     4 1   8 [expr {$side*12.105}] $yA {2.6 2} \
        {vss tail vss tail vss tail vss tail vss} ibias
}
unit xbpn nfet_01v8 4 1 2 -19.245 $yA {2.6 2} {vss vbp vss}   ibias
unit xbcn nfet_01v8 4 1 1 -21.87  $yA {2.6 2} {vss vbc}       ibias
unit xbn  nfet_01v8 4 1 2  19.245 $yA {2.6 2} {vss ibias vss} ibias

# inn bars reach a second track below the inp track
foreach x {-0.935 0.935} {
    bar inn [expr {$x-0.16}] [expr {$yA-3.11}] [expr {$x+0.16}] [expr {$yA-2.3}]
}

track tail  [expr {$yA+1.2}]  -16.2  16.2
track foldn [expr {$yA+0.3}]  -2.97  2.97
track foldp [expr {$yA-0.6}]  -1.45  1.45
track vss   [expr {$yA-1.5}]  -22.7  20.7
track vbc   [expr {$yA+0.3}]  -21.4 -14.1
track vbp   [expr {$yA-0.6}]  -19.4 -12.1
track inp   [expr {$yA-2.32}] -3.25  3.25
track inn   [expr {$yA-2.95}] -1.1   1.1
track ibias [expr {$yA+2.92}] -22.2  20.1

# dummies joined to taps beside them
foreach side {-1 1} {
    set x [expr {$side*4.675}]
    foreach end {1 -1} {
        rect m1 [expr {$x-0.705*$side}] [expr {$yA+$end*1.8}] [expr {$x+1.4*$side}] [expr {$yA+$end*2.48}]
    }
    tap psd [expr {$x+$side*1.1}] [expr {$yA-2.5}] [expr {$x+$side*1.6}] [expr {$yA+2.5}]
}

# bias input diode
rect m1 [expr {19.245-0.115}] [expr {$yA+1.9}] [expr {19.245+0.115}] [expr {$yA+2.2}]

tap psd -20.2 [expr {$yA+3.3}] 20.2 [expr {$yA+3.8}]

# ------------------------------------------------------------------------------
# Row B: cross-coupled load, first-stage reset, second-stage sinks
# ------------------------------------------------------------------------------
# The load is ABBA on each side (xx xd xd xx), the sides mirrored, and the
# reset switch sits between them.
set yB [expr {$yA+7.4}]
set sink {vss outp vss outp vss outp vss outp vss}
unit xs2p nfet_01v8 5 1 8 -14.64 $yB 2.5 $sink firstn
unit xs2n nfet_01v8 5 1 8  14.64 $yB 2.5 [string map {outp outn} $sink] firstp
foreach {name w x gate} {xxn_a 1.35 -7.945 firstp  xdn_a 1.65 -6.015 firstn
                         xdn_b 1.65 -4.085 firstn  xxn_b 1.35 -2.155 firstp} {
    unit $name nfet_01v8 $w 1 1 $x $yB 2.5 {vss firstn} $gate
    unit [string map {xn xp dn dp} $name] nfet_01v8 $w 1 1 [expr {-$x}] $yB 2.5 {firstp vss} \
        [string map {firstp firstn firstn firstp} $gate]
}
unit xrs1 nfet_01v8_lvt 2 0.15 1 0 $yB 2.5 {firstn firstp} rst

track vss    [expr {$yB+0.35}] -19.9  19.9
track vss    [expr {$yB+1.6}]  -19.9  -9.4
track vss    [expr {$yB+1.6}]   9.4   19.9
track outp   [expr {$yB-0.35}] -20.1  -9.4
track outp   [expr {$yB-1.6}]  -20.1  -9.4
track outn   [expr {$yB-0.35}]  9.4   20.1
track outn   [expr {$yB-1.6}]   9.4   20.1
track firstn [expr {$yB-0.35}] -8.8   -1.3
track firstp [expr {$yB-0.35}]  1.3    8.8
track firstn [expr {$yB+2.82}] -22.2   8.45
track firstp [expr {$yB-2.82}] -8.45  22.2

# reset switch: drains to the inner load drains on m1, gate up to its column
foreach side {-1 1} {
    rect m1 [expr {$side*0.22}] [expr {$yB-0.04}] [expr {$side*1.51}] [expr {$yB+0.19}]
}
rect m1 -0.16 [expr {$yB+2.9}] 0.16 [expr {$yB+3.61}]
via1 0 [expr {$yB+3.45}] h

# load gates to load drains
foreach {x ya yb} [list -4.9 [expr {$yB-0.35}] [expr {$yB+2.82}]  4.9 [expr {$yB-2.82}] [expr {$yB-0.35}]] {
    trunk $x $ya $yb $ya $yb
}

# Miller zero resistors
place xrzp res_high_po_0p69 -21.9 $yB w 1 l 2 wmax 1
place xrzn res_high_po_0p69  21.9 $yB w 1 l 2 wmax 1
via1 -21.9 [expr {$yB+2.82}] v
via1  21.9 [expr {$yB-2.82}] v
drop -22.1 [expr {$yB-2.0}]
drop  22.1 [expr {$yB+2.0}]

tap psd -20.2 [expr {$yB+3.8}] 20.2 [expr {$yB+4.3}]

# ------------------------------------------------------------------------------
# Row P: folding sources, cascodes and second-stage loads
# ------------------------------------------------------------------------------
# The folding sources are interdigitated as ABAB... around their bias diode,
# so that the halves mirror onto each other. The diode is one finger of about
# the folding source finger width: drawn as 2.5 um fingers, its narrow-width
# shift moved the folding current enough to cost 10 degrees of phase margin.
# The two load devices of each output are drawn as one.
set yP    [expr {$yB+12.7}]
set xcas  11.775
set xload 18.415
unit xbp pfet_01v8_lvt 10 1 1 0 $yP 6.25 {vdd vbp} vbp
rect m1 0.4 [expr {$yP-5.3}] 0.76 [expr {$yP-4.8}]
for {set k 1} {$k <= 5} {incr k} {
    foreach side {-1 1} {
        set fold [expr {($k % 2) == ($side < 0) ? "foldn" : "foldp"}]
        set nets [expr {$side < 0 ? [list vdd $fold] : [list $fold vdd]}]
        unit xtop[expr {$side < 0 ? "l" : "r"}]$k pfet_01v8_lvt 11 1 1 [expr {$side*1.93*$k}] $yP 6.25 $nets vbp
    }
}
set load {vdd outp vdd outp vdd outp vdd outp vdd}
unit xcasn pfet_01v8_lvt 5    0.5 2 -$xcas  $yP 6.25 {firstn foldn firstn} vbc
unit xcasp pfet_01v8_lvt 5    0.5 2  $xcas  $yP 6.25 {firstp foldp firstp} vbc
unit xlp   pfet_01v8_lvt 12.5 1   8 -$xload $yP 6.25 $load cmc
unit xln   pfet_01v8_lvt 12.5 1   8  $xload $yP 6.25 [string map {outp outn} $load] cmc

# cascode gates reach a second track below the folding source gates
foreach x [list -$xcas $xcas] {
    bar vbc [expr {$x-0.16}] [expr {$yP-7.33}] [expr {$x+0.16}] [expr {$yP-6.6}]
}

track vdd    [expr {$yP+4.0}]  -24.0  24.0
track vdd    [expr {$yP+5.0}]  -24.0  24.0
track vdd    [expr {$yP-5.0}]  -24.0  24.0
track foldn  [expr {$yP+1.2}]  [expr {-$xcas-0.16}] 7.8
track foldp  [expr {$yP+0.2}]  -7.8 [expr {$xcas+0.16}]
track outp   [expr {$yP-1.8}]  -23.7 -13.1
track outp   [expr {$yP-3.5}]  -23.7 -13.1
track outn   [expr {$yP-1.8}]   13.1  23.7
track outn   [expr {$yP-3.5}]   13.1  23.7
track firstn [expr {$yP-1.8}]  [expr {-$xcas-0.95}] [expr {-$xcas+0.95}]
track firstp [expr {$yP-1.8}]  [expr {$xcas-0.95}] [expr {$xcas+0.95}]
track cmc    [expr {$yP+6.57}] -23.6  23.6
track vbp    [expr {$yP-6.57}] -12.5  10.3
track vbc    [expr {$yP-7.17}] -14.5  [expr {$xcas+0.16}]

rect nwell -24.7 [expr {$yP-8.21}] 24.7 [expr {$yP+7.58}]
tap nsd -24.3 [expr {$yP-8.03}] 24.3 [expr {$yP-7.53}]
tap nsd -24.3 [expr {$yP+6.9}]  24.3 [expr {$yP+7.4}]

# ------------------------------------------------------------------------------
# Vertical wiring of rows A to P
# ------------------------------------------------------------------------------
trunk -1.2   [expr {$yA+0.3}]  [expr {$yP+1.2}]  [expr {$yA+0.3}]  [expr {$yP+1.2}]
trunk  1.2   [expr {$yA-0.6}]  [expr {$yP+0.2}]  [expr {$yA-0.6}]  [expr {$yP+0.2}]
trunk -11.2  [expr {$yB+2.82}] [expr {$yP-1.8}]  [expr {$yB+2.82}] [expr {$yP-1.8}]
trunk  11.2  [expr {$yB-2.82}] [expr {$yP-1.8}]  [expr {$yB-2.82}] [expr {$yP-1.8}]
trunk -12.3  [expr {$yA-0.6}]  [expr {$yP-6.57}] [expr {$yA-0.6}]  [expr {$yP-6.57}]
trunk -14.28 [expr {$yA+0.3}]  [expr {$yP-7.17}] [expr {$yA+0.3}]  [expr {$yP-7.17}]
foreach side {-1 1} {
    set x [expr {$side*23.9}]
    trunk $x [expr {$yP-7.78}] [expr {$yP+7.15}] [expr {$yP-5.0}] [expr {$yP+5.0}]
    drop $x [expr {$yP-7.78}]
    drop $x [expr {$yP+7.15}]
    set x [expr {$side*8.0}]
    trunk $x [expr {$yA-1.5}] [expr {$yB+4.05}] [expr {$yA-1.5}] [expr {$yB+0.35}]
    drop $x [expr {$yA+3.55}]
    drop $x [expr {$yB+4.05}]
}

# ------------------------------------------------------------------------------
# CMFB switches
# ------------------------------------------------------------------------------
# Each side has its switches in one row under its two capacitors, their gates
# on stubs down to the control bus. The middle pfets sit in the well of row P.
array set bus [list vbp  [expr {$yP+7.9}] vcm [expr {$yP+8.4}] pdx [expr {$yP+8.9}] \
                    ampb [expr {$yP+9.4}] amp [expr {$yP+9.9}]]
set yN [expr {$yP+11.3}]
set yv [expr {$yN-0.25}]
foreach side {-1 1} {
    set s   [expr {$side < 0 ? "p" : "n"}]
    set out out$s
    foreach {name w x nets gate} [list \
            xpo$s 2    20.5  [list vcm $out]    pdx \
            xao$s 1    19.27 [list $out ro$s]   amp \
            xro$s 1    18.04 [list ro$s vcm]    ampb \
            xrc$s 0.84 15.5  [list vbp rc$s]    ampb \
            xac$s 0.84 14.27 [list rc$s cmc]    amp] {
        set x [expr {$side*$x}]
        unit $name nfet_01v8_lvt $w 0.15 1 $x $yN 1.0 [expr {$side < 0 ? $nets : [lreverse $nets]}] $gate
        bar $gate [expr {$x-0.145}] [expr {$bus($gate)-0.16}] [expr {$x+0.145}] [expr {$yN-$w/2.0-0.2}]
    }

    # neighbours that share a net bridged on m1
    foreach {xa xb} {20.28 19.49  19.05 18.26  15.28 14.49} {
        rect m1 [expr {$side*$xa}] [expr {$yN-0.38}] [expr {$side*$xb}] [expr {$yN-0.12}]
    }
    drop  [expr {$side*19.885}] $yv h
    stack [expr {$side*18.655}] $yv h
    drop  [expr {$side*14.885}] $yv h
    drop  [expr {$side*15.72}]  $yv
    drop  [expr {$side*14.05}]  $yv

    track vcm [expr {$yN+0.22}] [expr {$side*20.85}] [expr {$side*17.1}]
    trunk [expr {$side*17.3}]  $bus(vcm) [expr {$yN+0.22}] $bus(vcm) [expr {$yN+0.22}]
    trunk [expr {$side*15.72}] $bus(vbp) $yv $bus(vbp)

    # output from row B to its bridge here, then on m4
    trunk [expr {$side*19.885}] [expr {$yB-1.6}] $yv \
        [expr {$yB-1.6}] [expr {$yB-0.35}] [expr {$yP-3.5}] [expr {$yP-1.8}]
    via3 [expr {$side*19.885}] $yv

    # cmc from the load gates
    trunk [expr {$side*12.5}] [expr {$yP+6.57}] [expr {$yN+2.0}] [expr {$yP+6.57}]
    rect m3 [expr {$side*14.05}] [expr {$yv-0.2}] [expr {$side*12.5}] [expr {$yv+0.2}]

    tap psd [expr {$side*21.0}] [expr {$yN+1.66}] [expr {$side*13.8}] [expr {$yN+2.16}]
}

unit xapp pfet_01v8_lvt 2 0.35 1 -5.57  $yN {0 1.25} {rop outp} ampb
unit xapn pfet_01v8_lvt 2 0.35 1  5.57  $yN {0 1.25} {outn ron} ampb
unit xbc  pfet_01v8_lvt 1 1    1 -3.915 $yN {0 1.25} {vdd vbc}  vbc
foreach x {-5.57 5.57} {
    bar ampb [expr {$x-0.16}] [expr {$bus(ampb)-0.16}] [expr {$x+0.16}] [expr {$yN-1.6}]
}
rect m1 -3.5 [expr {$yN-1.0}] -3.155 [expr {$yN-0.4}]
rect nwell -6.6 [expr {$yP+7.0}] 6.6 [expr {$yN+1.75}]
track vdd [expr {$yN+0.3}] -4.75 -1.75
trunk -1.95 [expr {$yP+7.15}] [expr {$yN+0.3}] [expr {$yN+0.3}]
drop -1.95 [expr {$yP+7.15}]
trunk -3.27 [expr {$yP-7.17}] [expr {$yN-0.3}] [expr {$yP-7.17}]
drop -3.27 [expr {$yN-0.3}]

# rop and ron on m4 to the refresh capacitors
foreach side {-1 1} {
    stack [expr {$side*5.89}] [expr {$yN+0.45}]
    rect m4 [expr {$side*5.64}] [expr {$yN+0.6}] [expr {$side*18.655}] [expr {$yN+1.0}]
    stack [expr {$side*5.25}] [expr {$yN-0.45}]
}

# ------------------------------------------------------------------------------
# CMFB capacitors, output reset and preset
# ------------------------------------------------------------------------------
# Capacitors on the left are flipped, so that every bottom plate contact faces
# outwards and the middle stays clear for the top plates. The output reset is
# two halves in parallel, to keep the row low.
set yK [expr {$yN+4.5}]
foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    mim xc1$s 4.85 [expr {$side*10.0}]  $yK [expr {$side < 0}]
    mim xc2$s 4.85 [expr {$side*18.11}] $yK [expr {$side < 0}]
    rect m4 [expr {$side*18.655-0.2}] [expr {$yN-0.25}] [expr {$side*18.655+0.2}] [expr {$yK-1.5}]
    vwire [expr {$side*14.885}] [expr {$yN-0.25}] [expr {$yK-2.0}]
    vwire [expr {$side*12.5}]   [expr {$yN+1.9}]  [expr {$yK-2.0}]
}

unit xrs2a nfet_01v8_lvt 2 0.15 1 -2.6  $yK 1.0 {outp outn} rst
unit xrs2b nfet_01v8_lvt 2 0.15 1 -1.4  $yK 1.0 {outp outn} rst
unit xpc   nfet_01v8_lvt 1 0.15 1  2.22 $yK 1.0 {vbp cmc}   pdx
tap psd -4.6 [expr {$yK-1.5}] -4.1 [expr {$yK+1.5}]

# outputs on m4 to the sense capacitor top plates
foreach x {-2.82 -1.62} { stack $x [expr {$yK+0.55}] }
foreach x {-2.38 -1.18} { stack $x [expr {$yK-0.55}] }
rect m4 -7.2  [expr {$yK+0.35}] -1.62 [expr {$yK+0.75}]
rect m4 -2.38 [expr {$yK-0.75}]  7.2  [expr {$yK-0.35}]
foreach side {-1 1} {
    set x [expr {$side*5.1}]
    set y [expr {$yK-$side*0.55}]
    rect m4 [expr {$x-0.2}] [expr {$yN-0.45}] [expr {$x+0.2}] $y
    rect m4 $x [expr {$y-0.2}] [expr {$side*7.2}] [expr {$y+0.2}]
}

# preset: vbp and cmc on m3, gates through m2 to their columns
drop 2.0  [expr {$yK-0.34}]
drop 2.44 [expr {$yK+0.34}]
rect m3 2.3 [expr {$yK+0.2}] 6.8 [expr {$yK+0.6}]
trunk 2.0 [expr {$yP-6.57}] [expr {$yK-0.34}] [expr {$yP-6.57}] $bus(vbp)
trunk 3.5 $bus(pdx) [expr {$yK-1.32}] $bus(pdx) [expr {$yK-1.32}]
hwire [expr {$yK-1.32}] 2.06 3.6
via1 2.22 [expr {$yK-1.32}] h

# reset gates to the rst column
trunk 0 [expr {$yB+3.45}] [expr {$yK-1.32}] [expr {$yB+3.45}] [expr {$yK-1.32}]
hwire [expr {$yK-1.32}] -2.76 0.1
via1 -2.6 [expr {$yK-1.32}] h
via1 -1.4 [expr {$yK-1.32}] h

# ------------------------------------------------------------------------------
# Miller capacitors
# ------------------------------------------------------------------------------
set yM [expr {$yK+14.49}]
mim xccp 20.85 -11.955 $yM 1
mim xccn 20.85  11.955 $yM 0
foreach side {-1 1} {
    # top plate from the output bridge, around the refresh capacitor
    set x [expr {$side*22.3}]
    rect m4 [expr {$side*19.685}] [expr {$yN-0.45}] [expr {$x+$side*0.2}] [expr {$yN-0.05}]
    rect m4 [expr {$x-0.2}] [expr {$yN-0.45}] [expr {$x+0.2}] [expr {$yM-9.0}]
    rect m4 $x [expr {$yM-9.4}] [expr {$side*21.0}] [expr {$yM-9.0}]

    # top plate to the sense capacitor, bottom plate to the zero resistor
    rect m4 [expr {$side*9.5-0.25}] [expr {$yK+2.0}] [expr {$side*9.5+0.25}] [expr {$yM-9.0}]
    vwire [expr {$side*22.1}] [expr {$yB+$side*2.0}] [expr {$yM-10.4}]
}

# ------------------------------------------------------------------------------
# Control bus and ports
# ------------------------------------------------------------------------------
track vbp  $bus(vbp)  -15.9 15.9
track vcm  $bus(vcm)  -17.5 17.5
track pdx  $bus(pdx)  -20.7 20.7
track ampb $bus(ampb) -18.3 18.3
track amp  $bus(amp)  -19.5 19.5

# rstb and pdxb have no load inside the block
pad m2 21.65 $bus(vcm)  0.25
pad m2 21.65 $bus(ampb) 0.25

pin inp   metal2  -3.0    [expr {$yA-2.32}]
pin inn   metal2   0.0    [expr {$yA-2.95}]
pin ibias metal2 -22.0    [expr {$yA+2.92}]
pin vss   metal1 -19.0    [expr {$yA+3.55}]
pin vdd   metal1 -23.0    [expr {$yP-7.78}]
pin outp  metal3 -19.885  $yB
pin outn  metal3  19.885  $yB
pin rst   metal3   0.0    [expr {$yB+5.0}]
pin vcm   metal2 -10.0    $bus(vcm)
pin pdx   metal2 -10.0    $bus(pdx)
pin ampb  metal2 -10.0    $bus(ampb)
pin amp   metal2 -10.0    $bus(amp)
pin rstb  metal2  21.65   $bus(vcm)
pin pdxb  metal2  21.65   $bus(ampb)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
save opamp1
gds write opamp1.gds
quit -noprompt
