# strongarm: the StrongARM latch of melsense with its clock buffer, output
# inverters and NOR SR latch (spice/strongarm.spice), drawn for Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strongarm.tcl
# from the project's root (make build/gds/strongarm.gds); writes build/gds/strongarm.gds.
#
# Plan (x from the block's left edge, y from its bottom, um; 22.5 x 12.3):
#   the latch core is mirrored about the axis x = AXIS: the tail, the input
#   pair, the cross-coupled pairs, the precharge devices and the two output
#   inverters sit at mirrored places, and every wire of OA, OB, P, N, INP and
#   INN has its mirror image in the other net of the pair; lines that cross
#   the axis trade lanes there (proc swap), and CK reaches the core from above
#   and from below with an unloaded mirror of each line over the other half.
#   The StrongARM turns fractions of a femtofarad of difference between its
#   sides into millivolts of offset (see the failure notes on the drawn
#   latch), so the core is closed by VSS walls on both sides (the extraction
#   couples over 8 um) and VSS screens around the lane swaps.
#   Rows from the bottom: VSS strap, tail, input pair, NMOS cross pair, PMOS
#   row (cross pair, precharge, inverter PMOS), VDDA strap. The SR latch and
#   the clock buffer stand beside the core on the right, one gate a column
#   (NMOS low, PMOS in the PMOS row). Layers: met1 inside devices, gate bars
#   and straps; met2 horizontal tracks and lines; met3 vertical spines;
#   met5 VSS plate (own cell, design review R24) over the whole block.
# Ports: INP, INN on the left edge (met2); CLKC, Q, QB on the bottom edge
# (met3); VSS (bottom) and VDDA (top) straps on met1. Probed nets carry
# labels: OA, OB, P, N, TL, CK, S, R.

drc off


# Layout rules (sky130, um)
set M1_W         0.26   ;# via.5a: met1 under a 0.26 via1 landing, and met1.1
set M2_W         0.30   ;# met2.1 with via.4a/met2.5 around via1
set M3_W         0.34   ;# met3.1 (0.30) with via2's met3.4 (0.025) around 0.28
set TAP_H        0.41   ;# licon.5/7: tap diffusion around a 0.17 licon (0.12)
set RAIL_H       0.80   ;# strap height: width of the supply straps

# Magic device generators: gate centre offset from the cell origin when the
# poly contact is drawn on one side only (the generator centres the cell's
# box; 0.155 um for nfet, 0.18 um for pfet, from gate_to_polycont 0.275/0.32)
set GATE_DY(n) 0.155
set GATE_DY(p) 0.18
set G2PC(n)    0.275    ;# gate edge to poly contact centre, generator's rule
set G2PC(p)    0.32

proc um {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc hline {layer x0 x1 y w} { rect $layer [expr {min($x0,$x1)}] [expr {$y-$w/2.0}] [expr {max($x0,$x1)}] [expr {$y+$w/2.0}] }
proc vline {layer x y0 y1 w} { rect $layer [expr {$x-$w/2.0}] [expr {min($y0,$y1)}] [expr {$x+$w/2.0}] [expr {max($y0,$y1)}] }

# via1: 0.26 square (via.1a + 2 via.4a), met1 0.03 beyond it up/down, met2
# 0.03 beyond it left/right (via.5a, met2.5 directional)
proc v1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2: 0.28 square (via2.1a + 2 via2.4), met2 0.045 beyond it left/right
# (via2.4a), met3 0.025 around it (met3.4)
proc v2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3: 0.32 square (via3.1 + 2 via3.4), met3 0.03 beyond it left/right
proc v3 {x y} {
    rect metal3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# via1 on a horizontal met1 bar: its met1 0.03 beyond it left/right instead
proc v1h {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }

# One kit device from Magic's generator, its gate (channel) centred at x, y;
# side = top (poly contact above, source/drain columns free below: NMOS to
# the VSS strap) or bot (contact below, columns free above: PMOS to VDDA).
proc dev {name kind w l nf x y side} {
    global GATE_DY
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set p [sky130::${type}_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0] { dict set p $k $v }
    if {$side eq "top"} { dict set p topc 1; dict set p botc 0 } else { dict set p topc 0; dict set p botc 1 }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    set oy [expr {$side eq "top" ? $y + $GATE_DY($kind) : $y - $GATE_DY($kind)}]
    box values [um $x] [um $oy] [um $x] [um $oy]
    getcell $def child 0 0
    identify $name
    select clear
}
# gate pad centre (y) of a device drawn by dev
proc pady {kind w y side} {
    global G2PC
    return [expr {$side eq "top" ? $y + $w/2.0 + $G2PC($kind) : $y - $w/2.0 - $G2PC($kind)}]
}
# tap strip under a strap: diffusion, licon row, li, mcon row
proc tapstrip {kind x0 x1 y} {
    global TAP_H
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $d $x0 [expr {$y-$TAP_H/2}] $x1 [expr {$y+$TAP_H/2}]
    rect locali [expr {$x0+0.10}] [expr {$y-0.085}] [expr {$x1-0.10}] [expr {$y+0.085}]
    rect $c [expr {$x0+0.20}] [expr {$y-0.085}] [expr {$x1-0.20}] [expr {$y+0.085}]
    rect viali [expr {$x0+0.30}] [expr {$y-0.085}] [expr {$x1-0.30}] [expr {$y+0.085}]
}
proc lab {name layer x y} {
    box values [um [expr {$x-0.05}]] [um [expr {$y-0.05}]] [um [expr {$x+0.05}]] [um [expr {$y+0.05}]]
    label $name c $layer
}
proc portlab {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# ---- geometry ----
set AXIS  6.6          ;# the core's mirror axis
set WB   22.5          ;# block width
set HB   12.3          ;# block height
set yT    2.2          ;# tail row (and the SR latch's and buffer's NMOS)
set yI    4.6          ;# input pair row (and the output inverters' NMOS)
set yN    7.2          ;# NMOS cross pair row
set yP   10.2          ;# PMOS row: 3 um over the NMOS cross pair, room for the output lanes and the VDDA bar that screens them from the PMOS row
set yVSS  0.4          ;# VSS strap centre
set yVDD [expr {$HB - $RAIL_H/2}]
set yNW  [expr {$yP - 1.5}]   ;# nwell bottom: below the generator's own nwell of every PMOS (no notch: nwell.2a), 0.6 above the NMOS row's diffusion (nwell.7: 0.34)

# The plate cell first (design review R24: met5 VSS plate over the latch, in
# a cell of its own): met5 over the whole block, its via4 on a met4 pad that
# the block's VSS strap reaches through a via stack at (PLATE_X, yVSS).
set PLATE_X $AXIS             ;# on the axis: the stack adds equal metal to both halves
load strongarm_vss_plate
rect metal5 0 0 $WB $HB
rect metal4 [expr {$PLATE_X-0.7}] 0.2 [expr {$PLATE_X+0.7}] 2.2
rect via4   [expr {$PLATE_X-0.59}] 0.91 [expr {$PLATE_X+0.59}] 2.09   ;# via4.1 + 2 via4.4 = 1.18, met5 0.12 around (met5.3)
load strongarm

proc X {dx} { global AXIS; return [expr {$AXIS + $dx}] }
proc mirror {dx} { return [list [X [expr {-$dx}]] [X $dx]] }

# ---- devices ----
# Core, mirrored pairs (left name, right name). Every MOS of the core is on
# a mirrored place, so that OA/OB and P/N see equal devices at equal distance.
# Tail: two fingers of 1 um at +-0.6 um (netgen merges them into XMT, 2 um).
foreach {nm dx} {XMTa -0.6 XMTb 0.6} { dev $nm n 1 0.15 1 [X $dx] $yT top }
# Input pair: two fingers of 2/1 um each, drain (P/N) in the middle, sources
# (TL) outside; 4 um^2 a side as the schematic.
foreach {nm dx} {XMI1 -2.41 XMI2 2.41} { dev $nm n 2 1 2 [X $dx] $yI top }
# Cross pairs: two fingers of 1/0.5 um; NMOS drain OA/OB in the middle.
foreach {nm dx} {XMN1 -3.2 XMN2 3.2} { dev $nm n 1 0.5 2 [X $dx] $yN top }
foreach {nm dx} {XMP1 -3.2 XMP2 3.2} { dev $nm p 1 0.5 2 [X $dx] $yP bot }
# Precharge: XR1/XR2 on OA/OB next to the axis, XR3/XR4 on P/N beside them;
# their gates (CK) contacted above, under the CK line, away from the output
# lanes, and their sources taken down to a VDDA bar that screens the lanes
# from the PMOS row.
foreach {nm dx} {XR1 -0.55 XR2 0.55 XR3 -1.6 XR4 1.6} { dev $nm p 1 0.15 1 [X $dx] $yP top }
# Output inverters at the outer ends: equal gate loads on OA and OB.
foreach {nm dx} {XSIn -4.9 XRIn 4.9} { dev $nm n 1 0.15 1 [X $dx] $yI top }
foreach {nm dx} {XSIp -4.9 XRIp 4.9} { dev $nm p 0.42 0.3 1 [X $dx] $yP bot }
# SR latch, one gate a column (pitch 1.25 um: 0.88 um of PMOS diffusion,
# 0.27 um to the next (difftap.3) and room for the via stacks): S, Q, QB, R.
set cS [X 7.2]; set cQ [X 8.45]; set cQB [X 9.7]; set cR [X 10.95]
dev XBn1 n 0.42 0.15 1 $cS  $yT top; dev XBp1 p 1.26 0.3 1 $cS  $yP bot
dev XBn2 n 0.42 0.15 1 $cQ  $yT top; dev XBp2 p 1.26 0.3 1 $cQ  $yP bot
dev XQn2 n 0.42 0.15 1 $cQB $yT top; dev XQp2 p 1.26 0.3 1 $cQB $yP bot
dev XQn1 n 0.42 0.15 1 $cR  $yT top; dev XQp1 p 1.26 0.3 1 $cR  $yP bot
# Clock buffer: CLKC -> CKB -> CK; the second PMOS as four fingers of 1.68 um.
set cB1 [X 12.2]; set cB2 [X 14.2]
dev XB1n n 0.42 0.15 1 $cB1 $yT top; dev XB1p p 0.84 0.15 1 $cB1 $yP bot
dev XB2n n 1.68 0.15 1 $cB2 $yT top; dev XB2p p 1.68 0.3 4 $cB2 $yP bot

# ---- wells, taps, straps ----
rect nwell 0.1 $yNW [expr {$WB-0.1}] $HB
tapstrip p 0.3 [expr {$WB-0.3}] $yVSS
tapstrip n 0.3 [expr {$WB-0.3}] $yVDD
rect metal1 0 0 $WB $RAIL_H
rect metal1 0 [expr {$HB-$RAIL_H}] $WB $HB

# source columns to the straps (met1, column width 0.23 as the generator's)
proc tovss {x ybot} { global RAIL_H; rect metal1 [expr {$x-0.115}] [expr {$RAIL_H-0.1}] [expr {$x+0.115}] [expr {$ybot+0.05}] }
proc tovdd {x ytop} { global HB RAIL_H; rect metal1 [expr {$x-0.115}] [expr {$ytop-0.05}] [expr {$x+0.115}] [expr {$HB-$RAIL_H+0.1}] }
foreach x [mirror 0.82] { tovss $x [expr {$yT-0.5}] }            ;# tail sources
foreach x [mirror 5.12] { tovss $x [expr {$yI-0.5}] }            ;# inverter NMOS sources
foreach dx {6.98 8.67 9.48 11.17 11.98} { tovss [X $dx] [expr {$yT-0.21}] }
tovss [X 13.98] [expr {$yT-0.84}]
foreach x [concat [mirror 3.99] [mirror 2.41]] { tovdd $x [expr {$yP+0.5}] }
# precharge sources down to the VDDA bar, which rises to the strap on met3 on the axis
set yVB [expr {$yP-1.0}]
foreach x [concat [mirror 0.33] [mirror 1.38]] { rect metal1 [expr {$x-0.115}] [expr {$yVB-0.05}] [expr {$x+0.115}] [expr {$yP-0.45}] }
hline metal1 [X -1.495] [X 1.495] $yVB $M1_W
v1h [X 0] $yVB
v2 [X 0] $yVB
vline metal3 [X 0] $yVB [expr {$HB-$RAIL_H/2}] $M3_W
v12 [X 0] [expr {$HB-$RAIL_H/2}]
foreach x [mirror 5.195] { tovdd $x [expr {$yP+0.21}] }
foreach dx {6.905 11.245} { tovdd [X $dx] [expr {$yP+0.63}] }
tovdd [X 11.98] [expr {$yP+0.42}]
foreach dx {13.02 14.2 15.38} { tovdd [X $dx] [expr {$yP+0.84}] }

# ---- gate bars and links (met1) ----
set pT  [pady n 1 $yT top]       ;# tail
set pI  [pady n 2 $yI top]       ;# input pair
set pN  [pady n 1 $yN top]       ;# NMOS cross pair
set pP  [pady p 1 $yP bot]       ;# PMOS cross pair
set pIv [pady n 1 $yI top]       ;# inverter NMOS
set pIp [pady p 0.42 $yP bot]    ;# inverter PMOS
hline metal1 [X -0.8] [X 0.8] $pT $M1_W                    ;# tail gates: CK
hline metal1 [X -1.8] [X 1.8] [pady p 1 $yP top] $M1_W    ;# precharge gates: CK
foreach s {-1 1} {
    hline metal1 [X [expr {$s*3.555}]] [X [expr {$s*1.265}]] $pI $M1_W   ;# input gates
    hline metal1 [X [expr {$s*3.845}]] [X [expr {$s*2.555}]] $pN $M1_W   ;# cross NMOS gates
    hline metal1 [X [expr {$s*3.845}]] [X [expr {$s*2.555}]] $pP $M1_W   ;# cross PMOS gates
    vline metal1 [X [expr {$s*3.595}]] $pN $pP $M1_W                     ;# cross gates joined
    vline metal1 [X [expr {$s*4.9}]] $pIv $pIp $M1_W                     ;# inverter gates
}
# SR latch and buffer columns: NMOS gate to PMOS gate
set pLn [pady n 0.42 $yT top]
foreach c [list $cS $cQ $cQB $cR] { vline metal1 $c $pLn [pady p 1.26 $yP bot] $M1_W }
vline metal1 $cB1 $pLn [pady p 0.84 $yP bot] $M1_W
set pB2p [pady p 1.68 $yP bot]
vline metal1 $cB2 [pady n 1.68 $yT top] $pB2p $M1_W
hline metal1 [X 13.115] [X 15.285] $pB2p $M1_W             ;# the four fingers' gates

# ---- TL: tail drains to the input pair's sources ----
hline metal1 [X -0.38] [X 0.38] $yT 0.32   ;# as tall as the via1 landing on it (no notch: met1.2)
v1 [X 0] $yT
vline metal2 [X 0] $yT [expr {$yI-0.7}] $M2_W
hline metal2 [X -3.7] [X 3.7] [expr {$yI-0.7}] $M2_W
foreach dx {-3.7 -1.12 1.12 3.7} { v1 [X $dx] [expr {$yI-0.7}] }

# ---- the lane swap on the axis, for INP/INN and for OA/OB: two lines in
# lanes lo and hi (met2) trade lanes between x = -SW and +SW. The one going
# from lo (left) to hi (right) steps over in met3, the other, from hi (left)
# to lo (right), under in met1 along the mirror image of the same Z; so the
# lanes themselves are mirror images, and the two Zs differ in layer only
# (a trim on OB, below, balances what that leaves).
set SW 0.35                     ;# half the swap: via pads 0.355 apart (met2.2)
proc swap {ylo yhi} {
    global SW M1_W M2_W M3_W
    set ym [expr {($ylo+$yhi)/2.0}]
    v2 [X [expr {-$SW}]] $ylo
    vline metal3 [X [expr {-$SW}]] $ylo $ym $M3_W
    hline metal3 [X [expr {-$SW-$M3_W/2}]] [X [expr {$SW+$M3_W/2}]] $ym $M3_W
    vline metal3 [X $SW] $ym $yhi $M3_W
    v2 [X $SW] $yhi
    v1 [X $SW] $ylo
    vline metal1 [X $SW] $ylo $ym $M1_W
    hline metal1 [X [expr {-$SW-$M1_W/2}]] [X [expr {$SW+$M1_W/2}]] $ym $M1_W
    vline metal1 [X [expr {-$SW}]] $ym $yhi $M1_W
    v1 [X [expr {-$SW}]] $yhi
}

# ---- inputs: INP and INN come from the left edge in two lanes, L (low)
# and H (high), and swap lanes at the axis: each input is in lane L over its
# own half, where an equal short met1 stub takes its gate, and in lane H over
# the other half, so that both inputs see the same metal (the P/N tracks lie
# next to lane H). Both lines end at the same place right of the core. ----
set yL [expr {$yI+1.45}]
set yH [expr {$yI+1.89}]
hline metal2 0 [X [expr {-$SW}]] $yL $M2_W                      ;# INP, lane L, left
hline metal2 [X $SW] [X 5.1] $yH $M2_W                           ;# INP, lane H, right
hline metal2 0 [X [expr {-$SW}]] $yH $M2_W                      ;# INN, lane H, left
hline metal2 [X $SW] [X 5.1] $yL $M2_W                           ;# INN, lane L, right
swap $yL $yH
foreach s {-1 1} {
    vline metal1 [X [expr {$s*1.765}]] $pI [expr {$yL+0.16}] $M1_W
    v1 [X [expr {$s*1.765}]] $yL
}

# ---- P and N: pair drain, cross NMOS sources, precharge; mirrored spines ----
foreach s {-1 1} {
    set xs [X [expr {$s*2.41}]]
    v12 $xs [expr {$yI+0.6}]
    vline metal3 $xs [expr {$yI+0.6}] [expr {$yP+0.22}] $M3_W
    v1 [X [expr {$s*3.99}]] [expr {$yN-0.22}]
    v1 $xs [expr {$yN-0.22}]
    hline metal2 [X [expr {$s*3.99}]] $xs [expr {$yN-0.22}] $M2_W
    v2 $xs [expr {$yN-0.22}]
    hline metal2 $xs [X [expr {$s*1.82}]] [expr {$yP+0.22}] $M2_W
    v1 [X [expr {$s*1.82}]] [expr {$yP+0.22}]
    v2 $xs [expr {$yP+0.22}]
}

# ---- OA and OB: cross-pair drains, precharge, inverter gates, and the
# cross-coupling to the other side's gates. Each output has a spine over
# its own half; the two cross lines run in lanes A (low) and B (high) of the
# gap between the NMOS and PMOS rows and swap lanes at the axis, so that each
# output runs lane A over its own half (to its inverter) and lane B over the
# other (to the other side's gates): equal length, equal neighbours. ----
set yA [expr {$yN+0.8}]
set yB [expr {$yN+1.24}]
foreach s {-1 1} {
    set xo [X [expr {$s*3.2}]]
    v12 $xo [expr {$yN+0.22}]
    vline metal3 $xo [expr {$yN+0.22}] [expr {$yP-0.22}] $M3_W
    v1 $xo [expr {$yP-0.22}]
    v1 [X [expr {$s*0.77}]] [expr {$yP-0.22}]
    hline metal2 $xo [X [expr {$s*0.77}]] [expr {$yP-0.22}] $M2_W
    v2 $xo [expr {$yP-0.22}]
}
v2 [X -3.2] $yA                 ;# OA spine to lane A
v2 [X 3.2] $yA                  ;# OB spine to lane A
# OA: lane A on the left (its inverter's gate), lane B on the right (the
# right side's gates); OB the mirror image
hline metal2 [X -4.9] [X [expr {-$SW}]] $yA $M2_W
v1 [X -4.9] $yA
hline metal2 [X $SW] [X 3.595] $yB $M2_W
v1 [X 3.595] $yB
hline metal2 [X -3.595] [X [expr {-$SW}]] $yB $M2_W
v1 [X -3.595] $yB
hline metal2 [X $SW] [X 4.9] $yA $M2_W
v1 [X 4.9] $yA
swap $yA $yB

# Trim: the lane swap steps OA over in met3 and OB under in met1; OA's step
# sees the screens and the plate, and adds ~0.15 fF to ground that OB's does
# not (extraction: OA 7.11 fF, OB 6.97 fF without the trim). A met1 stub on
# OB's inverter gate link, toward the right wall, gives OB the same (TRIM_L,
# sized on the extracted block: it centres the offset row's three corners).
set TRIM_L 1.05
hline metal1 [X 4.9] [X [expr {4.9+$TRIM_L}]] $yN $M1_W

# ---- S and R: inverter outputs, spines at the outer ends ----
foreach s {-1 1} {
    set xs [X [expr {$s*5.6}]]
    v1 [X [expr {$s*4.68}]] $yI
    hline metal2 [X [expr {$s*4.68}]] $xs $yI $M2_W
    v2 $xs $yI
    v1 [X [expr {$s*4.605}]] $yP
    hline metal2 [X [expr {$s*4.605}]] $xs $yP $M2_W
    v2 $xs $yP
}
set yS 1.1
vline metal3 [X -5.6] $yS $yP $M3_W
vline metal3 [X 5.6] $yI $yP $M3_W
# S under the core to the SR latch's S column
v2 [X -5.6] $yS
hline metal2 [X -5.6] [X 7.0] $yS $M2_W
v2 [X 7.0] $yS
vline metal3 [X 7.0] $yS 4.0 $M3_W
v2 [X 7.0] 4.0
hline metal2 [X 7.0] $cS 4.0 $M2_W
v1 $cS 4.0
# R to the SR latch's R column, straight on from the inverter's R stub
# (below the OB inverter's gate link, as S's stub is below OA's)
hline metal2 [X 5.6] $cR $yI $M2_W
v1 $cR $yI

# ---- SR latch ----
hline metal1 [X 7.42] [X 8.23] $yT 0.32          ;# QB: XBn1, XBn2 drains (as tall as the via1 landing)
hline metal1 [X 9.92] [X 10.73] $yT 0.32         ;# Q: XQn2, XQn1 drains
hline metal1 [X 7.495] [X 8.155] $yP 0.23        ;# BP1
hline metal1 [X 9.995] [X 10.655] $yP 0.23       ;# QP1
set xQB [X 8.745]; set xQ [X 9.405]
v1 [X 7.8] $yT
hline metal2 [X 7.8] $xQB $yT $M2_W
v2 $xQB $yT
v12 $xQB $yP
vline metal3 $xQB 0 $yP $M3_W
v1 [X 10.3] $yT
hline metal2 $xQ [X 10.3] $yT $M2_W
v2 $xQ $yT
v12 $xQ $yP
vline metal3 $xQ 0 $yP $M3_W
v2 $xQ 6.0
hline metal2 $cQ $xQ 6.0 $M2_W
v1 $cQ 6.0
v2 $xQB 6.6
hline metal2 $xQB $cQB 6.6 $M2_W
v1 $cQB 6.6

# ---- clock buffer ----
set xCLKC [X 11.75]
vline metal3 $xCLKC 0 3.5 $M3_W
v2 $xCLKC 3.5
hline metal2 $xCLKC $cB1 3.5 $M2_W
v1 $cB1 3.5
set xCKB [X 12.42]
v12 $xCKB $yT
v12 $xCKB $yP
vline metal3 $xCKB $yT $yP $M3_W
v2 $xCKB 5.2
hline metal2 $xCKB $cB2 5.2 $M2_W
v1 $cB2 5.2
set xCK [X 14.79]
set yCK [expr {$yP+1.05}]
v1 [X 13.61] $yP
v1 $xCK $yP
hline metal2 [X 13.61] $xCK $yP $M2_W
v2 $xCK $yP
v1 [X 14.42] $yT
hline metal2 [X 14.42] $xCK $yT $M2_W
v2 $xCK $yT
vline metal3 $xCK $yT $yCK $M3_W
v2 $xCK $yCK
# CK reaches the core twice, from above (precharge gates, under the CK
# line) and from below (tail gates); no CK wire crosses the
# core's middle, where the input and output lines change lanes.
v2 $xCK $pT
hline metal2 [X 0.6] $xCK $pT $M2_W
v1h [X 0.6] $pT
# ... and with no load, the mirror of the lower line over the left half
hline metal2 [X -5.9] [X -0.6] $pT $M2_W
v1h [X -0.6] $pT
hline metal2 [X 0] $xCK $yCK $M2_W
# CK's line above the PMOS row runs on to the left end of the core with no
# load: both halves of the core see the same CK metal
hline metal2 [X -5.9] [X 0] $yCK $M2_W
v1 [X 0] [expr {[pady p 1 $yP top]+0.1}]      ;# CK line onto the precharge gates

# ---- screens: VSS met3 lines at +-SCR_X, from the VSS strap up past the
# output lanes, between the two lane swaps (whose met3 steps see only the
# screens) and the P/N spines. ----
set SCR_X 1.1
foreach s {-1 1} {
    set xs [X [expr {$s*$SCR_X}]]
    v12 $xs $yVSS
    vline metal3 $xs $yVSS [expr {$yB+0.5}] $M3_W
}

# ---- walls: VSS-tied met1/met2/met3 walls on both sides of the core, so
# that each side's nets see the same surroundings within the extraction's
# side halo (8 um): on the left the block's edge (the preamp beyond it), on
# the right the SR latch and the clock buffer. Met2 is open where a line
# crosses; both walls have the same openings. ----
set WALL_X 6.3
set yCKb $pT
set gaps [lsort -real [list $yS $yCKb $yI $yL $yH $yCK]]
set wb [expr {$RAIL_H-0.1}]
set wt [expr {$HB-$RAIL_H-0.3}]
foreach s {-1 1} {
    set xw [X [expr {$s*$WALL_X}]]
    vline metal1 $xw $wb $wt $M1_W
    vline metal3 $xw [expr {$wb+0.3}] $wt $M3_W
    set y0 [expr {$wb+0.3}]
    foreach g $gaps {
        set y1 [expr {$g-0.29}]
        if {$y1 - $y0 > 0.6} {
            vline metal2 $xw $y0 $y1 $M2_W
            v12 $xw [expr {($y0+$y1)/2.0}]
        }
        set y0 [expr {$g+0.29}]
    }
    if {$wt - $y0 > 0.6} {
        vline metal2 $xw $y0 $wt $M2_W
        v12 $xw [expr {($y0+$wt)/2.0}]
    }
}

# ---- VSS to the plate ----
v1 $PLATE_X $yVSS
v2 $PLATE_X $yVSS
v3 $PLATE_X $yVSS
rect metal3 [expr {$PLATE_X-0.3}] [expr {$yVSS-0.25}] [expr {$PLATE_X+0.3}] [expr {$yVSS+0.25}]   ;# met3.6: 0.24 um^2
box values [um 0] [um 0] [um 0] [um 0]
getcell strongarm_vss_plate child 0 0
identify PLATE
select clear

# ---- ports and probed nets ----
portlab VSS  metal1 0 0 $WB $RAIL_H
portlab VDDA metal1 0 [expr {$HB-$RAIL_H}] $WB $HB
portlab INP  metal2 0 [expr {$yL-0.15}] 0.3 [expr {$yL+0.15}]
portlab INN  metal2 0 [expr {$yH-0.15}] 0.3 [expr {$yH+0.15}]
portlab QB   metal3 [expr {$xQB-0.17}] 0 [expr {$xQB+0.17}] 0.3
portlab Q    metal3 [expr {$xQ-0.17}] 0 [expr {$xQ+0.17}] 0.3
portlab CLKC metal3 [expr {$xCLKC-0.17}] 0 [expr {$xCLKC+0.17}] 0.3
lab OA metal3 [X -3.2] [expr {$yN+0.6}]
lab OB metal3 [X 3.2]  [expr {$yN+0.6}]
lab P  metal3 [X -2.41] [expr {$yI+1.2}]
lab N  metal3 [X 2.41]  [expr {$yI+1.2}]
lab TL metal2 [X 2.5] [expr {$yI-0.7}]
lab CK metal2 [X 5.0] $yCK
lab S  metal3 [X -5.6] 3.0
lab R  metal3 [X 5.6] 7.0

select top cell
gds write build/gds/strongarm.gds
quit -noprompt
