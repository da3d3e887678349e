# preamp: the comparator's two-stage preamp (spice/preamp.spice), drawn with
# the kit's own Magic device generators and hand-placed wiring.
# Run from the project's root by `make build/gds/preamp.gds`; writes
# build/gds/preamp.gds. Every length in um.
#
# Floor plan (82.2 x 61.3 um, band 3 on the right, under the array's
# TP/TN corner): devices on the left (x < 44), the offset-storage
# capacitors on the right under a met5 VSS plate (design review R24).
# Ports: INP, INN top edge (TP/TN come down from the array); AZ, PD left
# edge (switch row); IBP bottom edge (front end); OUTP, OUTN right edge
# (latch); VDDA and VSS as met4 straps from the bottom edge to the top edge.
# Layers: met1 inside devices, met2 horizontal buses, met3 vertical trunks,
# met4 power straps and capacitor top plates, met5 the plate.
#
# Matching (architecture, "Drawn blocks beyond the array"): every matched
# group is placed about one axis, x = AX: the stage-1 tail units, the
# stage-1 input pair (common-centroid quad ABBA/BAAB), its loads and clamp,
# the stage-2 pair (ABBA/BAAB), its tail, loads and clamp. The storage
# capacitors of each pair are equal cells side by side in one orientation;
# their floating top plates (G2P/G2N, OUTP/OUTN) are routed so that AZB's
# edge and the latch's kick reach both alike (row preamp_layout_offset).
# Open: the capacitors' distance from the devices adds about a third to the
# signal nodes' capacitance, and the extracted block's recovery from a
# full-scale trial falls short (see the note on the extracted recovery).

set AX 22.0

# ---- kit rules that set the wiring's sizes ---------------------------------
set VIA1 0.26        ;# via1 drawn in Magic: 0.15 cut + 0.055 (via.1a, via.4a)
set V1EXT 0.03       ;# met1/met2 past via1 in one direction (via.5a, met2.5)
set VIA2 0.28        ;# via2: 0.2 cut + 0.04 (via2.1a, via2.4)
set V2M2 0.045       ;# met2 past via2 in one direction (via2.4a)
set V2M3 0.025       ;# met3 past via2 (met3.4)
set VIA3 0.32        ;# via3: 0.2 cut + 0.06 (via3.1, via3.4)
set V3EXT 0.03       ;# met3 past via3 in one direction (via3.5)
set VIA4 1.18        ;# via4: 0.8 cut + 0.19 (via4.1, via4.4)
set M5MIN 1.6        ;# met5 width (met5.1)
set M2W 0.26         ;# met2 bus width: a via1's size (met2.1 is 0.14)
set M3W 0.4          ;# met3 trunk width (met3.1 is 0.3)
set M4W 1.2          ;# met4 strap width
set RING_C_P 0.83    ;# generator: ring centre past the diffusion, pfet side with a gate contact
set RING_C_N 0.785   ;# the same, nfet
set RING_NC 0.475    ;# the same on a side without a gate contact
set GBAR_P {0.205 0.435} ;# generator's gate-contact met1 bar from the diffusion edge, pfet
set GBAR_N {0.16 0.39}   ;#   and nfet: joined bars take the same heights (no met1 slot)
set SD_PITCH 0.29    ;# source/drain stripe: L + 0.29 apart, 0.23 wide
set RING_HX 0.57     ;# ring centre past the outer stripe's centre, in x

proc sn {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    set x1 [sn $x1]; set y1 [sn $y1]; set x2 [sn $x2]; set y2 [sn $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a met2 bus from x1 to x2 at height y
proc m2h {x1 x2 y} { global M2W; rect metal2 [expr {min($x1,$x2)}] [expr {$y-$M2W/2}] [expr {max($x1,$x2)}] [expr {$y+$M2W/2}] }
# a met3 trunk from y1 to y2 at x
proc m3v {x y1 y2} { global M3W; rect metal3 [expr {$x-$M3W/2}] [expr {min($y1,$y2)}] [expr {$x+$M3W/2}] [expr {max($y1,$y2)}] }
proc m3h {x1 x2 y} { global M3W; rect metal3 [expr {min($x1,$x2)}] [expr {$y-$M3W/2}] [expr {max($x1,$x2)}] [expr {$y+$M3W/2}] }
# met4 pieces run half their width past both ends, so that corners close
proc m4v {x y1 y2 {w 0}} { global M4W; if {$w == 0} {set w $M4W}; set h [expr {$w/2}]; rect metal4 [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}] }
proc m4h {x1 x2 y {w 0}} { global M4W; if {$w == 0} {set w $M4W}; set h [expr {$w/2}]; rect metal4 [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}] }
# vias, centred; each with its metals as far as the rules ask
proc v1 {x y} {
    global VIA1 V1EXT
    set h [expr {$VIA1/2}]; set e [expr {$h+$V1EXT}]
    rect metal1 [expr {$x-$h}] [expr {$y-$e}] [expr {$x+$h}] [expr {$y+$e}]
    rect metal2 [expr {$x-$e}] [expr {$y-$h}] [expr {$x+$e}] [expr {$y+$h}]
    rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc v2 {x y} {
    global VIA2 V2M2 V2M3
    set h [expr {$VIA2/2}]
    set e2 [expr {$h+$V2M2}]; set e3 [expr {$h+0.06}]
    rect metal2 [expr {$x-$e2}] [expr {$y-$e2}] [expr {$x+$e2}] [expr {$y+$e2}]
    rect metal3 [expr {$x-$e3}] [expr {$y-$e3}] [expr {$x+$e3}] [expr {$y+$e3}]
    rect via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc v3 {x y} {
    global VIA3 V3EXT
    set h [expr {$VIA3/2}]; set e [expr {$h+$V3EXT}]
    rect metal3 [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    rect metal4 [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    rect via3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc v4 {x y} {
    global VIA4 M5MIN
    set h [expr {$VIA4/2}]; set e [expr {$M5MIN/2}]
    rect metal4 [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    rect metal5 [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    rect via4 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via1 + via2 (met1 -> met3) and the full stack met1 -> met4
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y; rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
proc v123 {x y} { v1 $x $y; v23 $x $y }

# ---- devices ----------------------------------------------------------------
# mos NAME TYPE CX DTOP W L NF ?TOPC BOTC? ?VIAGT VIAGB?
# A kit device from Magic's generator with its guard ring (the body tie:
# n-tap for pfet, p-tap for nfet, met1 on the top and bottom sides), its
# diffusion's top edge at DTOP, centred on CX. W is a finger's width.
proc mos {name type cx dtop w l nf {topc 1} {botc 1} {viagt 100} {viagb 100}} {
    global D RING_C_P RING_C_N RING_NC SD_PITCH RING_HX
    set ispfet [string match *pfet* $type]
    set rc [expr {$ispfet ? $RING_C_P : $RING_C_N}]
    set rt [expr {$topc ? $rc : $RING_NC}]
    set rb [expr {$botc ? $rc : $RING_NC}]
    set hx [expr {$nf*($l+$SD_PITCH)/2.0 + $RING_HX}]
    set dbot [expr {$dtop - $w}]
    set h [expr {$w + $rt + $rb}]
    set half [expr {ceil($h/2.0/0.005 - 1e-6)*0.005}]
    # the generator centres its bounding box; a side without a gate contact
    # keeps its exact 0.475, the other takes the rounding
    if {$topc && !$botc} {
        set ybot [expr {$dbot - $rb}]
    } elseif {!$topc && $botc} {
        set ybot [expr {$dtop + $rt - 2*$half}]
    } else {
        set ybot [expr {($dtop + $dbot)/2.0 - $half}]
    }
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc $topc
    dict set p botc $botc
    dict set p viagt $viagt
    dict set p viagb $viagb
    box [sn [expr {$cx-$hx}]]um [sn $ybot]um [sn [expr {$cx-$hx}]]um [sn $ybot]um
    magic::gencell sky130::$type $name {*}$p
    set D($name,cx) $cx
    set D($name,dtop) $dtop
    set D($name,dbot) $dbot
    set D($name,l) $l
    set D($name,nf) $nf
    set D($name,rt) [expr {$dtop + $rt}]
    set D($name,rb) [expr {$dbot - $rb}]
    set D($name,hx) $hx
    set D($name,p) $ispfet
    set D($name,topc) $topc
    set D($name,botc) $botc
    lappend D(all) $name
}
# x of source/drain stripe k (0 .. nf)
proc sx {name k} {
    global D SD_PITCH
    return [expr {$D($name,cx) + ($k - $D($name,nf)/2.0)*($D($name,l)+$SD_PITCH)}]
}
# via1 on stripe k at height y (inside the diffusion)
proc sd {name k y} {
    global D
    if {$y < $D($name,dbot)+0.129 || $y > $D($name,dtop)-0.129} { error "sd $name $k: $y outside the stripe" }
    v1 [sx $name $k] $y
}
# the gate-contact bar joined across all fingers, top or bottom; returns its y
proc gbar {name side} {
    global D GBAR_P GBAR_N
    lassign [expr {$D($name,p) ? $GBAR_P : $GBAR_N}] GBAR_LO GBAR_HI
    set x1 [expr {[sx $name 0] - 0.115}]
    set x2 [expr {[sx $name $D($name,nf)] + 0.115}]
    if {$side eq "top"} {
        set y1 [expr {$D($name,dtop)+$GBAR_LO}]; set y2 [expr {$D($name,dtop)+$GBAR_HI}]
    } else {
        set y1 [expr {$D($name,dbot)-$GBAR_HI}]; set y2 [expr {$D($name,dbot)-$GBAR_LO}]
    }
    set xc [expr {($x1+$x2)/2.0}]
    if {$x2 - $x1 < 0.5} { set x1 [expr {$xc-0.25}]; set x2 [expr {$xc+0.25}] }
    rect metal1 $x1 $y1 $x2 $y2
    return [expr {($y1+$y2)/2.0}]
}
# via1 on the gate bar at the centre of finger f (default the middle one); returns y
proc gv {name side {f -1}} {
    global D SD_PITCH VIA1
    if {$f < 0} { set f [expr {$D($name,nf)/2}] }
    set y [gbar $name $side]
    set x [expr {([sx $name $f] + [sx $name [expr {$f+1}]])/2.0}]
    set h [expr {$VIA1/2}]
    # met1 kept inside the bar's height: 0.17 from the stripes' ends (met1.2)
    rect metal1 [expr {$x-$h-0.03}] [expr {$y-$h}] [expr {$x+$h+0.03}] [expr {$y+$h}]
    rect metal2 [expr {$x-$h-0.03}] [expr {$y-$h}] [expr {$x+$h+0.03}] [expr {$y+$h}]
    rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    return $y
}
# diode connection: stripe k joined to the gate bar on that side in met1
proc diode {name k side} {
    global D GBAR_P GBAR_N
    lassign [expr {$D($name,p) ? $GBAR_P : $GBAR_N}] GBAR_LO GBAR_HI
    set x [sx $name $k]
    gbar $name $side
    if {$side eq "top"} {
        rect metal1 [expr {$x-0.115}] [expr {$D($name,dtop)-0.1}] [expr {$x+0.115}] [expr {$D($name,dtop)+$GBAR_HI}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$D($name,dbot)-$GBAR_HI}] [expr {$x+0.115}] [expr {$D($name,dbot)+0.1}]
    }
}
# stripe k tied to the ring's met1 on a side without a gate contact (body = source)
proc toring {name k side} {
    global D
    set x [sx $name $k]
    if {$side eq "top"} {
        rect metal1 [expr {$x-0.115}] [expr {$D($name,dtop)-0.1}] [expr {$x+0.115}] [expr {$D($name,rt)}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$D($name,rb)}] [expr {$x+0.115}] [expr {$D($name,dbot)+0.1}]
    }
}

cellname rename (UNNAMED) preamp

# ---- placement ---------------------------------------------------------------
set PV sky130_fd_pr__pfet_01v8_lvt
set PS sky130_fd_pr__pfet_01v8
set NV sky130_fd_pr__nfet_01v8_lvt
set NS sky130_fd_pr__nfet_01v8
# Rings of neighbouring devices 0.6 apart, centre to centre: their taps stay
# 0.43 apart (difftap.3, 0.27) and their contacts apart (mcon.2). Magic
# refuses taps of two cells that overlap in part, so rings are never shared.
set RGAP 0.6

# row CENTRE DTOP {name type w l nf ?topc botc viagt viagb?} ...
# Places the devices left to right, the row's middle on CENTRE.
proc row {centre dtop args} {
    global RGAP SD_PITCH RING_HX
    set tot [expr {-$RGAP}]
    foreach d $args {
        lassign $d n ty w l nf
        set tot [expr {$tot + $nf*($l+$SD_PITCH) + 2*$RING_HX + $RGAP}]
    }
    set x [expr {$centre - $tot/2.0}]
    foreach d $args {
        lassign $d n ty w l nf tc bc gt gb
        if {$tc eq ""} { set tc 1; set bc 1; set gt 100; set gb 100 }
        if {$gt eq ""} { set gt 100; set gb 100 }
        set hx [expr {$nf*($l+$SD_PITCH)/2.0 + $RING_HX}]
        mos $n $ty [expr {$x+$hx}] $dtop $w $l $nf $tc $bc $gt $gb
        set x [expr {$x + 2*$hx + $RGAP}]
    }
}

# Row T (top, nwell): the stage-1 tail's seven units centred on the axis (T4
# on it), all the same orientation, with the bias diode MB1 and PD's MPD at
# the left end and NB2's source MB6 at the right end, so that the units
# between see the same neighbours.
set TDT 59.0
row [expr {$AX - 0.5*(3.43+$RGAP) - 0.5*(1.73+$RGAP) + 0.5*(3.43+$RGAP)}] $TDT \
    [list XMPD $PS 1 0.3 1] [list XMB1 $PV 6 2 1] \
    [list XMT1 $PV 6.86 2 1] [list XMT2 $PV 6.86 2 1] [list XMT3 $PV 6.86 2 1] \
    [list XMT4 $PV 6.86 2 1] [list XMT5 $PV 6.86 2 1] [list XMT6 $PV 6.86 2 1] \
    [list XMT7 $PV 6.86 2 1] [list XMB6 $PV 3 2 1]

# Rows P1/P2: the stage-1 input pair as a common-centroid quad, ABBA over
# BAAB (A = INP, drains on DA; B = INN, drains on DB): four 20 um devices a
# side, each 4 fingers of 5 um, centred on the axis.
set P1DT 49.8
set P2DT [expr {$P1DT - 5 - 2*$RING_C_P - $RGAP}]
row $AX $P1DT [list XMIP1 $PS 5 1 4] [list XMIN1 $PS 5 1 4] [list XMIN2 $PS 5 1 4] [list XMIP2 $PS 5 1 4]
row $AX $P2DT [list XMIN3 $PS 5 1 4] [list XMIP3 $PS 5 1 4] [list XMIP4 $PS 5 1 4] [list XMIN4 $PS 5 1 4]
# S1: stage 2's AZ switches to TAIL1, right of the quad, on the rows' TAIL1 buses
set P1TL [expr {$P1DT - 0.4}]
set P2TL [expr {$P2DT - 0.4}]
mos XS1P $PV 38.6 [expr {$P1TL + 0.21}] 0.42 0.35 1
mos XS1N $PV 38.6 [expr {$P2TL + 0.21}] 0.42 0.35 1

# Row L (below the nwell): stage-1 loads mirrored about the axis (cross,
# diode | diode, cross), the clamp's two halves at the ends.
set LDT 35.2
row $AX $LDT [list XMCA $NV 5 1 2] [list XMLXA $NV 1.45 6 1] [list XMLDA $NV 1.8 6 1] \
    [list XMLDB $NV 1.8 6 1] [list XMLXB $NV 1.45 6 1] [list XMCB $NV 5 1 2]

# Rows Q1/Q2: the stage-2 input pair as a common-centroid quad, ABBA over
# BAAB (A = G2P's side, drains on E2N; B = G2N's side, drains on E2P).
set Q1DT 31.0
set Q2DT [expr {$Q1DT - 1.55 - 2*$RING_C_N - $RGAP}]
row $AX $Q1DT [list XM2P1 $NS 1.55 1 1] [list XM2N1 $NS 1.55 1 1] [list XM2N2 $NS 1.55 1 1] [list XM2P2 $NS 1.55 1 1]
row $AX $Q2DT [list XM2N3 $NS 1.55 1 1] [list XM2P3 $NS 1.55 1 1] [list XM2P4 $NS 1.55 1 1] [list XM2N4 $NS 1.55 1 1]
# Row Q3: NB2's diode, stage 2's two tail units about the axis, VR's sink
set Q3DT [expr {$Q2DT - 1.55 - $RING_C_N - $RGAP - $RING_C_N}]
row $AX $Q3DT [list XMN2D $NS 1.6 2 1] [list XMT2A $NS 1.6 2 1] [list XMT2B $NS 1.6 2 1] [list XMRN $NS 1.6 2 1]

# Row B1 (second nwell): stage-2 loads mirrored about the axis, the clamp's
# halves at the ends, VR's replica beyond. No top gate contact: sources on
# VDDA reach the ring's met1 straight up; gates at the bottom.
set B1DT 19.1
row [expr {$AX + 0.5*(3.43+$RGAP)}] $B1DT [list XMC2A $PV 2 1 2 0 1] [list XML2XP $PV 0.81 2 1 0 1] \
    [list XML2DP $PV 1.19 2 1 0 1] [list XML2DN $PV 1.19 2 1 0 1] [list XML2XN $PV 0.81 2 1 0 1] \
    [list XMC2B $PV 2 1 2 0 1] [list XMRP $PV 2 2 1 0 1]
# S2: the AZ switches of C2's top plates to VR
set B2DT 14.8
mos XS2P $PV 36.0 $B2DT 1 2 1
mos XS2N $PV 40.0 $B2DT 1 2 1

# The control inverters at the left edge, each PMOS over its NMOS: the PMOS
# without met1 on its ring's bottom side, the NMOS without it on its ring's
# top side, so that the gates join by one met1 line across both rings.
mos XIPDp $PS 4.0 $B2DT 0.84 0.3 1 0 1 100 0
mos XIAZp $PS 7.5 $B2DT 0.84 0.3 1 0 1 100 0
set N1DT 11.4
mos XIPDn $NS 4.0 $N1DT 0.42 0.15 1 1 0 0 100
mos XIAZn $NS 7.5 $N1DT 0.42 0.15 1 1 0 0 100
# the PD footer
mos XMF $NS 12.0 $N1DT 2 0.5 2 0 1

# wells: one nwell over each PMOS region (VDDA through the rings)
rect nwell 0.6 [expr {$D(XMIN3,rb) - 0.4}] 43.4 [expr {$TDT+$RING_C_P+0.4}]
rect nwell 0.6 [expr {$D(XS2P,rb) - 0.4}] 43.4 [expr {$B1DT+$RING_NC+0.4}]

# ---- wiring -------------------------------------------------------------------
# Power: two met4 straps from the bottom edge to the top edge, right of the
# devices; each row's ring met1 reaches them by a via stack.
set XVDD 40.9
set XVSS 42.8
set YTOP 61.0
rect metal4 [expr {$XVDD-$M4W/2}] 0 [expr {$XVDD+$M4W/2}] $YTOP
rect metal4 [expr {$XVSS-$M4W/2}] 0 [expr {$XVSS+$M4W/2}] $YTOP
# ring line: the row's top ring bars joined in met1 from x1 to x2 at y
proc ringline {x1 x2 y} { rect metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }
proc tostrap {x y xs} { v1 $x $y; m2h $x $xs $y; v23 $xs $y }

# T row: ring line to VDDA; sources (stripe 0, MPD's stripe 1) on a VDDA bus
ringline [expr {$D(XMPD,cx)-$D(XMPD,hx)}] $XVDD $D(XMT1,rt)
v123 $XVDD $D(XMT1,rt)
set yv [expr {$TDT-0.25}]
sd XMPD 1 $yv
foreach n {XMB1 XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMT7 XMB6} { sd $n 0 $yv }
m2h [sx XMPD 1] $XVDD $yv
v23 $XVDD $yv
# IBP: MB1's drain, MPD's drain, every unit's gate; trunk to the bottom edge
set XIBP 8.2
set yg [gv XMB1 top]
foreach n {XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMT7 XMB6} { gv $n top }
m2h $D(XMB1,cx) [sx XMB6 1] $yg
v2 $XIBP $yg
sd XMB1 1 54.0
m2h [sx XMB1 1] $XIBP 54.0
v2 $XIBP 54.0
sd XMPD 0 [expr {$TDT-0.75}]
m2h [sx XMPD 0] $XIBP [expr {$TDT-0.75}]
v2 $XIBP [expr {$TDT-0.75}]
m3v $XIBP 0 $yg
# TAIL1: the units' drains, trunk on the axis to the pair's sources
set yt [expr {$TDT-3.0}]
for {set i 1} {$i <= 7} {incr i} { sd XMT$i 1 $yt }
m2h [sx XMT1 1] [sx XMT7 1] $yt
v2 $AX $yt
# NB2: MB6's drain, trunk down to stage 2's bias row
set XNB2 39.2
set ynb [expr {$TDT-1.7}]
sd XMB6 1 $ynb
m2h [sx XMB6 1] $XNB2 $ynb
v2 $XNB2 $ynb
# PDB at MPD's gate (bottom)
set XPDB 1.2
set ypg [gv XMPD bot]
m2h $XPDB $D(XMPD,cx) $ypg
v2 $XPDB $ypg

# P rows: buses TAIL1 / DA / DB over each row; INP on the A devices' top
# bars, INN on the B devices' bottom bars; trunks INP and INN at the quad's
# inner ring gaps, mirror images about the axis.
set XINP [expr {($D(XMIP1,cx)+$D(XMIN1,cx))/2}]
set XINN [expr {($D(XMIN2,cx)+$D(XMIP2,cx))/2}]
set XDA 13.6
set XDB [expr {2*$AX - $XDA}]
foreach r {1 2} dt [list $P1DT $P2DT] as [list {XMIP1 XMIP2} {XMIP3 XMIP4}] bs [list {XMIN1 XMIN2} {XMIN3 XMIN4}] {
    set ytl [expr {$dt-0.4}]
    set yda [expr {$dt-2.5}]
    set ydb [expr {$dt-4.6}]
    set xs {}
    foreach n [concat $as $bs] {
        foreach k {0 2 4} { sd $n $k $ytl }
    }
    foreach n $as { foreach k {1 3} { sd $n $k $yda } }
    foreach n $bs { foreach k {1 3} { sd $n $k $ydb } }
    set allx [lsort -real [list $D([lindex $as 0],cx) $D([lindex $as 1],cx) $D([lindex $bs 0],cx) $D([lindex $bs 1],cx)]]
    set xl [expr {[lindex $allx 0]-2.6}]
    set xr [expr {[lindex $allx end]+2.6}]
    m2h $xl 38.4 $ytl
    v2 $AX $ytl
    m2h $xl $xr $yda
    v2 $XDA $yda
    m2h $xl $xr $ydb
    v2 $XDB $ydb
    # gate vias sit on the middle finger, 0.645 right of the device's centre
    set yi [gv [lindex $as 0] top]; gv [lindex $as 1] top
    m2h [expr {min($D([lindex $as 0],cx),$XINP)}] [expr {max($D([lindex $as 1],cx)+1.0,$XINP)}] $yi
    v2 $XINP $yi
    set yn [gv [lindex $bs 0] bot]; gv [lindex $bs 1] bot
    m2h [expr {min($D([lindex $bs 0],cx),$XINN)}] [expr {max($D([lindex $bs 1],cx)+1.0,$XINN)}] $yn
    v2 $XINN $yn
    set PY($r,tl) $ytl; set PY($r,da) $yda; set PY($r,db) $ydb; set PY($r,inp) $yi; set PY($r,inn) $yn
}
m3v $AX $yt $PY(2,tl)
m3v $XINP $YTOP $PY(2,inp)
m3v $XINN $YTOP $PY(2,inn)
# rings of the P rows to VDDA
foreach n {XMIP1 XMIN3} s {XS1P XS1N} {
    ringline [expr {$D($n,cx)-$D($n,hx)}] $XVDD $D($n,rt)
    v123 $XVDD $D($n,rt)
}
# S1P/S1N: TAIL1 on stripe 0 (the row's TAIL1 bus), G2P/G2N on stripe 1
set XG2N 43.9
set XG2P 44.7
# AZB's trunk left of the S1 switches: AZB's 1.8 V edge at the end of
# auto-zero must reach G2P and G2N (and OUTP, OUTN) alike; 0.4 fF more on one
# side is ~0.1 mV at the input (preamp_kick, extracted)
set XAZB 36.6
sd XS1P 0 $PY(1,tl)
sd XS1N 0 $PY(2,tl)
sd XS1P 1 $PY(1,tl)
sd XS1N 1 $PY(2,tl)
m2h [sx XS1P 1] $XG2P $PY(1,tl)
v2 $XG2P $PY(1,tl)
m2h [sx XS1N 1] $XG2N $PY(2,tl)
v2 $XG2N $PY(2,tl)
foreach n {XS1P XS1N} {
    set y [gv $n top]
    m2h $D($n,cx) $XAZB $y
    v2 $XAZB $y
    set S1G($n) $y
}

# Row L: buses SLF / DA / DB; the cross devices' gates: MLXA (on DB) by its
# top bar, MLXB (on DA) by its bottom bar; diodes tied in met1 to their bars
set ysl [expr {$LDT-0.2}]
set yla [expr {$LDT-0.7}]
set ylb [expr {$LDT-1.2}]
sd XMLXA 0 $ysl; sd XMLDA 1 $ysl; sd XMLDB 0 $ysl; sd XMLXB 1 $ysl
sd XMLXA 1 $yla; sd XMLDA 0 $yla; sd XMCA 0 $yla; sd XMCA 2 $yla; sd XMCB 1 $yla
sd XMLDB 1 $ylb; sd XMLXB 0 $ylb; sd XMCA 1 $ylb; sd XMCB 0 $ylb; sd XMCB 2 $ylb
diode XMLDA 0 top; diode XMLDB 1 top
diode XMCA 0 top; diode XMCA 2 top; diode XMCB 0 top; diode XMCB 2 top
set XSLF 12.0
m2h [sx XMLXA 0] [sx XMLXB 1] $ysl
v2 $XSLF $ysl
m2h [sx XMCA 0] [sx XMCB 1] $yla
v2 $XDA $yla
m2h [sx XMCA 1] [sx XMCB 2] $ylb
v2 $XDB $ylb
set ydbg [gv XMLXA top]
m2h $D(XMLXA,cx) $XDB $ydbg
v2 $XDB $ydbg
set ydag [gv XMLXB bot]
m2h $XDA $D(XMLXB,cx) $ydag
v2 $XDA $ydag
m3v $XDA $ydag $PY(1,da)
m3v $XDB $ylb $PY(1,db)
ringline [expr {$D(XMCA,cx)-$D(XMCA,hx)}] $XVSS $D(XMCA,rt)
v123 $XVSS $D(XMCA,rt)

# Rows Q1/Q2: buses TAIL2 / E2N / E2P; G2P on the A devices' top bars, G2N
# on the B devices' bottom bars; all run right to the channel's trunks
# the channel's trunks, left to right: G2N G2P E2N OUTN OUTP E2P (each OUT
# beside its own stage-2 output, which only adds to its C2)
set XE2N 45.5
set XE2P 47.9
foreach r {1 2} dt [list $Q1DT $Q2DT] as [list {XM2P1 XM2P2} {XM2P3 XM2P4}] bs [list {XM2N1 XM2N2} {XM2N3 XM2N4}] {
    # each gate bus beside the output that moves with it (G2P beside E2P,
    # G2N beside E2N): a gate bus beside the inverted output (G2P by E2N, 6.6
    # fF over the run to the channel) is Miller capacitance x A2 on the
    # floating G2: it took 2 dB of the extracted block's gain (preamp_gain)
    set yep [expr {$dt-0.2}]
    set yt2 [expr {$dt-0.75}]
    set yen [expr {$dt-1.3}]
    foreach n [concat $as $bs] { sd $n 0 $yt2 }
    foreach n $as { sd $n 1 $yen }
    foreach n $bs { sd $n 1 $yep }
    set xl [expr {$AX-5.0}]
    m2h [sx XM2P1 0] [sx XM2P2 0] $yt2
    v2 $AX $yt2
    m2h [expr {min([sx [lindex $as 0] 1],[sx [lindex $as 1] 1])}] [expr {$XE2P+0.3}] $yen
    v2 $XE2N $yen
    m2h [expr {min([sx [lindex $bs 0] 1],[sx [lindex $bs 1] 1])}] $XE2P $yep
    v2 $XE2P $yep
    set yg2p [gv [lindex $as 0] top]; gv [lindex $as 1] top
    m2h [expr {min($D([lindex $as 0],cx),$D([lindex $as 1],cx))}] $XG2P $yg2p
    v2 $XG2P $yg2p
    set yg2n [gv [lindex $bs 0] bot]; gv [lindex $bs 1] bot
    m2h [expr {min($D([lindex $bs 0],cx),$D([lindex $bs 1],cx))}] $XG2N $yg2n
    v2 $XG2N $yg2n
    set QY($r,t2) $yt2; set QY($r,g2p) $yg2p; set QY($r,g2n) $yg2n
    # ring to VSS
    set n0 [lindex [lsort [concat $as $bs]] 0]
    ringline [expr {$AX-5.0}] [expr {$AX+6.3}] $D(XM2P1,rt)
}
foreach dt [list $Q1DT $Q2DT] n {XM2P1 XM2P3} {
    ringline [expr {$AX-5.0}] [expr {$AX+6.3}] $D($n,rt)
    tostrap [expr {$AX+6.3}] $D($n,rt) $XVSS
}
# Row Q3: SLF / TAIL2 / VR buses; NB2 on every top bar (MN2D a diode)
set ys3 [expr {$Q3DT-0.2}]
set yt3 [expr {$Q3DT-0.75}]
set yvr [expr {$Q3DT-1.3}]
sd XMN2D 0 $ys3; sd XMT2A 0 $ys3; sd XMT2B 1 $ys3; sd XMRN 1 $ys3
sd XMT2A 1 $yt3; sd XMT2B 0 $yt3
sd XMRN 0 $yvr
m2h $XSLF [sx XMRN 1] $ys3
v2 $XSLF $ys3
m2h [sx XMT2A 1] [sx XMT2B 0] $yt3
v2 $AX $yt3
m3v $AX $QY(1,t2) $yt3
diode XMN2D 1 top
set ynb2 [gv XMN2D top]; gv XMT2A top; gv XMT2B top; gv XMRN top
m2h $D(XMN2D,cx) $XNB2 $ynb2
v2 $XNB2 $ynb2
m3v $XNB2 $ynb $ynb2
set XVR 38.0
m2h [sx XMRN 0] $XVR $yvr
v2 $XVR $yvr
ringline [expr {$D(XMN2D,cx)-$D(XMN2D,hx)}] [expr {$D(XMRN,cx)+$D(XMRN,hx)}] $D(XMN2D,rt)
tostrap [expr {$D(XMRN,cx)+$D(XMRN,hx)+0.45}] $D(XMN2D,rt) $XVSS
rect metal1 [expr {$D(XMRN,cx)+$D(XMRN,hx)}] [expr {$D(XMN2D,rt)-0.115}] [expr {$D(XMRN,cx)+$D(XMRN,hx)+0.6}] [expr {$D(XMN2D,rt)+0.115}]
m3v $XSLF 9.7 $ysl

# Row B1: buses E2P (top) / E2N; sources on VDDA straight to the ring; the
# cross devices' gates from their bottom bars; diodes to their bottom bars
set yb1p [expr {$B1DT-0.13}]
set yb1n [expr {$B1DT-0.68}]
toring XML2XP 0 top; toring XML2DP 1 top; toring XML2DN 0 top; toring XML2XN 1 top; toring XMRP 1 top
sd XML2XP 1 $yb1p; sd XML2DP 0 $yb1p; sd XMC2A 0 $yb1p; sd XMC2A 2 $yb1p; sd XMC2B 1 $yb1p
sd XML2DN 1 $yb1n; sd XML2XN 0 $yb1n; sd XMC2A 1 $yb1n; sd XMC2B 0 $yb1n; sd XMC2B 2 $yb1n
diode XML2DP 0 bot; diode XML2DN 1 bot
diode XMC2A 0 bot; diode XMC2A 2 bot; diode XMC2B 0 bot; diode XMC2B 2 bot
diode XMRP 0 bot
m2h [sx XMC2A 0] $XE2P $yb1p
v2 $XE2P $yb1p
m2h [sx XMC2A 1] [expr {$XE2P+0.3}] $yb1n
v2 $XE2N $yb1n
# ML2XP's gate (E2N): straight up to the E2N bus
set y [gv XML2XP bot]
rect metal2 [expr {$D(XML2XP,cx)-0.13}] $y [expr {$D(XML2XP,cx)+0.13}] $yb1n
# ML2XN's gate (E2P): down, then over the E2N bus in met3
set y [gv XML2XN bot]
set yj [expr {$y-0.45}]
rect metal2 [expr {$D(XML2XN,cx)-0.185}] $yj [expr {$D(XML2XN,cx)+0.185}] $y
v2 $D(XML2XN,cx) $yj
m3v $D(XML2XN,cx) $yj $yb1p
v2 $D(XML2XN,cx) $yb1p
# VR: MRP's drain (a diode) at the stripe's foot
set yvp [expr {$D(XMRP,dbot)+0.3}]
sd XMRP 0 $yvp
m2h [sx XMRP 0] $XVR $yvp
v2 $XVR $yvp
ringline [expr {$D(XMC2A,cx)-$D(XMC2A,hx)}] [expr {$D(XMRP,cx)+$D(XMRP,hx)}] $D(XMC2A,rt)
tostrap [expr {$D(XMRP,cx)+$D(XMRP,hx)}] $D(XMC2A,rt) $XVDD

# S2P/S2N: OUTP on S2P's stripe 0 (low bus), VR between, OUTN on S2N's stripe 1
set XOUTN 46.3
set XOUTP 47.1
# (OUTP and OUTN on the outer stripes at one height, the gate bus above
# them on the top bars: both see AZB alike; OUTP turns left and rises)
set ys2a [expr {$B2DT-0.2}]
set ys2b [expr {$B2DT-0.75}]
sd XS2P 0 $ys2a; sd XS2N 1 $ys2a
sd XS2P 1 $ys2b; sd XS2N 0 $ys2b
m2h [sx XS2P 1] [sx XS2N 0] $ys2b
v2 $XVR $ys2b
m3v $XVR $ys2b $yvr
m2h [sx XS2N 1] $XOUTN $ys2a
v2 $XOUTN $ys2a
set xol [expr {[sx XS2P 0]-0.85}]
set yor [expr {$D(XS2P,rt)+0.87}]
m2h [sx XS2P 0] $xol $ys2a
v2 $xol $ys2a
m3v $xol $ys2a $yor
v2 $xol $yor
m2h $xol $XOUTP $yor
v2 $XOUTP $yor
set ys2g [gv XS2P top]; gv XS2N top
m2h $D(XS2P,cx) $D(XS2N,cx) $ys2g
v2 $XAZB $ys2g
ringline [expr {$D(XS2P,cx)-$D(XS2P,hx)}] [expr {$D(XS2N,cx)+$D(XS2N,hx)}] $D(XS2P,rt)
v123 $XVDD $D(XS2P,rt)

# Control inverters: gates joined in met1 across the rings; PD in met1 and
# AZ in met3 from the left edge; outputs PDB and AZB in met2
foreach p {XIPDp XIAZp} n {XIPDn XIAZn} {
    set yp [gbar $p bot]
    set yn [gbar $n top]
    rect metal1 [expr {$D($p,cx)-0.115}] [expr {$yn-0.09}] [expr {$D($p,cx)+0.115}] [expr {$yp+0.09}]
    toring $p 1 top
    toring $n 1 bot
    set ypd [expr {($D($p,dtop)+$D($p,dbot))/2}]
    set ynd [expr {($D($n,dtop)+$D($n,dbot))/2}]
    sd $p 0 $ypd
    v1 [sx $n 0] $ynd
    set INV($p) [list $ypd $ynd]
}
set yin [expr {($D(XIPDp,rb)+$D(XIPDn,rt))/2}]
rect metal1 0 [expr {$yin-0.15}] $D(XIPDp,cx) [expr {$yin+0.15}]
m3h 0 $D(XIAZp,cx) $yin
v12 $D(XIAZp,cx) $yin
rect metal1 [expr {$D(XIAZp,cx)-0.16}] [expr {$yin-0.2}] [expr {$D(XIAZp,cx)+0.16}] [expr {$yin+0.2}]
# PDB: the two drains, MF's gate, and the trunk to MPD
lassign $INV(XIPDp) ypd ynd
set xq [expr {([sx XIPDp 0]+[sx XIPDn 0])/2}]
set ymfg [gv XMF bot]
rect metal2 [expr {$xq-0.13}] [expr {$ymfg-0.13}] [expr {$xq+0.13}] $ypd
m2h $xq [expr {$D(XMF,cx)+0.6}] $ymfg
m2h $XPDB $xq $ypd
v2 $XPDB $ypd
m3v $XPDB $ypd $ypg
# AZB: the two drains, then a met2 channel to the AZB trunk
lassign $INV(XIAZp) ypd ynd
set xa 9.0
m2h [sx XIAZp 0] $xa $ypd
m2h [sx XIAZn 0] $xa $ynd
rect metal2 [expr {$xa-0.13}] $ynd [expr {$xa+0.13}] $ypd
set yazb 12.45
m2h $xa $XAZB $yazb
v2 $XAZB $yazb
m3v $XAZB $yazb $S1G(XS1P)
# MF: SLF on the middle stripe, sources to the ring; rings on VSS
toring XMF 0 top; toring XMF 2 top
set ymf [expr {$D(XMF,dbot)+0.3}]
sd XMF 1 $ymf
v2 $XSLF $ymf
set yvss [expr {$D(XIPDn,rb)}]
set xv0 [expr {$D(XIPDn,cx)+0.62}]
m2h $xv0 $XVSS $yvss
v1 $xv0 $yvss
v1 $D(XIAZn,cx) $yvss
v23 $XVSS $yvss
set xm [expr {$D(XMF,cx)+$D(XMF,hx)-0.5}]
v1 $xm $D(XMF,rt)
rect metal2 [expr {$xm-0.13}] $yvss [expr {$xm+0.13}] $D(XMF,rt)
# inverter PMOS rings on VDDA: met1 line, then met2 to the strap
ringline [expr {$D(XIPDp,cx)-$D(XIPDp,hx)}] [expr {$D(XIAZp,cx)+$D(XIAZp,hx)}] $D(XIPDp,rt)
set xi [expr {$D(XIAZp,cx)+$D(XIAZp,hx)+0.3}]
set yiv [expr {$D(XS2P,rt)+0.37}]
v1 $xi $D(XIPDp,rt)
rect metal2 [expr {$xi-0.13}] $D(XIPDp,rt) [expr {$xi+0.13}] $yiv
m2h $xi $XVDD $yiv
rect metal2 [expr {$XVDD-0.185}] $D(XS2P,rt) [expr {$XVDD+0.185}] $yiv
rect metal1 [expr {$D(XIAZp,cx)+$D(XIAZp,hx)}] [expr {$D(XIPDp,rt)-0.115}] [expr {$D(XIAZp,cx)+$D(XIAZp,hx)+0.45}] [expr {$D(XIPDp,rt)+0.115}]

# ---- the offset-storage capacitors ---------------------------------------------
# Magic's cap_mim_m3_1: capm between the met3 bottom plate and the met4 top
# plate; the generator puts the bottom plate's via3 column and met4 pad on
# the cell's right side. Each pair's two capacitors are the same cell, side
# by side in the same orientation, picked up at the same place (bottom
# plate by via2 from met2 beside the via column, top plate by met4).
set CAP_MET3_L 0.2   ;# generator: bottom plate met3 past capm on the left
set CAP_MET3_R 1.66  ;#   and on the right (its via3 column)
set CAP_GAP 1.2      ;# bottom plate to bottom plate (capm.2b)
set CAP_VIA2 0.35    ;# via2 centre past capm: 0.14 (capm.5) + half a via2
proc mim {name w cxm cym} {
    global D
    set ox [expr {$cxm + 0.73}]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    box [sn [expr {$ox - $w/2.0 - 0.93}]]um [sn [expr {$cym - $w/2.0 - 0.2}]]um [sn [expr {$ox - $w/2.0 - 0.93}]]um [sn [expr {$cym - $w/2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set D($name,x1) [expr {$cxm - $w/2.0}]
    set D($name,x2) [expr {$cxm + $w/2.0}]
    set D($name,y1) [expr {$cym - $w/2.0}]
    set D($name,y2) [expr {$cym + $w/2.0}]
    set D($name,cx) $cxm
    set D($name,cy) $cym
}
# columns: N (C1N, C2N, CEN) and P, the P column one plate gap right of N's via column
set XCN 56.0
set XCP [expr {$XCN + 7 + $CAP_MET3_R + $CAP_GAP + 0.2 + $CAP_MET3_L + 7}]
mim XC1N 14 $XCN 52.4
mim XC1P 14 $XCP 52.4
mim XC2N 12 $XCN 37.8
mim XC2P 12 $XCP 37.8
# CE: both beside the channel, one over the other, so that E2N's and
# E2P's wiring is of one length (their parasitics to VSS set the latch's
# kick into an offset: 6 fF apart read 18.7 uV at ff_hot, preamp_kick)
mim XCEN 5 53.0 26.0
mim XCEP 5 53.0 19.3
set XRIGHT [expr {$XCP + 7 + $CAP_MET3_R + 0.45}]

# bottom plates: via2 beside each capacitor's via column, met2 to the net
proc botpick {name y} {
    global D CAP_VIA2
    set x [expr {$D($name,x2) + $CAP_VIA2}]
    v2 $x $y
    return $x
}
# DA -> C1N, DB -> C1P: straight met2 tracks from the DA/DB trunks, under the
# capacitors, both picked up at the same point of their plates
set ytda 58.0
set ytdb 55.0
m3v $XDA $PY(1,da) $ytda
m3v $XDB $PY(1,db) $ytdb
v2 $XDA $ytda
v2 $XDB $ytdb
m2h $XDA [botpick XC1N $ytda] $ytda
m2h $XDB [botpick XC1P $ytdb] $ytdb
# E2N -> C2N, E2P -> C2P
set yten 36.0
set ytep 35.4
v2 $XE2N $yten
v2 $XE2P $ytep
m2h $XE2N [botpick XC2N $yten] $yten
# E2P to C2P's near side (a met3 tab, via2 0.14 from capm): E2N's and
# E2P's tracks of about one length
set xt [expr {$D(XC2P,x1) - $CAP_VIA2}]
rect metal3 [expr {$xt-0.3}] [expr {$ytep-0.35}] $D(XC2P,x1) [expr {$ytep+0.35}]
v2 $xt $ytep
m2h $XE2P $xt $ytep
# CEN, CEP bottoms on VSS
# CE bottoms on VSS through their via columns' met4 and via4 to the plate
foreach n {XCEN XCEP} { v4 [expr {$D($n,x2) + 0.73 + 1.62}] $D($n,cy) }

# top plates: met4
proc topleft {name y xfrom} {
    global D M4W
    m4h $xfrom [expr {$D($name,x1)+1.0}] $y 0.4
}
# C1N (G2N) out on the left; C1P (G2P) over the top of the column
set M4S 0.4
v3 $XG2N $D(XC1N,cy)
topleft XC1N $D(XC1N,cy) $XG2N
set ytop4 60.4
v3 $XG2P $ytop4
m4h $XG2P [expr {$D(XC1P,x1)+2.0}] $ytop4 $M4S
m4v [expr {$D(XC1P,x1)+2.0}] $ytop4 [expr {$D(XC1P,y2)-1.0}] $M4S
# C2N (OUTN): out on the left to the S2 switches' trunk, and through the
# C1/C2 gap to the right edge; C2P (OUTP): through the C2/CE gap to both
set yg12 [expr {($D(XC1N,y1)+$D(XC2N,y2))/2}]
set yg2e [expr {($D(XC2N,y1)+$D(XCEN,y2))/2 + 0.2}]
v3 $XOUTN $D(XC2N,cy)
topleft XC2N $D(XC2N,cy) $XOUTN
m4v [expr {$D(XC2N,x1)+2.0}] $yg12 [expr {$D(XC2N,y2)-1.0}] $M4S
m4h [expr {$D(XC2N,x1)+2.0}] $XRIGHT $yg12 $M4S
v3 $XOUTP $yg2e
m4h $XOUTP $XRIGHT $yg2e $M4S
m4v [expr {$D(XC2P,x1)+2.0}] $yg2e [expr {$D(XC2P,y1)+1.0}] $M4S
# CEN (E2N) and CEP (E2P) out on the left to their trunks
v3 $XE2N $D(XCEN,cy)
topleft XCEN $D(XCEN,cy) $XE2N
v3 $XE2P $D(XCEP,cy)
topleft XCEP $D(XCEP,cy) $XE2P
set ybe [expr {$D(XCEP,y1)}]

# the channel's trunks
m3v $XG2N $QY(2,g2n) $D(XC1N,cy)
m3v $XG2P $QY(2,g2p) $ytop4
m3v $XE2N $yb1n $yten
m3v $XE2P $yb1p $ytep
m3v $XOUTN $ys2a $D(XC2N,cy)
m3v $XOUTP $yor $yg2e

# met5 VSS plate over the capacitors (design review R24: their floating top
# plates G2P/G2N and OUTP/OUTN face no wire of the chip), on the VSS strap
set YPL1 [expr {$ybe - 1.0}]
rect metal5 [expr {$XVSS-0.8}] $YPL1 $XRIGHT $YTOP
foreach y [list [expr {$YPL1+1.0}] 40.0 57.0] { v4 $XVSS $y }

# every unused gate-contact bar joined across its fingers (met1.6)
foreach n $D(all) {
    if {$D($n,topc)} { gbar $n top }
    if {$D($n,botc)} { gbar $n bot }
}

# ---- ports and probed nets ---------------------------------------------------------
# pin NAME INDEX LAYER x1 y1 x2 y2: a port label on metal at the block's edge
proc pin {name idx layer x1 y1 x2 y2} {
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    label $name c $layer
    port make $idx
}
proc probe {name layer x y} {
    box [sn [expr {$x-0.1}]]um [sn [expr {$y-0.1}]]um [sn [expr {$x+0.1}]]um [sn [expr {$y+0.1}]]um
    label $name c $layer
}
pin VDDA 1 metal4 [expr {$XVDD-0.6}] [expr {$YTOP-0.6}] [expr {$XVDD+0.6}] $YTOP
pin VSS 2 metal4 [expr {$XVSS-0.6}] [expr {$YTOP-0.6}] [expr {$XVSS+0.6}] $YTOP
pin PD 3 metal1 0 [expr {$yin-0.15}] 0.3 [expr {$yin+0.15}]
pin IBP 4 metal3 [expr {$XIBP-0.2}] 0 [expr {$XIBP+0.2}] 0.4
pin INP 5 metal3 [expr {$XINP-0.2}] [expr {$YTOP-0.4}] [expr {$XINP+0.2}] $YTOP
pin INN 6 metal3 [expr {$XINN-0.2}] [expr {$YTOP-0.4}] [expr {$XINN+0.2}] $YTOP
pin AZ 7 metal3 0 [expr {$yin-0.2}] 0.4 [expr {$yin+0.2}]
pin OUTP 8 metal4 [expr {$XRIGHT-0.4}] [expr {$yg2e-0.2}] $XRIGHT [expr {$yg2e+0.2}]
pin OUTN 9 metal4 [expr {$XRIGHT-0.4}] [expr {$yg12-0.2}] $XRIGHT [expr {$yg12+0.2}]
probe G2P metal3 $XG2P 40.0
probe G2N metal3 $XG2N 40.0
probe TAIL1 metal3 $AX 53.0
probe VR metal3 $XVR 20.0

select top cell
gds write build/gds/preamp.gds
quit -noprompt
