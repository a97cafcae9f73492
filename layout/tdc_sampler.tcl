# anktdc sampler column: a SAFF over every line unit and the stop tree in a channel above them
# (make layout; SAMPLER=slice for six slots and one leaf, SAMPLER=saff for one SAFF alone)

# Coordinates are those of the line: slot s spans x = s*P .. (s+1)*P and the block's bottom edge
# is the line's top edge, where t and c of every unit come up on metal2. Each SAFF is drawn
# mirror-symmetric about x = s*P + 10.46 um, midway between its t and c entries, so it reaches
# into the next slot; the block ends 4.49 um past the line on the right.

# ---------------------------------------------------------------------------------------------
# Device sizes in um, as in the schematic: SPICE w is the total width of ng fingers.
# A resize is an edit here; the placement below follows from these numbers.

set L 0.13   ;# gate length of every device but the SAFF's dp-dn tie
# SAFF (cells/tdc_saff.spice), one finger each but the tail (two fingers, its drain in the middle)
array set W_SAFF {
    n0 3.0   n1 1.0  n2 1.0  n3 1.0  n4 1.0  n5 0.15
    p3 0.5   p4 0.5  p1 0.3  p2 0.3  p5 0.22 p6 0.22
    p7 0.6   p8 0.6  n7 0.6  n8 0.6  p9 0.6  p10 0.6 n9 0.6 n10 0.6
}
set NG_N0 2    ;# tail fingers
set L_N5  0.5  ;# length of the weak dp-dn tie XMN5
# stop tree (cells/tdc_stop_tree.spice): NMOS and PMOS width of each stage, and its fingers
# i1 i2 input buffer, 1 2 3 levels, 4 leaves, 5 6 stop_out buffer
array set W_TREE {
    i1n 0.74 i1p 1.12  i2n 2.22 i2p 3.36
    1n 4.0   1p 8.0    2n 3.6   2p 7.2   3n 3.0 3p 6.0  4n 3.6 4p 7.2
    5n 2.25  5p 4.5    6n 1.0   6p 2.0
}
array set NG_TREE {i1 1 i2 2 1 1 2 1 3 1 4 1 5 1 6 1}

# ---------------------------------------------------------------------------------------------
# Floor plan in um

set P      11.95   ;# the line's unit pitch
set NSLOT  34      ;# slots: 0 edge dummy, 1 end of tap 0, 2..32 SAFF 1..31, 33 end of the far dummy
set X_AX   10.46   ;# SAFF axis in its slot, midway between the entries
set X_T    11.56   ;# t entry in the slot (SAFF inp)
set X_C    9.36    ;# c entry in the slot (SAFF inn)
set W_RAIL 0.6     ;# supply rail width (metal1 over the tie diffusion)
set G_RAIL 0.35    ;# tree device diffusion to its supply rail
set H_CHAN 1.0     ;# tree channel between PMOS tops and NMOS bottoms (gate contacts, drain joins)
set P_M3   0.5     ;# metal3 track pitch over the tree's NMOS
set W_M3   0.24    ;# metal3 track width

set mode full
if {[info exists env(SAMPLER)] && $env(SAMPLER) ne ""} {set mode $env(SAMPLER)}
if {$mode ni {full slice saff}} {error "SAMPLER must be full, slice or saff, not $mode"}

# ---------------------------------------------------------------------------------------------
# Helpers: coordinates in um on the 5 nm grid

proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# a rectangle by its centre and half sizes
proc crect {layer x y hx hy} {rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]}
# width per finger, on the generator's 10 nm grid (it centres the diffusion on the gate)
proc finger {w ng} {return [format %.2f [expr {round(double($w) / $ng * 100.0) / 100.0}]]}

# via1 at (x, y); metal1 reaches 0.045 past the cut box along dir1, metal2 along y
proc via1 {x y {dir1 x}} {
    if {$dir1 eq "x"} {crect metal1 $x $y 0.145 0.105} else {crect metal1 $x $y 0.105 0.145}
    crect metal2 $x $y 0.1 0.145
    crect via1 $x $y 0.1 0.1
}
# via2 at (x, y); metal2 reaches past it along y, metal3 along x
proc via2 {x y} {
    crect metal2 $x $y 0.1 0.145
    crect metal3 $x $y 0.145 0.12
    crect via2 $x $y 0.1 0.1
}
# via3 at (x, y); metal3 and metal4 reach past it along y
proc via3 {x y} {
    crect metal3 $x $y 0.1 0.145
    crect metal4 $x $y 0.1 0.145
    crect via3 $x $y 0.1 0.1
}
# stacked vias from metal1 (or metal2) at (x, y) up to metal3 or metal4, with pads that meet the
# area rules of the metals between
proc stack {x y from to} {
    if {$from == 1} {crect metal1 $x $y 0.225 0.105; crect via1 $x $y 0.1 0.1}
    if {$from <= 2 && $to >= 3} {crect metal2 $x $y 0.15 0.24; crect via2 $x $y 0.1 0.1}
    if {$to >= 4} {crect metal3 $x $y 0.15 0.24; crect via3 $x $y 0.1 0.1; crect metal4 $x $y 0.1 0.145}
    if {$to == 3} {crect metal3 $x $y 0.145 0.12}
}
# poly contact at (x, y): 0.3 um poly pad, metal1 pad of wx by hy (0.45 by 0.21 or 0.29 by 0.32
# meet the area rule on their own)
proc pcont {x y {wx 0.45} {hy 0.21}} {
    crect poly $x $y 0.15 0.15
    crect pc $x $y 0.08 0.08
    crect metal1 $x $y [expr {$wx / 2.0}] [expr {$hy / 2.0}]
}

# Generated device without gate contacts (the script draws its own): returns the cell name.
# The generator makes no new instance for a parameter set it has drawn before, so each set is
# generated once and its cell reused. Its instances go into a cell of their own, which no layout
# uses, and the cell being drawn (::drawing) is loaded back.
proc gendev {type w nf {l ""}} {
    if {$l eq ""} {set l $::L}
    set w [format %.2f $w]
    set key [list $type $w $nf $l]
    if {[info exists ::gencells($key)]} {return $::gencells($key)}
    load tdc_sampler_devgen
    box 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf m 1 guard 0 \
        topc 0 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    set inst gen[incr ::gencount]
    magic::gencell sg13g2::$type $inst {*}$p
    set cell [instance list celldef $inst]
    if {$cell eq ""} {error "the generator drew no $type for $key"}
    if {[info exists ::drawing]} {load $::drawing}
    return [set ::gencells($key) $cell]
}
set gencount 0
# place a generated device with its diffusion centred on (x, y); without gate contacts the cell
# is symmetric, so its origin is the diffusion's centre
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y]
}
# gate centre to contact centre: the generator widens fingers under 0.3 um at their contacts
# (dogbone) and moves the contacts out
proc cgap {w l} {return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]}
# height of a device's diffusion at its contacts
proc hcont {w} {return [expr {max($w, 0.3)}]}

# ---------------------------------------------------------------------------------------------
# Guards: sizes that this script does not draw

foreach {a b} {n1 n2 n3 n4 p3 p4 p1 p2 p5 p6 p7 p9 p8 p10 n7 n9 n8 n10} {
    if {$W_SAFF($a) != $W_SAFF($b)} {error "SAFF $a and $b are drawn as mirror images: equal widths ($W_SAFF($a), $W_SAFF($b))"}
}
foreach k [array names W_SAFF] {
    if {abs([finger $W_SAFF($k) 1] - $W_SAFF($k)) > 1e-6} {error "SAFF width $k = $W_SAFF($k) is off the 10 nm grid"}
}
if {$NG_N0 != 2} {error "the SAFF tail is drawn as two fingers with its drain in the middle (NG_N0 = 2)"}
if {abs([finger $W_SAFF(n0) 2] * 2 - $W_SAFF(n0)) > 1e-6} {error "SAFF tail width $W_SAFF(n0) does not split into two fingers on the 10 nm grid"}
if {$L != 0.13} {error "the SAFF's and the tree's gate contacts and columns are drawn for L = 0.13 um"}
if {$L_N5 < 0.3 || $L_N5 > 1.0} {error "the dp-dn tie XMN5 is drawn for lengths of 0.3 to 1 um"}
if {$W_SAFF(n5) >= 0.3} {error "the dp-dn tie XMN5 is drawn as a narrow device (w under 0.3 um)"}
# the tail's fingers must reach past the input pair's contact and the link between them
if {[finger $W_SAFF(n0) 2] < $W_SAFF(n1) + 0.3} {error "SAFF tail fingers must be 0.3 um taller than the input pair"}
if {$W_SAFF(n1) < 0.7} {error "SAFF input pair under 0.7 um: the tail link has no room"}
foreach k {n3 p3 p7 n7} {
    if {$W_SAFF($k) < 0.3} {error "SAFF $k under 0.3 um: the generator would draw a dogbone"}
}
# the latch NMOS hang from the regeneration NMOS row's top; below them there is the dp link
if {$W_SAFF(n7) > $W_SAFF(n3) + 1.0} {error "SAFF latch NMOS more than 1 um taller than the regeneration NMOS are not drawn"}
if {abs($X_T + $X_C - 2 * $X_AX) > 1e-6} {error "the SAFF axis X_AX must lie midway between the t and c entries"}
if {$NSLOT != 34} {error "the tree and the slot names are drawn for 34 slots (31 SAFFs, 8 leaves)"}
foreach k [array names W_TREE] {
    regexp {^(i?[0-9])([np])$} $k -> st t
    set w [finger $W_TREE($k) $NG_TREE($st)]
    if {abs($w * $NG_TREE($st) - $W_TREE($k)) > 1e-6} {error "tree $k = $W_TREE($k) does not split into $NG_TREE($st) fingers on the 10 nm grid"}
    if {$w < 0.3} {error "tree $k: fingers under 0.3 um are not drawn by this script"}
    if {$NG_TREE($st) ni {1 2}} {error "tree stage $st: one or two fingers are drawn, not $NG_TREE($st)"}
}

# ---------------------------------------------------------------------------------------------
# SAFF floor plan: u = x - axis, y from the block's bottom edge. The inp side (dp, sb, q) is
# on the right, the inn side (dn, rb, qb) its mirror image on the left.

set wT   [finger $W_SAFF(n0) 2]    ;# tail finger
set cgT  [cgap $wT $L]
set u_in [expr {$X_T - $X_AX}]     ;# input entries at +-u_in (1.1)
set gI   1.3                       ;# input pair gates
set gR   1.4                       ;# regeneration gates (NMOS and PMOS on one poly column)
set cg   [cgap 1.0 $L]             ;# contact offset of a finger of 0.3 um or more (0.255)
set g7   2.6                       ;# latch gate on sb (right) / rb (left)
set g8   [expr {$g7 + 2 * $cg}]    ;# latch gate on qb (right) / q (left): shares the set node
set u_e  [expr {$g8 + 0.45}]       ;# latch contact of the far side's output
set u_r  4.3                       ;# q (right) and qb (left) risers on metal4
set cg5  [cgap $W_SAFF(n5) $L_N5]  ;# dp-dn tie contacts
set cgD1 [cgap $W_SAFF(p5) $L]     ;# dp/dn precharge contacts
set cgD2 [cgap $W_SAFF(p1) $L]     ;# sb/rb precharge contacts
set u_ck 0.6                       ;# precharge clock contacts at +-u_ck

# y, bottom to top
set y_vss0 0.3                                  ;# vss rail (the line's nwell ends at y = 0)
set yT0  [expr {$y_vss0 + $W_RAIL + 0.7}]      ;# tail, clock contact below it
set yT1  [expr {$yT0 + $wT}]
set yI1  $yT1                                   ;# input pair, tops with the tail
set yI0  [expr {$yI1 - $W_SAFF(n1)}]
set y_ic [expr {$yI0 - 0.3}]                    ;# input gate contacts
set y_tc [expr {$yT0 - 0.33}]                   ;# tail gate contact
set y_tl [expr {$yI0 + 0.4}]                    ;# tail link on metal2
set y5   [expr {$yT1 + 0.36 + $W_SAFF(n5) / 2.0 + 0.18}]  ;# dp-dn tie, and the dp link beside it
set yC0  [expr {$y5 + 0.19}]                    ;# regeneration NMOS
set yC1  [expr {$yC0 + $W_SAFF(n3)}]
set yL0  [expr {$yC1 - $W_SAFF(n7)}]            ;# latch NMOS, tops with the regeneration NMOS
# channel between the NMOS and PMOS rows. sb crosses to the left at y_a and rb to the right at
# y_b: the two are mirror images but for their height, which no crossing avoids. Each shields the
# other from one side, and the clock's contacts over the PMOS reach the upper one more, so the
# channel leaves more room above (clk-rb minus clk-sb: 0.049 fF at 0.55 um, 0.038 fF at 0.8 um).
set y_a  [expr {$yC1 + 0.55}]                   ;# sb crossing and contacts
set y_b  [expr {$y_a + 0.5}]                    ;# rb crossing and contacts, far outputs
set y_m  [expr {($y_a + $y_b) / 2.0}]           ;# q and qb joins; nwell edge
set yD0  [expr {$y_b + 0.8}]                    ;# PMOS bottoms
set y_nw $y_m
set hD1  [hcont $W_SAFF(p5)]
set y_g  [expr {$yD0 + $hD1 + 0.23}]            ;# precharge clock contacts
set yD2  [expr {$y_g + 0.23}]                   ;# sb/rb precharge
set y_vdd0 [expr {max($yD2 + $W_SAFF(p1), $yD0 + $W_SAFF(p7), $yD0 + $W_SAFF(p3)) + 0.25}]
set y_vdd1 [expr {$y_vdd0 + $W_RAIL}]
set y_vc [expr {$yC1 - 0.3}]                    ;# the tie's vdd gate contact, under both crossings
set y_clk [expr {$y_vdd0 + 0.3}]                ;# clock entry from the tree, over the vdd rail
set y_lo 3.0                                    ;# qb crossing on metal4
set y_hi [expr {$yD0 + 1.1}]                    ;# q crossing on metal4

# ---------------------------------------------------------------------------------------------
# Output folder: the sampler's cells apart from the line's, since both scripts name generated
# cells alike

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout sampler]
file mkdir $out
cd $out
foreach f [glob -nocomplain -directory $out *.mag] {file delete $f}
random seed 24680

# ---------------------------------------------------------------------------------------------
# SAFF devices

set dT  [gendev sg13_lv_nmos $wT 2]
set dI  [gendev sg13_lv_nmos $W_SAFF(n1) 1]
set dRN [gendev sg13_lv_nmos $W_SAFF(n3) 1]
set d5  [gendev sg13_lv_nmos $W_SAFF(n5) 1 $L_N5]
set dRP [gendev sg13_lv_pmos $W_SAFF(p3) 1]
set dD1 [gendev sg13_lv_pmos $W_SAFF(p5) 2]
set dD2 [gendev sg13_lv_pmos $W_SAFF(p1) 2]
# latch: the series NMOS share the set node, the parallel PMOS their q (qb) drain
set dLN [gendev sg13_lv_nmos $W_SAFF(n7) 2]
set dLP [gendev sg13_lv_pmos $W_SAFF(p7) 2]

# ---------------------------------------------------------------------------------------------
# The SAFF (tdc_saff): clock entry on metal2 at (0, y_clk), inputs on metal2 at (+-u_in, y_ic),
# q and qb risers on metal4 at +-u_r, rails drawn by the parent

load [set drawing tdc_saff]
set yTm [expr {($yT0 + $yT1) / 2.0}]
set yIm [expr {($yI0 + $yI1) / 2.0}]
set yCm [expr {($yC0 + $yC1) / 2.0}]
set yLm [expr {($yL0 + $yC1) / 2.0}]
set yRPm [expr {$yD0 + $W_SAFF(p3) / 2.0}]
set yLPm [expr {$yD0 + $W_SAFF(p7) / 2.0}]
set yD1m [expr {$yD0 + $hD1 / 2.0}]
set yD2m [expr {$yD2 + $W_SAFF(p1) / 2.0}]
proc vbar {x y0 y1 {hw 0.08}} {rect metal1 [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1}
proc hbar {y x0 x1 {hw 0.08}} {rect metal1 $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]}

# tail at the axis: sources to vss, drain in the middle; both gates joined under it to the
# clock, which comes down the axis on metal3
place $dT 0 $yTm
foreach s {-1 1} {
    rect metal1 [expr {$s * 2 * $cgT - 0.13}] [expr {$y_vss0 + $W_RAIL / 2}] [expr {$s * 2 * $cgT + 0.13}] [expr {$yT0 + 0.07}]
}
rect poly [expr {-$cgT - $L / 2}] [expr {$y_tc - 0.15}] [expr {$cgT + $L / 2}] [expr {$y_tc + 0.15}]
pcont 0 $y_tc 0.29 0.32
crect via1 0 $y_tc 0.1 0.1
crect metal2 0 $y_tc 0.15 0.24
crect via2 0 $y_tc 0.1 0.1
crect metal3 0 $y_tc 0.15 0.24
rect metal3 -0.15 $y_tc 0.15 $y_clk
crect metal3 0 $y_clk 0.15 0.24
crect via2 0 $y_clk 0.1 0.1
crect metal2 0 $y_clk 0.15 0.24
# tail link: tail drain to the sources of the input pair, on metal2 over the pair
via1 0 $y_tl y
rect metal2 [expr {-$gI + $cg - 0.1}] [expr {$y_tl - 0.1}] [expr {$gI - $cg + 0.1}] [expr {$y_tl + 0.1}]

# dp-dn tie at the axis; its gate goes up the axis in poly to a vdd contact under the channel,
# from where metal1 crosses both cross-couplings to the dp/dn precharge's vdd
place $d5 0 $y5
rect poly -0.1 $y5 0.1 $y_vc
pcont 0 $y_vc 0.29

# the same on both sides, mirrored: s = 1 right (inp side), s = -1 left (inn side)
foreach s {1 -1} {
    # input pair: gate contact under it on the entry, source (inner) to the tail link, drain (outer)
    # up to the dp link
    place $dI [expr {$s * $gI}] $yIm
    rect poly [expr {$s * $gI - $L / 2}] [expr {$y_ic - 0.15}] [expr {$s * $gI + $L / 2}] $yI0
    pcont [expr {$s * $u_in}] $y_ic 0.29 0.32
    rect poly [expr {$s * $u_in}] [expr {$y_ic - 0.15}] [expr {$s * $gI}] [expr {$y_ic + 0.15}]
    crect via1 [expr {$s * $u_in}] $y_ic 0.1 0.1
    crect metal2 [expr {$s * $u_in}] $y_ic 0.1 0.145
    via1 [expr {$s * ($gI - $cg)}] $y_tl y
    vbar [expr {$s * ($gI + $cg)}] [expr {$yI1 - 0.07}] [expr {$y5 + 0.08}] 0.13
    # dp link: tie contact, input drain, regeneration source
    hbar $y5 [expr {$s * $cg5}] [expr {$s * ($gR + $cg + 0.13)}]
    rect metal1 [expr {$s * ($cg5 - 0.13)}] [expr {$y5 - 0.08}] [expr {$s * ($cg5 + 0.13)}] [expr {$y5 + 0.08}]
    # regeneration NMOS and PMOS on one gate column; sb (inner) joins them through the channel
    place $dRN [expr {$s * $gR}] $yCm
    vbar [expr {$s * ($gR + $cg)}] [expr {$y5 - 0.08}] [expr {$yC0 + 0.07}] 0.13
    place $dRP [expr {$s * $gR}] $yRPm
    rect poly [expr {$s * $gR - $L / 2}] $yC1 [expr {$s * $gR + $L / 2}] $yD0
    vbar [expr {$s * ($gR - $cg)}] [expr {$yC1 - 0.07}] [expr {$yD0 + 0.07}] 0.13
    # PMOS source (outer) to vdd
    vbar [expr {$s * ($gR + $cg)}] [expr {$yD0 + $W_SAFF(p3) - 0.07}] [expr {$y_vdd0 + 0.3}] 0.13
    # dp (dn) up from the tie to the precharge PMOS
    rect metal1 [expr {$s * ($cg5 - 0.03)}] $y5 [expr {$s * ($cg5 + 0.13)}] [expr {$yD0 + 0.07}]
    # dp/dn precharge: two fingers at the axis, vdd in the middle, dp right, dn left
    # sb/rb precharge above it, sb right, rb left; their gates join in poly at the clock contacts
    rect poly [expr {$s * ($cgD1 - $L / 2)}] $yD1m [expr {$s * ($cgD1 + $L / 2)}] $y_g
    rect poly [expr {$s * ($cgD2 - $L / 2)}] $y_g [expr {$s * ($cgD2 + $L / 2)}] $yD2m
    rect poly [expr {$s * ($cgD2 - $L / 2)}] [expr {$y_g - 0.15}] [expr {$s * ($u_ck + 0.15)}] [expr {$y_g + 0.15}]
    crect pc [expr {$s * $u_ck}] $y_g 0.08 0.08
    stack [expr {$s * $u_ck}] $y_g 1 3
    # sb/rb precharge drain to sb, over to the regeneration column
    hbar $yD2m [expr {$s * 2 * $cgD2}] [expr {$s * ($gR - $cg)}]
    vbar [expr {$s * ($gR - $cg)}] [expr {$yD0 + $W_SAFF(p3) - 0.07}] [expr {$yD2m + 0.08}] 0.13
    # latch: NMOS stack on the regeneration row, PMOS pair over it, gates on common columns
    place $dLN [expr {$s * ($g7 + $cg)}] $yLm
    place $dLP [expr {$s * ($g7 + $cg)}] $yLPm
    foreach gx [list $g7 $g8] {
        rect poly [expr {$s * $gx - $L / 2}] $yC1 [expr {$s * $gx + $L / 2}] $yD0
    }
    # vss (outer NMOS) down, vdd (outer PMOS contacts) up
    vbar [expr {$s * ($g8 + $cg)}] [expr {$y_vss0 + 0.3}] [expr {$yC1 - 0.07}] 0.13
    vbar [expr {$s * ($g8 + $cg)}] [expr {$yD0 + 0.07}] [expr {$y_vdd0 + 0.3}] 0.13
    vbar [expr {$s * ($g7 - $cg)}] [expr {$yD0 + 0.07}] [expr {$y_vdd0 + 0.3}] 0.13
    # output q (qb): NMOS drain (inner) and PMOS middle joined over the gate in the channel
    vbar [expr {$s * ($g7 - $cg)}] [expr {$yC1 - 0.07}] [expr {$y_m + 0.105}] 0.13
    hbar $y_m [expr {$s * ($g7 - $cg - 0.13)}] [expr {$s * ($g7 + $cg + 0.13)}] 0.105
    vbar [expr {$s * ($g7 + $cg)}] [expr {$y_m - 0.105}] [expr {$yD0 + 0.07}] 0.13
    stack [expr {$s * ($g7 + $cg)}] $y_m 1 4
    # the far side's output on the second latch gate: contact outside it
    rect poly [expr {$s * $g8}] [expr {$y_b - 0.15}] [expr {$s * ($u_e + 0.15)}] [expr {$y_b + 0.15}]
    crect pc [expr {$s * $u_e}] $y_b 0.08 0.08
    stack [expr {$s * $u_e}] $y_b 1 4
}
# dp/dn precharge (vdd in the middle, down to the tie's gate contact) and sb/rb precharge (vdd in
# the middle, up to the rail)
place $dD1 0 $yD1m
place $dD2 0 $yD2m
vbar 0 $y_vc [expr {$yD2 + 0.07}] 0.13
vbar 0 [expr {$yD2 + $W_SAFF(p1) - 0.07}] [expr {$y_vdd0 + 0.3}] 0.13
# precharge clock: metal3 from the axis to both contacts
rect metal3 [expr {-$u_ck - 0.15}] [expr {$y_g - 0.12}] [expr {$u_ck + 0.15}] [expr {$y_g + 0.12}]

# Cross-couplings. sb (right) and rb (left) run up the inner regeneration columns; each reaches the
# far regeneration gate through a contact outside that gate and a metal2 crossing, sb at y_a and
# rb at y_b, and its own latch gate on metal1 through a contact inside the latch.
foreach {s y_x y_l} [list 1 $y_a $y_a -1 $y_b $y_b] {
    set uo [expr {$s * ($gR - $cg)}]           ;# own column
    set uf [expr {-$s * ($gR + 0.3)}]          ;# far regeneration gate contact
    via1 $uo $y_x y
    rect metal2 $uo [expr {$y_x - 0.1}] $uf [expr {$y_x + 0.1}]
    pcont $uf $y_x
    crect via1 $uf $y_x 0.1 0.1
    crect metal2 $uf $y_x 0.1 0.145
    rect poly $uf [expr {$y_x - 0.15}] [expr {-$s * $gR}] [expr {$y_x + 0.15}]
    # own latch gate: contact inside the latch's sb (rb) gate
    set ul [expr {$s * ($g7 - 0.75)}]
    hbar $y_l $uo $ul 0.105
    pcont $ul $y_l 0.29
    rect poly $ul [expr {$y_l - 0.15}] [expr {$s * $g7}] [expr {$y_l + 0.15}]
}

# q and qb on metal4: q from its join up to y_hi, over to the left latch contact and to its riser
# on the right; qb down to y_lo, over to the right latch contact and to its riser on the left
set uj [expr {$g7 + $cg}]
rect metal4 [expr {$uj - 0.1}] $y_m [expr {$uj + 0.1}] $y_hi
rect metal4 [expr {-$u_e - 0.1}] [expr {$y_hi - 0.1}] [expr {$u_r + 0.1}] [expr {$y_hi + 0.1}]
rect metal4 [expr {-$u_e - 0.1}] $y_b [expr {-$u_e + 0.1}] $y_hi
rect metal4 [expr {-$uj - 0.1}] $y_lo [expr {-$uj + 0.1}] $y_m
rect metal4 [expr {-$u_r - 0.1}] [expr {$y_lo - 0.1}] [expr {$u_e + 0.1}] [expr {$y_lo + 0.1}]
rect metal4 [expr {$u_e - 0.1}] $y_lo [expr {$u_e + 0.1}] $y_b
set y_saff_top $y_vdd1
rect metal4 [expr {$u_r - 0.1}] $y_hi [expr {$u_r + 0.1}] $y_saff_top
rect metal4 [expr {-$u_r - 0.1}] $y_lo [expr {-$u_r + 0.1}] $y_saff_top

# ---------------------------------------------------------------------------------------------
# Rails, wells and ties of a stretch from x0 to x1 (the parent draws them along the block)

proc rail {kind x0 x1 y} {
    global W_RAIL
    rect metal1 $x0 $y $x1 [expr {$y + $W_RAIL}]
    if {$kind eq "vss"} {
        rect psd $x0 [expr {$y + 0.1}] $x1 [expr {$y + $W_RAIL - 0.1}]
        rect psc [expr {$x0 + 0.3}] [expr {$y + 0.17}] [expr {$x1 - 0.3}] [expr {$y + $W_RAIL - 0.17}]
    } else {
        # the nwell encloses the tie by 0.24 um at the ends too
        rect nsd [expr {$x0 + 0.3}] [expr {$y + 0.1}] [expr {$x1 - 0.3}] [expr {$y + $W_RAIL - 0.1}]
        rect nsc [expr {$x0 + 0.37}] [expr {$y + 0.17}] [expr {$x1 - 0.37}] [expr {$y + $W_RAIL - 0.17}]
    }
}
proc pinlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}

if {$mode eq "saff"} {
    # one SAFF with its rails and pins, for LVS against cells/tdc_saff.spice
    rail vss -5.975 5.975 $y_vss0
    rail vdd -5.975 5.975 $y_vdd0
    rect nwell -5.975 $y_nw 5.975 [expr {$y_vdd1 + 0.3}]
    foreach {name u} [list inp $u_in inn [expr {-$u_in}]] {
        rect metal2 [expr {$u - 0.1}] 0 [expr {$u + 0.1}] $y_ic
        pinlabel $name metal2 [expr {$u - 0.1}] 0 [expr {$u + 0.1}] 0.4
    }
    pinlabel clk metal2 -0.15 [expr {$y_clk - 0.24}] 0.15 [expr {$y_clk + 0.24}]
    pinlabel q metal4 [expr {$u_r - 0.1}] [expr {$y_vdd1 - 0.4}] [expr {$u_r + 0.1}] $y_vdd1
    pinlabel qb metal4 [expr {-$u_r - 0.1}] [expr {$y_vdd1 - 0.4}] [expr {-$u_r + 0.1}] $y_vdd1
    pinlabel vdd metal1 -5.9 [expr {$y_vdd0 + 0.1}] -5.4 [expr {$y_vdd1 - 0.1}]
    pinlabel vss metal1 -5.9 [expr {$y_vss0 + 0.1}] -5.4 [expr {$y_vss0 + $W_RAIL - 0.1}]
    # inner nets named for the extraction
    foreach {name layer u y} [list sb metal1 [expr {$gR - $cg}] $y_a rb metal1 [expr {$cg - $gR}] $y_b \
            dp metal1 [expr {$gR + $cg}] $y5 dn metal1 [expr {-$gR - $cg}] $y5 tail metal2 0 $y_tl \
            set metal1 [expr {$g7 + $cg}] $yLm reset metal1 [expr {-$g7 - $cg}] $yLm] {
        box [g $u] [g $y] [g $u] [g $y]
        label $name c $layer
    }
    select top cell
    puts "layout: tdc_saff alone, [g 11.95] x [g $y_vdd1] um"
    drc check
    drc catchup
    puts "layout: magic drc errors [drc list count total]"
    gds write [file join $out tdc_saff.gds]
    writeall force
    quit -noprompt
}

# ---------------------------------------------------------------------------------------------
# Stop tree floor plan: PMOS tops on the channel's lower edge, NMOS bottoms on its upper edge,
# sources to the SAFF column's vdd rail below and to the vss rail at the block's top

set WP_MAX 0.0
set WN_MAX 0.0
foreach k [array names W_TREE] {
    regexp {^(i?[0-9])([np])$} $k -> st t
    set w [finger $W_TREE($k) $NG_TREE($st)]
    if {$t eq "p"} {set WP_MAX [expr {max($WP_MAX, $w)}]} else {set WN_MAX [expr {max($WN_MAX, $w)}]}
}
set yPg  [expr {$y_vdd1 + $G_RAIL + $WP_MAX}]
set y_pc [expr {$yPg + $H_CHAN / 2.0}]         ;# gate contacts; nwell edge
set yNg  [expr {$yPg + $H_CHAN}]
set y_vss2 [expr {$yNg + $WN_MAX + $G_RAIL}]
set y_top  [expr {$y_vss2 + $W_RAIL}]
# metal3 tracks: leaf outputs over the PMOS, the upper levels over the NMOS
set trk(ck) [expr {$yPg - 0.5}]
set i 0
foreach t {s3 s2 s1 s0} {set trk($t) [expr {$yNg + 0.6 + $i * $P_M3}]; incr i}
if {$trk(s0) + 0.3 > $yNg + $WN_MAX} {error "the tracks over the NMOS need NMOS rows of at least [g [expr {$trk(s0) + 0.3 - $yNg}]] um"}

# Inverter of the tree centred on x: one finger each (gate at x, source left, drain right) or two
# (drain in the middle). Returns {input x, output x}: the gate contact left of the devices and
# the drain join through the channel.
proc treeinv {stage x} {
    global W_TREE NG_TREE L cg yPg yNg y_pc y_vdd0 y_vss2
    set ng $NG_TREE($stage)
    set wn [finger $W_TREE(${stage}n) $ng]
    set wp [finger $W_TREE(${stage}p) $ng]
    place [gendev sg13_lv_nmos $wn $ng] $x [expr {$yNg + $wn / 2.0}]
    place [gendev sg13_lv_pmos $wp $ng] $x [expr {$yPg - $wp / 2.0}]
    if {$ng == 1} {
        set gates [list $x]
        set srcs [list [expr {$x - $cg}]]
        set xd [expr {$x + $cg}]
        set xi [expr {$x - 0.45}]
    } else {
        set gates [list [expr {$x - $cg}] [expr {$x + $cg}]]
        set srcs [list [expr {$x - 2 * $cg}] [expr {$x + 2 * $cg}]]
        set xd $x
        set xi [expr {$x - 0.75}]
        rect poly [expr {$x - $cg}] [expr {$y_pc - 0.15}] [expr {$x + $cg}] [expr {$y_pc + 0.15}]
    }
    foreach gx $gates {rect poly [expr {$gx - $L / 2}] $yPg [expr {$gx + $L / 2}] $yNg}
    foreach xs $srcs {
        vbar $xs [expr {$yNg + $wn - 0.07}] [expr {$y_vss2 + 0.3}] 0.13
        vbar $xs [expr {$y_vdd0 + 0.3}] [expr {$yPg - $wp + 0.07}] 0.13
    }
    vbar $xd [expr {$yPg - 0.07}] [expr {$yNg + 0.07}] 0.13
    pcont $xi $y_pc
    rect poly $xi [expr {$y_pc - 0.15}] [lindex $gates 0] [expr {$y_pc + 0.15}]
    return [list $xi $xd]
}
# metal2 from (x, y_pc) to a metal3 track: via1 on the contact or join, via2 on the track
proc to_track {x t} {
    global y_pc trk
    via1 $x $y_pc y
    rect metal2 [expr {$x - 0.1}] $y_pc [expr {$x + 0.1}] $trk($t)
    via2 $x $trk($t)
}
proc track {t x0 x1} {
    global trk W_M3
    rect metal3 [expr {min($x0, $x1) - 0.145}] [expr {$trk($t) - $W_M3 / 2}] [expr {max($x0, $x1) + 0.145}] [expr {$trk($t) + $W_M3 / 2}]
}

# ---------------------------------------------------------------------------------------------
# The column (or the slice)

if {$mode eq "full"} {
    set top tdc_sampler
    set slots {}
    for {set s 0} {$s < $NSLOT} {incr s} {lappend slots $s}
    set leaves {0 1 2 3 4 5 6 7}
} else {
    set top tdc_sampler_slice
    set slots {0 1 2 3 4 5}
    set leaves {0}
}
load [set drawing $top]
set x_L 0.0
set x_R [expr {[lindex $slots end] * $P + $X_AX + $P / 2.0}]
proc xax {s} {return [expr {$s * $::P + $::X_AX}]}

rail vss $x_L $x_R $y_vss0
rail vdd $x_L $x_R $y_vdd0
rail vss $x_L $x_R $y_vss2
rect nwell $x_L $y_nw $x_R $y_pc
# the bottom vss rail to the top one, on metal2 where a slot's SAFF ends (every fourth slot)
foreach s $slots {
    if {$s % 4 != 0 && $s != [lindex $slots end]} {continue}
    set x [expr {$s == [lindex $slots end] ? $x_R - 0.5 : [xax $s] - $P / 2.0}]
    via1 $x [expr {$y_vss0 + $W_RAIL / 2}] y
    via1 $x [expr {$y_vss2 + $W_RAIL / 2}] y
    rect metal2 [expr {$x - 0.1}] [expr {$y_vss0 + $W_RAIL / 2}] [expr {$x + 0.1}] [expr {$y_vss2 + $W_RAIL / 2}]
}

# SAFFs: slot 0 the edge dummy, inputs and clock on vss; slots 1 and 33 ends with the clock on vss
set tname(1) 0
for {set s 2} {$s <= 32} {incr s} {set tname($s) [expr {$s - 1}]}
set tname(33) d
foreach s $slots {
    set xa [xax $s]
    box 0 0 0 0
    # Each SAFF is placed flipped, so t (the right entry) meets its inn side and c its inp side.
    getcell tdc_saff h child 0 0 parent [g $xa] 0
    if {$s == 0} {
        foreach u [list $u_in [expr {-$u_in}]] {
            via1 [expr {$xa + $u}] [expr {$y_vss0 + $W_RAIL / 2}] y
            rect metal2 [expr {$xa + $u - 0.1}] [expr {$y_vss0 + $W_RAIL / 2}] [expr {$xa + $u + 0.1}] $y_ic
        }
    } else {
        foreach {pfx u} [list t $u_in c [expr {-$u_in}]] {
            rect metal2 [expr {$xa + $u - 0.1}] 0 [expr {$xa + $u + 0.1}] $y_ic
            if {[info exists tname($s)]} {
                pinlabel $pfx$tname($s) metal2 [expr {$xa + $u - 0.1}] 0 [expr {$xa + $u + 0.1}] 0.4
            }
        }
    }
    if {$s in {0 1 33}} {
        via1 $xa [expr {$y_vss0 + $W_RAIL / 2}] y
        rect metal2 [expr {$xa - 0.1}] [expr {$y_vss0 + $W_RAIL / 2}] [expr {$xa + 0.1}] $y_tc
    }
    # q and qb risers to the top edge; with the SAFF flipped, the right riser is its qb, which
    # carries the code bit of odd SAFFs, and the left one its q, for even ones (slot s holds SAFF s - 1)
    foreach u [list $u_r [expr {-$u_r}]] {
        rect metal4 [expr {$xa + $u - 0.1}] $y_vdd1 [expr {$xa + $u + 0.1}] $y_top
    }
    if {$s >= 2 && $s <= 32} {
        set k [expr {$s - 1}]
        set u [expr {$k % 2 ? $u_r : -$u_r}]
        pinlabel q[expr {$k - 1}] metal4 [expr {$xa + $u - 0.1}] [expr {$y_top - 0.4}] [expr {$xa + $u + 0.1}] $y_top
    }
}

# Leaves: leaf k at x = (4k+4) P drives SAFFs 4k+1 .. 4k+4 (slots 4k+2 .. 4k+5); leaf 7 drives
# SAFFs 29 .. 31 and the stop_out buffer over slot 33
foreach k $leaves {
    set io [treeinv 4 [expr {(4 * $k + 4) * $P}]]
    set leaf_in($k) [lindex $io 0]
    set xo [lindex $io 1]
    via1 $xo $y_pc y
    rect metal2 [expr {$xo - 0.1}] $trk(ck) [expr {$xo + 0.1}] $y_pc
    via2 $xo $trk(ck)
    set s0 [expr {4 * $k + 2}]
    set s1 [expr {min(4 * $k + 5, 33)}]
    track ck [xax $s0] [xax $s1]
    box [g [expr {[xax $s0] - 0.1}]] [g [expr {$trk(ck) - 0.1}]] [g [expr {[xax $s0] + 0.1}]] [g [expr {$trk(ck) + 0.1}]]
    label ck$k c metal3
    for {set s $s0} {$s <= $s1} {incr s} {
        if {$s == 33} {continue}
        via2 [xax $s] $trk(ck)
        rect metal2 [expr {[xax $s] - 0.1}] $y_clk [expr {[xax $s] + 0.1}] $trk(ck)
    }
}

if {$mode eq "full"} {
    # level 3, 2 and 1: each output at the midpoint of its two loads' inputs, so that both
    # branches are equal; the inverter lies left of its output by the drain offset
    proc level {stage in_a in_b tin tout} {
        global cg
        set xo [expr {($in_a + $in_b) / 2.0}]
        set io [treeinv $stage [expr {$xo - $cg}]]
        to_track [lindex $io 1] $tout
        track $tout $in_a $in_b
        return [lindex $io 0]
    }
    foreach k $leaves {to_track $leaf_in($k) s3}
    for {set j 0} {$j < 4} {incr j} {
        set l3_in($j) [level 3 $leaf_in([expr {2 * $j}]) $leaf_in([expr {2 * $j + 1}]) s2 s3]
        to_track $l3_in($j) s2
    }
    for {set j 0} {$j < 2} {incr j} {
        set l2_in($j) [level 2 $l3_in([expr {2 * $j}]) $l3_in([expr {2 * $j + 1}]) s1 s2]
        to_track $l2_in($j) s1
    }
    set l1_in [level 1 $l2_in(0) $l2_in(1) s0 s1]
    to_track $l1_in s0
    # stop input buffer right of level 1: stop from the top edge to its first inverter, whose
    # output runs in the channel to the second, which drives level 1 on s0
    set io1 [treeinv i1 [expr {18 * $P + 0.5}]]
    set io2 [treeinv i2 [expr {18 * $P + 2.2}]]
    hbar $y_pc [lindex $io1 1] [lindex $io2 0] 0.105
    to_track [lindex $io2 1] s0
    track s0 $l1_in [lindex $io2 1]
    set xs [lindex $io1 0]
    via1 $xs $y_pc y
    rect metal2 [expr {$xs - 0.1}] $y_pc [expr {$xs + 0.1}] $y_top
    pinlabel stop metal2 [expr {$xs - 0.1}] [expr {$y_top - 0.4}] [expr {$xs + 0.1}] $y_top
    # stop_out buffer over slot 33: its input on ck7 where SAFF 32 would take its clock
    set io5 [treeinv 5 [expr {[xax 33] + 0.45}]]
    set io6 [treeinv 6 [expr {[xax 33] + 1.65}]]
    set xi [lindex $io5 0]
    via1 $xi $y_pc y
    rect metal2 [expr {$xi - 0.1}] $trk(ck) [expr {$xi + 0.1}] $y_pc
    via2 $xi $trk(ck)
    hbar $y_pc [lindex $io5 1] [lindex $io6 0] 0.105
    # stop_out up over the tracks, then left to reach the top edge over slot 33
    set xo [lindex $io6 1]
    set xp [expr {[xax 33] + 1.2}]
    set yj [expr {$trk(s0) + 0.5}]
    via1 $xo $y_pc y
    rect metal2 [expr {$xo - 0.1}] $y_pc [expr {$xo + 0.1}] [expr {$yj + 0.1}]
    rect metal2 [expr {$xp - 0.1}] [expr {$yj - 0.1}] [expr {$xo + 0.1}] [expr {$yj + 0.1}]
    rect metal2 [expr {$xp - 0.1}] $yj [expr {$xp + 0.1}] $y_top
    pinlabel stop_out metal2 [expr {$xp - 0.1}] [expr {$y_top - 0.4}] [expr {$xp + 0.1}] $y_top
} else {
    # slice: leaf 0's input from the top edge
    set xs $leaf_in(0)
    via1 $xs $y_pc y
    rect metal2 [expr {$xs - 0.1}] $y_pc [expr {$xs + 0.1}] $y_top
    pinlabel s3a metal2 [expr {$xs - 0.1}] [expr {$y_top - 0.4}] [expr {$xs + 0.1}] $y_top
}
pinlabel vdd metal1 [expr {$x_L + 0.05}] [expr {$y_vdd0 + 0.1}] [expr {$x_L + 0.55}] [expr {$y_vdd1 - 0.1}]
pinlabel vss metal1 [expr {$x_L + 0.05}] [expr {$y_vss0 + 0.1}] [expr {$x_L + 0.55}] [expr {$y_vss0 + $W_RAIL - 0.1}]

select top cell
puts "layout: $top, [llength $slots] slots at pitch [g $P] um, SAFF [g [expr {2 * ($u_r + 0.1)}]] x [g $y_vdd1] um, block [g [expr {$x_R - $x_L}]] x [g $y_top] um"
drc check
drc catchup
set drcn [drc list count total]
puts "layout: magic drc errors $drcn"

gds write [file join $root build layout $top.gds]
writeall force
quit -noprompt
