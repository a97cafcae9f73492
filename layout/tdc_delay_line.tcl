# anktdc delay line, 34 units of a delay cell and its tap buffer (make layout; DELAY_LINE=slice for three)

# The hop from each unit's output to the next unit's input is drawn in the top cell, so the near
# dummy, whose input is tied to vss, drives nothing.

# ---------------------------------------------------------------------------------------------
# Device sizes in um, as in the schematic: SPICE w is the total width of ng fingers.
# A resize is an edit here; the placement below follows from these numbers.

set L      0.13   ;# gate length of every device
set NG     2      ;# fingers of each delay-cell device (the wiring is drawn for two)
set W_NIN  1.56   ;# delay cell XMN1..XMN4, input NMOS at the output
set W_NEN  8.74   ;# delay cell XEN1..XEN4, NMOS enable at vss
set W_PIN  2.36   ;# delay cell XMP1..XMP4, input PMOS at the output
set W_PEN  13.22  ;# delay cell XEP1..XEP4, PMOS enable at vdd
# tap buffer, one finger each: first inverter (n1 p1), t inverter (n2 p2),
# always-on pass gate (n3 p3), c inverter (n4 p4)
array set W_TAP {n1 0.6 p1 0.59 n2 0.6 p2 0.9 n3 0.3 p3 0.45 n4 0.6 p4 0.9}

# ---------------------------------------------------------------------------------------------
# Spacings of the floor plan in um (kit rules plus margin)

set G_STACK  0.9    ;# input device to enable device, diffusion to diffusion
set H_CHAN   1.0    ;# channel between NMOS and PMOS input devices (nwell edge in its middle)
set G_RAIL   0.35   ;# enable device diffusion to its supply rail
set W_RAIL   0.6    ;# supply rail width (metal1 over the tie diffusion)
set W_M3     0.24   ;# metal3 track width
set P_M3     0.45   ;# metal3 track pitch
set G_DIFF   0.23   ;# diffusion to diffusion between delay-cell columns

set mode full
if {[info exists env(DELAY_LINE)] && $env(DELAY_LINE) ne ""} {set mode $env(DELAY_LINE)}
if {$mode ni {full slice}} {error "DELAY_LINE must be full or slice, not $mode"}

# ---------------------------------------------------------------------------------------------
# Helpers: coordinates in um on the 5 nm grid

proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# width per finger, on the generator's 10 nm grid (it centres the diffusion on the gate)
proc finger {w ng} {return [format %.2f [expr {round(double($w) / $ng * 100.0) / 100.0}]]}

# via1 at (x, y); metal1 reaches 0.045 past the cut box along dir1, metal2 along y
proc via1 {x y {dir1 x}} {
    if {$dir1 eq "x"} {rect metal1 [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
    } else {rect metal1 [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]}
    rect metal2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# via2 at (x, y); metal2 reaches past it along y, metal3 along x
proc via2 {x y} {
    rect metal2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect metal3 [expr {$x-0.145}] [expr {$y-0.12}] [expr {$x+0.145}] [expr {$y+0.12}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# metal1 to metal3 at x: via2 at y on the metal3 track, via1 at y1 (default 0.22 below), one
# metal2 pad over both (wide enough for the metal2 area rule)
proc stack13 {x y {y1 ""}} {
    if {$y1 eq ""} {set y1 [expr {$y - 0.22}]}
    rect metal2 [expr {$x-0.15}] [expr {min($y, $y1)-0.145}] [expr {$x+0.15}] [expr {max($y, $y1)+0.145}]
    via1 $x $y1 x
    via2 $x $y
}

# Generated device: returns the cell name. topc/botc put the gate contacts above/below.
# The generator makes no new instance for a parameter set it has drawn before, so each set is
# generated once and its cell reused.
proc gendev {type w nf topc botc} {
    set key [list $type $w $nf $topc $botc]
    if {[info exists ::gencells($key)]} {return $::gencells($key)}
    box 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] [list w $w l $::L nf $nf m 1 guard 0 \
        topc $topc botc $botc conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    set inst gen[incr ::gencount]
    magic::gencell sg13g2::$type $inst {*}$p
    set cell [instance list celldef $inst]
    if {$cell eq ""} {error "the generator drew no $type for $key"}
    return [set ::gencells($key) $cell]
}
set gencount 0
# poly reaches 0.37 past the diffusion on a side with the gate contact, 0.18 on one without
proc ext {c} {return [expr {$c ? 0.37 : 0.18}]}
# place a generated device with its diffusion centred on (x, y)
proc place {cell topc botc x y} {
    set yo [expr {$y - ([ext $botc] - [ext $topc]) / 2.0}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $yo]
}

# ---------------------------------------------------------------------------------------------
# Derived sizes and floor plan (unit coordinates, origin at the unit's lower left)

if {$NG != 2} {error "the delay cell's wiring is drawn for two fingers (NG = 2)"}
if {$L >= 0.3} {error "gate contacts are drawn for L under 0.3 um"}
set wNI [finger $W_NIN $NG]
set wNE [finger $W_NEN $NG]
set wPI [finger $W_PIN $NG]
set wPE [finger $W_PEN $NG]
foreach {name w ng} [list W_NIN $W_NIN $NG W_NEN $W_NEN $NG W_PIN $W_PIN $NG W_PEN $W_PEN $NG] {
    set drawn [expr {[finger $w $ng] * $ng}]
    if {abs($drawn - $w) > 1e-6} {puts "note: $name = $w um is drawn as $ng x [finger $w $ng] = $drawn um (10 nm finger grid)"}
}
foreach k [array names W_TAP] {
    if {abs([finger $W_TAP($k) 1] - $W_TAP($k)) > 1e-6} {error "tap buffer width $k = $W_TAP($k) is off the 10 nm grid"}
}
# the output via of an input device sits on its middle contact; the enables' inner-node vias
# and the metal3 tracks over them need some height
foreach {name w min} [list W_NIN $wNI 0.38 W_PIN $wPI 0.38 W_NEN $wNE 0.6 W_PEN $wPE 0.6] {
    if {$w < $min} {error "$name: fingers under $min um are not drawn by this script"}
}
foreach k {n3 p3} {
    if {$W_TAP($k) < 0.3} {error "tap buffer $k under 0.3 um: the generator would draw a dogbone"}
}

set cgap  [expr {$L / 2.0 + 0.19}]        ;# gate centre to contact centre
set hx2   [expr {2 * $cgap + 0.15}]       ;# half width of a two-finger diffusion
set hx1   [expr {$cgap + 0.15}]           ;# half width of a one-finger diffusion
set pc2   [expr {2 * $cgap}]              ;# outer contact of a two-finger device
set slot  [expr {$pc2 - 0.06}]            ;# enable gate and inner-node vias, beside the middle contact
set P_TAP [expr {2 * $hx1 + 0.29}]        ;# pitch of the tap buffer's stages

# x: vss tie, vdd tie, input via, delay-cell columns, tap buffer stages
set x_ts   0.35
set x_td   0.80
set x_in   1.30
set c1     [expr {$x_in + 0.75}]
set p_col  [expr {2 * $hx2 + max($G_DIFF, 0.21)}]
for {set i 1} {$i <= 4} {incr i} {set col($i) [expr {$c1 + ($i - 1) * $p_col}]}
set x_tg   [expr {$col(4) + $hx2 + 0.24 + $hx1}]
set x_i4   [expr {$x_tg + $P_TAP}]
set x_i1   [expr {$x_tg + 2 * $P_TAP}]
set x_i2   [expr {$x_tg + 3 * $P_TAP}]
set PITCH  [expr {ceil(($x_i2 + $hx1 + 0.2) * 20.0) / 20.0}]

# y, bottom to top
set y_vss0 0.0
set yNE0   [expr {$W_RAIL + $G_RAIL}]
set yNE1   [expr {$yNE0 + $wNE}]
set yNI0   [expr {$yNE1 + $G_STACK}]
set yNI1   [expr {$yNI0 + $wNI}]
set yPI0   [expr {$yNI1 + $H_CHAN}]
set yPI1   [expr {$yPI0 + $wPI}]
set yPE0   [expr {$yPI1 + $G_STACK}]
set yPE1   [expr {$yPE0 + $wPE}]
set y_vdd0 [expr {$yPE1 + $G_RAIL}]
set y_top  [expr {$y_vdd0 + $W_RAIL + 0.21}]
set y_o    [expr {($yNI1 + $yPI0) / 2.0}]    ;# metal3 track of the output, the hop and the input
set y_nw   $y_o                               ;# nwell edge
set y_pc   [expr {$y_o + 0.1}]                ;# tap buffer's inverter gate contacts
# metal3 tracks: over the NMOS enables en3, en4, vdd; over the PMOS enables en3_b, en4_b, vss
set trk(en3)   [expr {$yNE1 - 0.5}]
set trk(en4)   [expr {$trk(en3) - $P_M3}]
set trk(vddn)  [expr {$trk(en4) - $P_M3}]
set trk(en3_b) [expr {$yPE0 + 0.5}]
set trk(en4_b) [expr {$trk(en3_b) + $P_M3}]
set trk(vssp)  [expr {$trk(en4_b) + $P_M3}]
# gate of each leg's enables: legs 1 and 2 always on, 3 and 4 switched
array set ngate {1 vddn 2 vddn 3 en3 4 en4}
array set pgate {1 vssp 2 vssp 3 en3_b 4 en4_b}

# ---------------------------------------------------------------------------------------------
# Output folder

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain -directory $out *.mag] {file delete $f}
random seed 12345

# ---------------------------------------------------------------------------------------------
# Devices

load tdc_devgen
set dNE [gendev sg13_lv_nmos $wNE $NG 1 0]
set dNI [gendev sg13_lv_nmos $wNI $NG 1 0]
set dPI [gendev sg13_lv_pmos $wPI $NG 0 1]
set dPE [gendev sg13_lv_pmos $wPE $NG 0 1]
foreach k {1 2 4} {
    set dTN($k) [gendev sg13_lv_nmos $W_TAP(n$k) 1 0 0]
    set dTP($k) [gendev sg13_lv_pmos $W_TAP(p$k) 1 0 0]
}
set dTN(3) [gendev sg13_lv_nmos $W_TAP(n3) 1 0 1]
set dTP(3) [gendev sg13_lv_pmos $W_TAP(p3) 1 1 0]

# ---------------------------------------------------------------------------------------------
# The unit

load tdc_delay_unit
set P $PITCH

# wells, ties and rails
rect nwell 0 $y_nw $P $y_top
rect psd 0 [expr {$y_vss0 + 0.1}] $P [expr {$y_vss0 + $W_RAIL - 0.1}]
rect metal1 0 $y_vss0 $P [expr {$y_vss0 + $W_RAIL}]
rect psc [expr {$x_td + 0.3}] [expr {$y_vss0 + 0.17}] [expr {$P - 0.3}] [expr {$y_vss0 + $W_RAIL - 0.17}]
# the nwell must enclose the tie by 0.24 um at the line's ends too
rect nsd 0.3 [expr {$y_vdd0 + 0.1}] [expr {$P - 0.3}] [expr {$y_vdd0 + $W_RAIL - 0.1}]
rect metal1 0 $y_vdd0 $P [expr {$y_vdd0 + $W_RAIL}]
rect nsc [expr {$x_td + 0.3}] [expr {$y_vdd0 + 0.17}] [expr {$P - 0.37}] [expr {$y_vdd0 + $W_RAIL - 0.17}]
set y_vssm [expr {$y_vss0 + $W_RAIL / 2.0}]
set y_vddm [expr {$y_vdd0 + $W_RAIL / 2.0}]

# metal3 tracks along the array
foreach t [array names trk] {
    rect metal3 0 [expr {$trk($t) - $W_M3 / 2}] $P [expr {$trk($t) + $W_M3 / 2}]
}
# vss to the track over the PMOS enables, vdd to the track over the NMOS enables
via1 $x_ts $y_vssm y
via2 $x_ts $trk(vssp)
rect metal2 [expr {$x_ts - 0.1}] $y_vssm [expr {$x_ts + 0.1}] $trk(vssp)
via1 $x_td $y_vddm y
via2 $x_td $trk(vddn)
rect metal2 [expr {$x_td - 0.1}] $trk(vddn) [expr {$x_td + 0.1}] $y_vddm

# input: a metal1 strip along the NMOS input gates and one along the PMOS input gates, joined at
# the left end, where the metal3 pad takes the hop; the output track crosses no input metal
set in_x0 [expr {$x_in - 0.35}]
set y_inn [expr {$yNI1 + 0.14}]
set y_inp [expr {$yPI0 - 0.14}]
rect metal1 $in_x0 $y_inn [expr {$col(4) + $pc2}] [expr {$y_inn + 0.21}]
rect metal1 $in_x0 [expr {$y_inp - 0.21}] [expr {$col(4) + $pc2}] $y_inp
rect metal1 $in_x0 $y_inn [expr {$in_x0 + 0.25}] $y_inp
stack13 $x_in $y_o [expr {$y_inn + 0.105}]
rect metal3 [expr {$x_in - 0.35}] [expr {$y_o - $W_M3 / 2}] [expr {$x_in + 0.35}] [expr {$y_o + $W_M3 / 2}]

# via on the middle contact of an input device with diffusion from y0 to y1. A narrow finger's
# contact has too little metal1 for the area rule: there the metal1 is widened, by at most 0.3 um
# of height (keeping the narrow spacing to the outer contacts), into the room of d0 and d1 below
# and above the contact that the bars around the device leave.
proc outvia {c y0 y1 d0 d1} {
    set ym [expr {($y0 + $y1) / 2}]
    if {0.26 * ($y1 - $y0 - 0.14) >= 0.09 && $y1 - $y0 - 0.14 >= 0.3} {
        via1 $c $ym y
        return
    }
    rect metal1 [expr {$c - 0.17}] [expr {max($y0 + 0.07 - $d0, $ym - 0.15)}] [expr {$c + 0.17}] [expr {min($y1 - 0.07 + $d1, $ym + 0.15)}]
    via1 $c $ym x
}

# delay cell: four columns, each one leg of both kinds
set xo_end [expr {$x_i1 - 0.3 + 0.145}]
rect metal3 [expr {$c1 - 0.145}] [expr {$y_o - $W_M3 / 2}] $xo_end [expr {$y_o + $W_M3 / 2}]
for {set i 1} {$i <= 4} {incr i} {
    set c $col($i)
    place $dNE 1 0 $c [expr {($yNE0 + $yNE1) / 2}]
    place $dNI 1 0 $c [expr {($yNI0 + $yNI1) / 2}]
    place $dPI 0 1 $c [expr {($yPI0 + $yPI1) / 2}]
    place $dPE 0 1 $c [expr {($yPE0 + $yPE1) / 2}]
    foreach s {-1 1} {
        set xs [expr {$c + $s * $pc2}]
        # NMOS enable sources down to vss, PMOS enable sources up to vdd
        rect metal1 [expr {$xs - 0.13}] $y_vssm [expr {$xs + 0.13}] [expr {$yNE0 + 0.07}]
        rect metal1 [expr {$xs - 0.13}] [expr {$yPE1 - 0.07}] [expr {$xs + 0.13}] $y_vddm
        # input device sources down (NMOS) or up (PMOS) to the bar of the inner node
        rect metal1 [expr {$xs - 0.13}] [expr {$yNI0 - 0.33}] [expr {$xs + 0.13}] [expr {$yNI0 + 0.07}]
        rect metal1 [expr {$xs - 0.13}] [expr {$yPI1 - 0.07}] [expr {$xs + 0.13}] [expr {$yPI1 + 0.33}]
    }
    # inner nodes nx, px: bar under (over) the input device; metal2 from the enable's middle
    # contact sideways to the slot the enable's own gate leaves free, then to the bar
    rect metal1 [expr {$c - $pc2 - 0.13}] [expr {$yNI0 - 0.33}] [expr {$c + $pc2 + 0.13}] [expr {$yNI0 - 0.12}]
    rect metal1 [expr {$c - $pc2 - 0.13}] [expr {$yPI1 + 0.12}] [expr {$c + $pc2 + 0.13}] [expr {$yPI1 + 0.33}]
    set yv [expr {$yNE1 - 0.215}]
    via1 $c $yv y
    via1 [expr {$c - $slot}] [expr {$yNI0 - 0.225}] x
    rect metal2 [expr {$c - $slot - 0.1}] [expr {$yv - 0.1}] [expr {$c + 0.1}] [expr {$yv + 0.1}]
    rect metal2 [expr {$c - $slot - 0.1}] $yv [expr {$c - $slot + 0.1}] [expr {$yNI0 - 0.225}]
    set yv [expr {$yPE0 + 0.215}]
    via1 $c $yv y
    via1 [expr {$c + $slot}] [expr {$yPI1 + 0.225}] x
    rect metal2 [expr {$c - 0.1}] [expr {$yv - 0.1}] [expr {$c + $slot + 0.1}] [expr {$yv + 0.1}]
    rect metal2 [expr {$c + $slot - 0.1}] [expr {$yPI1 + 0.225}] [expr {$c + $slot + 0.1}] $yv
    # output: the input devices' middle contacts, joined in metal2, to the metal3 track
    outvia $c $yNI0 $yNI1 0.01 0.02
    outvia $c $yPI0 $yPI1 0.02 0.01
    rect metal2 [expr {$c - 0.1}] [expr {($yNI0 + $yNI1) / 2}] [expr {$c + 0.1}] [expr {($yPI0 + $yPI1) / 2}]
    via2 $c $y_o
    # NMOS enable gate: via right of the middle contact, metal2 down to its track
    set yg [expr {$yNE1 + 0.22}]
    set xg [expr {$c + $slot}]
    rect metal1 [expr {$xg - 0.145}] [expr {$yg - 0.08}] [expr {$xg + 0.145}] [expr {$yg + 0.13}]
    via1 $xg [expr {$yg + 0.025}] x
    via2 $xg $trk($ngate($i))
    rect metal2 [expr {$xg - 0.1}] $trk($ngate($i)) [expr {$xg + 0.1}] [expr {$yg + 0.025}]
    # PMOS enable gate: via left of the middle contact, metal2 up to its track
    set yg [expr {$yPE0 - 0.22}]
    set xg [expr {$c - $slot}]
    rect metal1 [expr {$xg - 0.145}] [expr {$yg - 0.13}] [expr {$xg + 0.145}] [expr {$yg + 0.08}]
    via1 $xg [expr {$yg - 0.025}] x
    via2 $xg $trk($pgate($i))
    rect metal2 [expr {$xg - 0.1}] [expr {$yg - 0.025}] [expr {$xg + 0.1}] $trk($pgate($i))
}

# tap buffer: NMOS tops on the channel's lower edge, PMOS bottoms on its upper edge
proc tapdev {k x topn botn topp botp} {
    global W_TAP dTN dTP yNI1 yPI0
    place $dTN($k) $topn $botn $x [expr {$yNI1 - $W_TAP(n$k) / 2.0}]
    place $dTP($k) $topp $botp $x [expr {$yPI0 + $W_TAP(p$k) / 2.0}]
}
# metal1 from the NMOS contact at xc through the channel to the PMOS contact
proc join_np {k xc} {
    global W_TAP yNI1 yPI0
    rect metal1 [expr {$xc - 0.13}] [expr {$yNI1 - $W_TAP(n$k) + 0.07}] [expr {$xc + 0.13}] [expr {$yPI0 + $W_TAP(p$k) - 0.07}]
}
# inverter at x: poly gate through the channel with its contact to the left, sources to the rails,
# drains joined on the right
proc inverter {k x} {
    global L W_TAP yNI1 yPI0 y_pc y_vssm y_vddm cgap
    tapdev $k $x 0 0 0 0
    rect poly [expr {$x - $L / 2}] $yNI1 [expr {$x + $L / 2}] $yPI0
    rect poly [expr {$x - 0.45}] [expr {$y_pc - 0.15}] [expr {$x + $L / 2}] [expr {$y_pc + 0.15}]
    rect metal1 [expr {$x - 0.445}] [expr {$y_pc - 0.105}] [expr {$x - 0.155}] [expr {$y_pc + 0.13}]
    rect pc [expr {$x - 0.38}] [expr {$y_pc - 0.08}] [expr {$x - 0.22}] [expr {$y_pc + 0.08}]
    set xs [expr {$x - $cgap}]
    rect metal1 [expr {$xs - 0.13}] $y_vssm [expr {$xs + 0.13}] [expr {$yNI1 - $W_TAP(n$k) + 0.07}]
    rect metal1 [expr {$xs - 0.13}] [expr {$yPI0 + $W_TAP(p$k) - 0.07}] [expr {$xs + 0.13}] $y_vddm
    join_np $k [expr {$x + $cgap}]
}
# stage output (drain join at xd) to the next stage's gate contact at xn - 0.3
proc to_gate {xd xn} {
    global y_pc
    rect metal1 $xd [expr {$y_pc - 0.105}] [expr {$xn - 0.155}] [expr {$y_pc + 0.13}]
}

# pass gate: sources take the output on the left, drains give y on the right
tapdev 3 $x_tg 0 1 1 0
join_np 3 [expr {$x_tg - $cgap}]
join_np 3 [expr {$x_tg + $cgap}]
stack13 [expr {$x_tg - $cgap}] $y_o
set yg [expr {$yNI1 - $W_TAP(n3) - 0.22}]
rect metal1 [expr {$x_tg - 0.145}] [expr {$yg - 0.13}] [expr {$x_tg + 0.145}] [expr {$yg + 0.08}]
via1 $x_tg [expr {$yg - 0.025}] x
via2 $x_tg $trk(vddn)
rect metal2 [expr {$x_tg - 0.1}] $trk(vddn) [expr {$x_tg + 0.1}] [expr {$yg - 0.025}]
set yg [expr {$yPI0 + $W_TAP(p3) + 0.22}]
rect metal1 [expr {$x_tg - 0.145}] [expr {$yg - 0.08}] [expr {$x_tg + 0.145}] [expr {$yg + 0.13}]
via1 $x_tg [expr {$yg + 0.025}] x
via2 $x_tg $trk(vssp)
rect metal2 [expr {$x_tg - 0.1}] [expr {$yg + 0.025}] [expr {$x_tg + 0.1}] $trk(vssp)

# c inverter after the pass gate; first inverter from the output; t inverter after it
inverter 4 $x_i4
to_gate [expr {$x_tg + $cgap}] $x_i4
inverter 1 $x_i1
stack13 [expr {$x_i1 - 0.3}] $y_o
rect metal1 [expr {$x_i1 - 0.445}] [expr {$y_o - 0.325}] [expr {$x_i1 - 0.155}] [expr {$y_pc + 0.13}]
inverter 2 $x_i2
to_gate [expr {$x_i1 + $cgap}] $x_i2

# t and c leave the unit upwards in metal2, through the top edge
foreach {name x} [list t [expr {$x_i2 + $cgap}] c [expr {$x_i4 + $cgap}]] {
    via1 $x [expr {$y_o + 0.2}] y
    rect metal2 [expr {$x - 0.1}] [expr {$y_o + 0.2}] [expr {$x + 0.1}] $y_top
    set pin($name) $x
}

# ---------------------------------------------------------------------------------------------
# The line (or the slice)

if {$mode eq "full"} {
    set top tdc_delay_line
    set n 34
    # unit index 0 is the near dummy, 1 to 32 are unit 0 to unit 31, 33 is the far dummy
    set first 1
    for {set k 1} {$k <= 32} {incr k} {set tname($k) [expr {$k - 1}]}
    set tname(33) d
} else {
    set top tdc_delay_slice
    set n 3
    set first 0
    for {set k 0} {$k < 3} {incr k} {set tname($k) $k}
}
load $top
for {set k 0} {$k < $n} {incr k} {
    box 0 0 0 0
    getcell tdc_delay_unit child 0 0 parent [g [expr {$k * $P}]] 0
}
# hops: output track of unit k to the input pad of unit k + 1, none out of the near dummy
for {set k $first} {$k < $n - 1} {incr k} {
    set x0 [expr {$k * $P}]
    rect metal3 [expr {$x0 + $xo_end - 0.2}] [expr {$y_o - $W_M3 / 2}] [expr {$x0 + $P + $x_in}] [expr {$y_o + $W_M3 / 2}]
}
# the near dummy's input to vss
if {$mode eq "full"} {
    rect metal1 $in_x0 $y_vssm [expr {$in_x0 + 0.25}] [expr {$y_inn + 0.21}]
}

proc pinlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}
set x0 [expr {$first * $P}]
pinlabel in metal3 [expr {$x0 + $x_in - 0.3}] [expr {$y_o - 0.1}] [expr {$x0 + $x_in + 0.3}] [expr {$y_o + 0.1}]
foreach k [array names tname] {
    set x0 [expr {$k * $P}]
    foreach s {t c} {
        pinlabel $s$tname($k) metal2 [expr {$x0 + $pin($s) - 0.1}] [expr {$y_top - 0.4}] [expr {$x0 + $pin($s) + 0.1}] $y_top
    }
}
foreach t {en3 en3_b en4 en4_b} {
    pinlabel $t metal3 0.05 [expr {$trk($t) - 0.1}] 0.55 [expr {$trk($t) + 0.1}]
}
pinlabel vdd metal1 0.05 [expr {$y_vdd0 + 0.1}] 0.55 [expr {$y_vdd0 + $W_RAIL - 0.1}]
pinlabel vss metal1 0.05 [expr {$y_vss0 + 0.1}] 0.55 [expr {$y_vss0 + $W_RAIL - 0.1}]

select top cell
puts "layout: $top, $n units, pitch [g $P] um, unit [g $P] x [g $y_top] um, line [g [expr {$n * $P}]] x [g $y_top] um"
drc check
drc catchup
set drcn [drc list count total]
puts "layout: magic drc errors $drcn"

gds write [file join $out $top.gds]
writeall force
quit -noprompt
