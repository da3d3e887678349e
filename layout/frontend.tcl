# frontend: the front end of melsense, drawn with the kit's own devices.
# Magic batch script (run from the project's root by `make build/gds/frontend.gds`):
# the kit's device generators place every device, hand-placed shapes wire them,
# and the result is written to build/gds/frontend.gds. LVS reference:
# spice/frontend.spice (cells frontend, frontend_demsw, frontend_sense_string).
#
# Floor plan (architecture, "Macro floor plan and assembly"), y up:
#   top      the six DEM gate drivers side by side (each turned 90 degrees, so that
#            its SEL input faces the SEL lines above and its GL, GH outputs fall
#            straight onto its unit's two cascodes below); SEL0..5, VDDD, VCP lines
#   middle   the cascode row (unit k's E_L and E_H cascodes under driver k), then
#            the mirror row pair with its drain channel
#   bottom   the 6 x 6 pnp array (4 x 4 inside a ring of dummies), the sense array,
#            the NMOS bias stack, the power-down devices, the IBIAS MIM
#   left     E_L, E_H, VPROC run up to the top edge (ports at its left part);
#            SEL0..5, VDDD, PD enter at the left edge
#   right    IBP runs up to the top edge (right part); VDDA strap (met4) on the
#            right edge, VSS strap (met3) along the bottom edge, both to the corner
# Layers: met1 devices and rails, met2 local stubs and the drivers' tracks,
# met3 vertical lines and channel tracks, met4 horizontal lines and risers.

drc off
snap internal
set ::W 150.0

# ---- shapes -------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
# wires of a given width along x or y
proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# contacts centred at (x, y). Pads: met1/met2 0.4 around a via1 (via.5a, met2.5
# one-side enclosure), met3 0.6 around via2/via3 (met3.6 minimum area 0.24 um2)
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mcon_at {x y} { sq li $x $y 0.17; sq m1 $x $y 0.17; sq mcon $x $y 0.085 }
proc via1_at {x y} { sq m1 $x $y 0.2; sq m2 $x $y 0.2; sq via1 $x $y 0.13 }
proc via2_at {x y} { sq m2 $x $y 0.25; sq m3 $x $y 0.3; sq via2 $x $y 0.14 }
proc via3_at {x y} { sq m3 $x $y 0.3; sq m4 $x $y 0.3; sq via3 $x $y 0.16 }
proc stack13 {x y} { via1_at $x $y; via2_at $x $y }
proc stack14 {x y} { via1_at $x $y; via2_at $x $y; via3_at $x $y }
proc stack24 {x y} { via2_at $x $y; via3_at $x $y }
# a tap strip (ptap: psd/psc, ntap: nsd/nsc) with its li and mcon row, met1 over it
proc tapstrip {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2-$x1 >= $y2-$y1} {
        set c [expr {($y1+$y2)/2.0}]
        rect li $x1 [expr {$c-0.17}] $x2 [expr {$c+0.17}]
        rect $cont [expr {$x1+0.15}] [expr {$c-0.085}] [expr {$x2-0.15}] [expr {$c+0.085}]
        rect mcon [expr {$x1+0.15}] [expr {$c-0.085}] [expr {$x2-0.15}] [expr {$c+0.085}]
        rect m1 $x1 [expr {$c-0.2}] $x2 [expr {$c+0.2}]
    } else {
        set c [expr {($x1+$x2)/2.0}]
        rect li [expr {$c-0.17}] $y1 [expr {$c+0.17}] $y2
        rect $cont [expr {$c-0.085}] [expr {$y1+0.15}] [expr {$c+0.085}] [expr {$y2-0.15}]
        rect mcon [expr {$c-0.085}] [expr {$y1+0.15}] [expr {$c+0.085}] [expr {$y2-0.15}]
        rect m1 [expr {$c-0.2}] $y1 [expr {$c+0.2}] $y2
    }
}
# labels: a port of the block, or a name on an inner net
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
proc lab {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# ---- devices: one definition a size from the kit's generator, placed by reference
array set ::DEF {}
proc mkdef {key type args} {
    set p [sky130::${type}_defaults]
    if {[dict exists $p guard]} { dict set p guard 0 }
    foreach {k v} $args { dict set p $k $v }
    set self [cellname list self]
    set before [cellname list children $self]
    box 0 0 0 0
    magic::gencell sky130::$type gen_$key {*}$p
    set def ""
    foreach c [cellname list children $self] { if {[lsearch $before $c] < 0} { set def $c } }
    select cell gen_$key
    delete
    set ::DEF($key) $def
}
proc place {key name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $::DEF($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $::DEF($key) $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
}

cellname rename (UNNAMED) frontend
load frontend
# gate drivers (frontend_demsw): N gate contact on top, P gate contact below
mkdef nA  sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 topc 1 botc 0
mkdef nB  sky130_fd_pr__nfet_01v8 w 1 l 0.5 topc 1 botc 0
mkdef pA  sky130_fd_pr__pfet_01v8 w 0.84 l 0.5 topc 0 botc 1
mkdef pB  sky130_fd_pr__pfet_01v8 w 0.42 l 1 topc 0 botc 1
mkdef pC  sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 topc 0 botc 1
# mirror half (16/2 unit as two 8/2 halves, each two fingers of 4/2), cascode
# (lvt 16/0.5 as four fingers of 4/0.5), NMOS bias (8/4 as four fingers of 2/4;
# MN2 and MN3 one finger of 2/4), bias and power-down devices, sense string (eight
# fingers of 0.42/0.15 in series: the inner diffusions are the string's nodes)
mkdef mu  sky130_fd_pr__pfet_01v8 w 4 l 2 nf 2 topc 0 botc 1
mkdef cas sky130_fd_pr__pfet_01v8_lvt w 4 l 0.5 nf 4 topc 1 botc 0
mkdef nb  sky130_fd_pr__nfet_01v8 w 2 l 4 nf 4 topc 1 botc 0
mkdef n3  sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 topc 1 botc 0
mkdef nD  sky130_fd_pr__nfet_01v8 w 2 l 0.5 topc 1 botc 0
mkdef pD  sky130_fd_pr__pfet_01v8 w 1 l 0.5 topc 0 botc 1
mkdef pE  sky130_fd_pr__pfet_01v8_lvt w 1 l 3 topc 0 botc 1
mkdef ss  sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 8
mkdef qp  sky130_fd_pr__pnp_05v5_W3p40L3p40
mkdef cap sky130_fd_pr__cap_mim_m3_1 w 20 l 20

# ---- row cells: a P row over an N row with met2 tracks between --------------
# Each column holds at most one PMOS (gate contact below) over one NMOS (gate
# contact above). Every pin runs straight to its place on met1: source/drain
# pins as 0.2 um stubs outside the device (clear of its gate pad), gates from
# the middle of the pad; "rail" goes to VDDA above or VSS below, a net name to
# its met2 track (via1 at the crossing), "jl"/"jr" joins the neighbour's pad on
# met1. The tracks are ordered so that wherever a PMOS pin and the NMOS pin
# under it go to different tracks, the PMOS pin's track lies above: the two
# stubs then never meet.
# d0 d1: the generator's diffusion in y about the device's origin; g0 g1 its gate pad
array set ::KD {nA {-0.365 0.055 0.215 0.445} nB {-0.655 0.345 0.505 0.735}
                nD {-1.155 0.845 1.005 1.235}
                pA {-0.24 0.6 -0.675 -0.445} pB {-0.03 0.39 -0.465 -0.235}
                pC {-0.03 0.39 -0.465 -0.235} pD {-0.32 0.68 -0.755 -0.525}
                pE {-0.32 0.68 -0.755 -0.525}}
array set ::KL {nA 0.5 nB 0.5 nD 0.5 pA 0.5 pB 1 pC 0.5 pD 0.5 pE 3}

proc rc_pin {side xc y0 key off dir tgt} {
    lassign $::KD($key) d0 d1
    set xs [expr {$xc + $side*$off}]
    set xin [expr {$xc + $side*($::KL($key)/2.0+0.03)}]
    rect m1 $xin [expr {$y0+$d0}] [expr {$xs+0.1*$side}] [expr {$y0+$d1}]
    set yc [expr {$y0 + ($d0+$d1)/2.0}]
    switch -- $tgt {
        "-" - jl - jr {}
        rail {
            if {$dir eq "N"} { vw m1 $xs 0.25 $yc 0.2 } else { vw m1 $xs $yc [expr {$::RC(top)-0.3}] 0.2 }
        }
        VDDD { vw m1 $xs $yc [expr {$::RC(top)-0.3}] 0.2 }
        default {
            set yt $::TRK($tgt)
            vw m1 $xs $yt $yc 0.2
            via1_at $xs $yt
            lappend ::TRKX($tgt) $xs
        }
    }
}
proc rc_gate {xc y0 key tgt} {
    lassign $::KD($key) d0 d1 g0 g1
    set yt $::TRK($tgt)
    vw m1 $xc $yt [expr {$y0 + ($g0+$g1)/2.0}] 0.2
    via1_at $xc $yt
    lappend ::TRKX($tgt) $xc
}
# cols: {x {pkey pname left gate right} {nkey nname left gate right}}
proc draw_rowcell {cols tracks ttop yN yP top w} {
    array unset ::TRK
    array unset ::TRKX
    set i 0
    # 0.6 um track pitch: 0.3 um met2 lines and 0.4 um via1 pads keep met2.2 (0.14 um)
    foreach t $tracks { set ::TRK($t) [expr {$ttop - 0.6*$i}]; set ::TRKX($t) {}; incr i }
    set ::RC(top) $top
    foreach col $cols {
        lassign $col xc pdev ndev
        # stub offset: clear of the gate pad of the longer device in the column
        set off 0.65
        foreach d [list $pdev $ndev] { if {$d ne ""} { set off [expr {max($off, $::KL([lindex $d 0])/2.0 + 0.4)}] } }
        foreach {d dir yc} [list $pdev P $yP $ndev N $yN] {
            if {$d eq ""} continue
            lassign $d key name left gate right
            place $key $name $xc $yc
            rc_pin -1 $xc $yc $key $off $dir $left
            rc_pin  1 $xc $yc $key $off $dir $right
            rc_gate $xc $yc $key $gate
            if {$right eq "jr"} { set ::JX [expr {$xc + $off}] }
            if {$left eq "jl"} { lassign $::KD($key) d0 d1; rect m1 $::JX [expr {$yc+$d0}] [expr {$xc - $off}] [expr {$yc+$d1}] }
        }
    }
    foreach t $tracks {
        if {[llength $::TRKX($t)] == 0} continue
        set xs [lsort -real $::TRKX($t)]
        hw m2 [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}] $::TRK($t) 0.3
    }
    # VSS rail over a ptap strip below the N row; VDDA rail over an ntap strip
    # above the P row (the caller draws the nwell)
    rect m1 0 0 $w 0.5
    tapstrip psd psc 0.3 0.09 [expr {$w-0.3}] 0.41
}

# ---- the gate driver of one DEM unit (frontend_demsw), drawn once ---------------
# Columns: XMIP/XMID (VDDD inverter; XMIP alone in an nwell on VDDD), the level
# shifter, the two NOR gates (their series PMOS joined on met1), the four
# inverters, the gate switches. Tracks (met2), top to bottom.
set ::DRV_TRACKS {GL VCP GH S SB AB BB SEL SBD A B AD BD}
set ::DRV_COLS {
  {1.2  {pA XMIP VDDD SEL SBD}   {nA XMID rail SEL SBD}}
  {5.0  {pB XMLC rail S SB}      {nB XMLA rail SEL SB}}
  {7.4  {pB XMLD rail SB S}      {nB XMLB rail SBD S}}
  {9.6  {pA XMAP1 rail SB jr}    {nA XMAN1 rail SB A}}
  {11.5 {pA XMAP2 jl BD A}       {nA XMAN2 rail BD A}}
  {13.4 {pA XMBP1 rail S jr}     {nA XMBN1 rail S B}}
  {15.3 {pA XMBP2 jl AD B}       {nA XMBN2 rail AD B}}
  {17.2 {pA XMA1P rail A AB}     {nA XMA1N rail A AB}}
  {19.1 {pA XMA2P rail AB AD}    {nA XMA2N rail AB AD}}
  {21.0 {pA XMB1P rail B BB}     {nA XMB1N rail B BB}}
  {22.9 {pA XMB2P rail BB BD}    {nA XMB2N rail BB BD}}
  {24.8 {pC XMGLP VCP AB GL}     {nA XMGLN VCP A GL}}
  {26.7 {pC XMGHP VCP BB GH}     {nA XMGHN VCP B GH}}
  {28.6 {pC XMGLU rail BB GL}    {}}
  {30.5 {pC XMGHU rail AB GH}    {}}
}
load fe_demsw
draw_rowcell $::DRV_COLS $::DRV_TRACKS 10.2 1.6 11.5 13.2 31.6
# VDDD rail and nwell for XMIP alone; VDDA rail and nwell for the rest
# (nwell to nwell 1.27 um, nwell.2a)
rect m1 0 12.6 2.4 13.2
rect m1 3.2 12.6 31.6 13.2
rect nwell 0 10.3 2.4 13.4
rect nwell 3.7 10.3 31.6 13.4
tapstrip nsd nsc 0.3 12.69 2.1 13.01
tapstrip nsd nsc 4.0 12.69 31.3 13.01
# exits: SEL and VCP at the left end (met3 pads), VDDD on its rail, GL and GH
# at the right end (met3 pads; the block's wires run on from there)
hw m2 0.3 2.0 $::TRK(SEL) 0.3
hw m2 0.3 24.5 $::TRK(VCP) 0.3
via2_at 0.55 $::TRK(SEL)
via2_at 0.55 $::TRK(VCP)
stack13 1.2 12.9
hw m2 29.0 30.3 $::TRK(GL) 0.3
via2_at 30.05 $::TRK(GL)
hw m2 31.0 32.15 $::TRK(GH) 0.3
via2_at 31.9 $::TRK(GH)

# ---- power-down devices and the cascode bias diode (one row cell) ---------------
# XMPI/XMNI: the PD inverter; XMNPD sinks IBIAS; XMPPD1/2 pull VGP and VCP to
# VDDA; MPB (lvt 1/3) the cascode bias diode on VCP.
set ::PDC_TRACKS {VCP VGP PDB PD IBIAS}
set ::PDC_COLS {
  {1.2 {pA XMPI rail PD PDB}     {nA XMNI rail PD PDB}}
  {3.1 {pD XMPPD1 rail PDB VGP}  {nD XMNPD rail PD IBIAS}}
  {5.0 {pD XMPPD2 rail PDB VCP}  {}}
  {8.4 {pE XMPB rail VCP VCP}    {}}
}
load fe_pdbias
draw_rowcell $::PDC_COLS $::PDC_TRACKS 6.3 2.2 7.5 9.0 11.0
rect m1 0 8.4 11.0 9.0
rect nwell 0 6.2 11.0 9.2
tapstrip nsd nsc 0.3 8.49 10.7 8.81

# ============================ the block ========================================
load frontend
set W $::W
# ---- vertical plan (um) ----
set yC 72.5                   ;# cascode row
set yA [expr {$yC - 10.5}]    ;# mirror row A (upper)
set yB [expr {$yA - 11.5}]    ;# mirror row B (lower, mirrored about x)
set Ydt [expr {$yC + 40.5}]   ;# top of the gate drivers
set H [expr {$Ydt + 8.2}]
set ::H $H
# x of driver k (turned 90 degrees clockwise: its original y runs along x)
proc Xd {k} { return [expr {16.0 + 14.4*$k}] }
# mirror positions: ten halves a row at 8.64 um (six tenths of the drivers' 14.4 um
# pitch), so that the row spans the drivers and the cascodes; 0 and 9 are the dummies
proc Xm {i} { return [expr {20.32 + 8.64*$i}] }

# ---- power straps on the block's edges: VSS on met3 along the bottom edge,
# VDDA on met4 along the right edge; an inner VSS met3 line beside it
rect m3 0 0 $W 2.0
rect m3 141.0 0 143.0 $H
rect m4 146.5 0 $W $H

# ---- the six gate drivers, turned 90 degrees clockwise: original (x, y) lands
# at (Xd + y, Ydt - x); SEL and VCP pads at the top, GL and GH at the bottom
for {set k 0} {$k < 6} {incr k} {
    box 0 0 0 0
    getcell fe_demsw 90 child 0 0 parent [format %.3fum [Xd $k]] [format %.3fum $Ydt]
    identify XG$k
}
# lines above the drivers (met4, along x): VCP, SEL0..5, VDDD; each dropped to
# its driver's pad on met3
hw m4 [expr {[Xd 0]+9.3}] 113.3 [expr {$Ydt+1.0}] 0.4
for {set k 0} {$k < 6} {incr k} {
    set X [Xd $k]
    set ys [expr {$Ydt + 2.0 + 0.9*$k}]
    hw m4 0 [expr {$X+6.3}] $ys 0.4
    via3_at [expr {$X+6.0}] $ys
    vw m3 [expr {$X+6.0}] [expr {$Ydt-0.55}] $ys 0.3
    pin SEL$k m4 0 [expr {$ys-0.2}] 1.0 [expr {$ys+0.2}]
    via3_at [expr {$X+9.6}] [expr {$Ydt+1.0}]
    vw m3 [expr {$X+9.6}] [expr {$Ydt-0.55}] [expr {$Ydt+1.0}] 0.3
    via3_at [expr {$X+12.9}] [expr {$Ydt+7.4}]
    vw m3 [expr {$X+12.9}] [expr {$Ydt-1.2}] [expr {$Ydt+7.4}] 0.3
    # driver rails to the power lines under the drivers (met4)
    rect m1 $X [expr {$Ydt-31.6}] [expr {$X+0.5}] [expr {$Ydt-34.4}]
    stack14 [expr {$X+0.25}] [expr {$Ydt-34.4}]
    rect m1 [expr {$X+12.6}] [expr {$Ydt-31.6}] [expr {$X+13.2}] [expr {$Ydt-33.4}]
    stack14 [expr {$X+12.9}] [expr {$Ydt-33.4}]
}
hw m4 0 [expr {[Xd 5]+13.2}] [expr {$Ydt+7.4}] 0.4
pin VDDD m4 0 [expr {$Ydt+7.2}] 1.0 [expr {$Ydt+7.6}]
lab VCP m4 30.0 [expr {$Ydt+1.0}]
hw m4 [expr {[Xd 0]}] $W [expr {$Ydt-33.4}] 0.4
hw m4 [expr {[Xd 0]-0.1}] 143.0 [expr {$Ydt-34.4}] 0.4
via3_at 142.0 [expr {$Ydt-34.4}]
# VCP down the right side (met3) to the cascode bias, the power-down pull-up and MN3
via3_at 113.0 [expr {$Ydt+1.0}]
vw m3 113.0 23.85 [expr {$Ydt+1.0}] 0.3

# ---- cascode row: unit k's two cascodes under driver k (the E_H cascode right
# under the GH exit, the E_L cascode a met2 jog from the GL exit); MPRC and MPPC
# in the gaps after units 2 and 3, on VCP.
# Each cascode: four 4/0.5 fingers, gates joined on top, sources on a met1 bar
# below (met4 riser down to its NU track), drains on met2 down to its E track.
set ::ETRK(E_L) [expr {$yC-4.0}]
set ::ETRK(E_H) [expr {$yC-4.8}]
set ::ETRK(VPROC) [expr {$yC-5.6}]
set ::ETRK(VGP) [expr {$yC-6.4}]
# mirror channel tracks (met3), bottom to top: 0.8 um pitch, 0.3 um lines and
# 0.6 um via pads keep met3.2 (0.3 um)
set ::MTRK_NETS {NU0 NU1 NU2 NP NU5 NU4 NU3 NR}
set i 0
foreach n $::MTRK_NETS { set ::MTRK($n) [expr {$yB + 2.9 + 0.8*$i}]; set ::MTRKX($n) {}; incr i }
foreach n {E_L E_H VPROC VGP} { set ::ETRKX($n) {} }
set CAS {}
for {set k 0} {$k < 6} {incr k} {
    lappend CAS [list XMUL$k [expr {[Xd $k]+3.6}] NU$k E_L]
    lappend CAS [list XMUH$k [expr {[Xd $k]+9.0}] NU$k E_H]
}
lappend CAS [list XMPRC [expr {[Xd 2]+13.5}] NR VGP]
lappend CAS [list XMPPC [expr {[Xd 3]+13.5}] NP VPROC]
foreach c $CAS {
    lassign $c name xc nu dn
    place cas $name $xc $yC
    rect m1 [expr {$xc-1.415}] [expr {$yC+2.025}] [expr {$xc+1.415}] [expr {$yC+2.5}]
    via1_at $xc [expr {$yC+2.3}]
    foreach sx {-1.58 0 1.58} {
        rect m1 [expr {$xc+$sx-0.115}] [expr {$yC-3.0}] [expr {$xc+$sx+0.115}] [expr {$yC-2.18}]
    }
    rect m1 [expr {$xc-1.7}] [expr {$yC-3.0}] [expr {$xc+1.7}] [expr {$yC-2.7}]
    via1_at [expr {$xc-0.79}] [expr {$yC-0.2}]
    via1_at [expr {$xc+0.79}] [expr {$yC-0.2}]
    hw m2 [expr {$xc-0.99}] [expr {$xc+0.99}] [expr {$yC-0.2}] 0.4
    vw m2 [expr {$xc+0.79}] $::ETRK($dn) [expr {$yC-0.2}] 0.3
    via2_at [expr {$xc+0.79}] $::ETRK($dn)
    lappend ::ETRKX($dn) [expr {$xc+0.79}]
    # riser: clear of the mirror's drain pads on the channel tracks
    foreach dx {-1.58 0 1.58} {
        set xr [expr {$xc+$dx}]
        set ok 1
        for {set i 1} {$i <= 8} {incr i} {
            foreach d {-0.6 0.6} { if {abs($xr - [Xm $i] - $d) < 0.95} { set ok 0 } }
        }
        if {$ok} break
    }
    stack14 $xr [expr {$yC-2.85}]
    vw m4 $xr $::MTRK($nu) [expr {$yC-2.85}] 0.4
    via3_at $xr $::MTRK($nu)
    lappend ::MTRKX($nu) $xr
}
# gate lines: GL jogs on met2 over to its cascode, GH lands straight below
for {set k 0} {$k < 6} {incr k} {
    set X [Xd $k]
    vw m3 [expr {$X+10.2}] [expr {$yC+4.0}] [expr {$Ydt-30.05}] 0.3
    via2_at [expr {$X+10.2}] [expr {$yC+4.0}]
    hw m2 [expr {$X+3.6}] [expr {$X+10.2}] [expr {$yC+4.0}] 0.3
    vw m2 [expr {$X+3.6}] [expr {$yC+2.3}] [expr {$yC+4.0}] 0.3
    vw m3 [expr {$X+9.0}] [expr {$yC+3.0}] [expr {$Ydt-31.9}] 0.3
    via2_at [expr {$X+9.0}] [expr {$yC+3.0}]
    vw m2 [expr {$X+9.0}] [expr {$yC+2.3}] [expr {$yC+3.0}] 0.3
}
# VCP to the gates of MPRC and MPPC
via2_at 113.0 [expr {$yC+5.0}]
hw m2 [expr {[Xd 2]+13.5}] 113.0 [expr {$yC+5.0}] 0.3
foreach xc [list [expr {[Xd 2]+13.5}] [expr {[Xd 3]+13.5}]] {
    vw m2 $xc [expr {$yC+2.3}] [expr {$yC+5.0}] 0.3
}
# E tracks (met3, along x) and their hop on met2 to the trunks at the left edge
set hop {E_L 14.5 4.0 E_H 15.5 6.0 VPROC 16.5 8.0}
foreach {n xh xt} $hop {
    set y $::ETRK($n)
    hw m3 $xh [expr {[lindex [lsort -real $::ETRKX($n)] end]+0.3}] $y 0.3
    via2_at $xh $y
    hw m2 $xt $xh $y 0.3
    via2_at $xt $y
}
hw m3 12.0 [expr {[lindex [lsort -real $::ETRKX(VGP)] end]+0.3}] $::ETRK(VGP) 0.3
via3_at 12.0 $::ETRK(VGP)

# ---- mirror row pair: the six DEM units (U0..U5), the sense unit (P) and the
# reference (R), each 16/2 drawn as two 8/2 halves, one in each row. Row A holds
# U0 U1 U2 P R U3 U4 U5 and row B the reverse, so every device's two halves sit
# at positions i and 9 - i: all eight share one centroid (common centroid), and
# row B is row A mirrored about x. A dummy half (gate, source, drain on VDDA)
# ends each row. Gate contacts face the channel between the rows, where a met1
# ladder is VGP; each half's drain drops on met2 to its net's met3 track.
set ROWA {D NU0 NU1 NU2 NP NR NU3 NU4 NU5 D}
set MUNAME {NU0 XMU0 NU1 XMU1 NU2 XMU2 NU3 XMU3 NU4 XMU4 NU5 XMU5 NP XMPP NR XMPR}
array set MUN $MUNAME
for {set i 0} {$i <= 9} {incr i} {
    set x [Xm $i]
    set na [lindex $ROWA $i]
    set nb [lindex $ROWA [expr {9-$i}]]
    foreach {row y orient net} [list A $yA "" $na B $yB v $nb] {
        if {$net eq "D"} { set nm DUM${row}$i } else { set nm $MUN($net)$row }
        place mu $nm $x $y $orient
        set s [expr {$row eq "A" ? 1 : -1}]
        # sources to the VDDA rail on the outer side
        foreach sx {-2.29 2.29} {
            rect m1 [expr {$x+$sx-0.115}] [expr {$y+$s*2.18}] [expr {$x+$sx+0.115}] [expr {$y+$s*2.9}]
        }
        set yd [expr {$y+$s*0.18}]
        set yg [expr {$y-$s*2.14}]
        if {$net eq "D"} {
            # dummy: both gate pads, drain and a source on one met2 patch (all VDDA)
            via1_at [expr {$x-1.145}] $yg
            via1_at [expr {$x+1.145}] $yg
            via1_at $x $yd
            via1_at [expr {$x-2.29}] $yd
            rect m2 [expr {$x-2.49}] [expr {$yg-$s*0.2}] [expr {$x+1.345}] [expr {$yd+$s*0.2}]
        } else {
            # row A's stub 0.6 um right of the drain, row B's 0.6 um left: the two
            # halves of a column go to different tracks
            set xs [expr {$x + $s*0.6}]
            via1_at $x $yd
            hw m2 $x $xs $yd 0.4
            vw m2 $xs $::MTRK($net) $yd 0.3
            via2_at $xs $::MTRK($net)
            lappend ::MTRKX($net) $xs
        }
    }
}
foreach n $::MTRK_NETS {
    set xs [lsort -real $::MTRKX($n)]
    hw m3 [expr {[lindex $xs 0]-0.3}] [expr {[lindex $xs end]+0.3}] $::MTRK($n) 0.3
}
foreach n {NU0 NU1 NU2 NU3 NU4 NU5} { lab $n m3 [expr {[lindex [lsort -real $::MTRKX($n)] 0]}] $::MTRK($n) }
# VGP between the rows: a bar over each row's gate pads, rungs between the
# halves (no met1 wider than 3 um: met1.3b), an arm to the VGP riser at the left
set xg1 [expr {[Xm 1]-3.3}]
set xg2 [expr {[Xm 8]+2.125}]
rect m1 $xg1 [expr {$yA-2.255}] $xg2 [expr {$yA-2.025}]
rect m1 $xg1 [expr {$yB+2.025}] $xg2 [expr {$yB+2.255}]
vw m1 [expr {$xg1+0.25}] [expr {$yB+2.025}] [expr {$yA-2.025}] 0.5
for {set i 1} {$i < 8} {incr i} { vw m1 [expr {[Xm $i]+4.32}] [expr {$yB+2.025}] [expr {$yA-2.025}] 0.5 }
rect m1 11.7 [expr {$yB+5.0}] [expr {$xg1+0.5}] [expr {$yB+6.0}]
stack14 12.0 [expr {$yB+5.5}]
# VDDA rails over ntap strips, one nwell for the mirror and the cascodes
foreach yr [list [expr {$yA+2.9}] [expr {$yB-2.9}]] {
    hw m1 16.0 103.8 $yr 0.6
    tapstrip nsd nsc 16.3 [expr {$yr-0.16}] 103.5 [expr {$yr+0.16}]
    stack14 103.4 $yr
    hw m4 103.1 $W $yr 0.6
}
rect nwell 15.4 [expr {$yB-3.6}] 104.2 [expr {$yC+2.6}]

# ---- pnp array: the sixteen pnp (XQL1..8 on E_L, XQH1..8 on E_H) as one 4 x 4
# checkerboard, which puts both groups' centroids at the array's centre, inside
# a ring of twenty dummies (emitter, base, collector on VSS: netgen drops them).
# Cells overlap by their shared collector ring (the kit's 6.44 um step). Base
# joins collector on li1 in every cell; the emitters reach two met2 lines a row.
set PX 16.0
set PY 5.0
set QP 6.44
set nl 0; set nh 0
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set cx [expr {$PX + $QP*$i}]
        set cy [expr {$PY + $QP*$j}]
        set dummy [expr {$i == 0 || $i == 5 || $j == 0 || $j == 5}]
        if {$dummy} { set nm XQD${i}$j; set en VSS
        } elseif {($i + $j) % 2 == 0} { incr nl; set nm XQL$nl; set en E_L
        } else { incr nh; set nm XQH$nh; set en E_H }
        place qp $nm $cx $cy
        rect li [expr {$cx+0.3}] [expr {$cy+3.3}] [expr {$cx+1.1}] [expr {$cy+3.7}]
        if {$dummy} {
            rect li [expr {$cx+1.1}] [expr {$cy+3.3}] [expr {$cx+1.8}] [expr {$cy+3.7}]
        } else {
            set ye [expr {$cy + ($en eq "E_L" ? 2.6 : 4.1)}]
            via1_at [expr {$cx+3.35}] $ye
        }
        # the kit's cell needs the block's own net names on its terminals' li1
        lab $en li [expr {$cx+3.39}] [expr {$cy+3.39}]
        lab VSS li [expr {$cx+3.245}] [expr {$cy+5.61}]
        lab VSS li [expr {$cx+3.32}] [expr {$cy+6.38}]
    }
}
for {set j 1} {$j <= 4} {incr j} {
    set cy [expr {$PY + $QP*$j}]
    hw m2 4.0 [expr {$PX + $QP*4 + 3.65}] [expr {$cy+2.6}] 0.3
    via2_at 4.0 [expr {$cy+2.6}]
    hw m2 6.0 [expr {$PX + $QP*4 + 3.65}] [expr {$cy+4.1}] 0.3
    via2_at 6.0 [expr {$cy+4.1}]
}
# the array's outer collector ring to the VSS strap
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$PX + $QP*$i + 3.35}]
    mcon_at $x [expr {$PY+0.34}]
    stack13 $x [expr {$PY+0.34}]
    vw m3 $x 1.5 [expr {$PY+0.34}] 0.6
}
# trunks: E_L, E_H, VPROC on met3 up the left side to the top edge
vw m3 4.0 [expr {$PY+$QP+2.3}] $H 0.4
vw m3 6.0 [expr {$PY+$QP+3.8}] $H 0.4
vw m3 8.0 8.0 $H 0.4
pin E_L m3 3.8 [expr {$H-0.6}] 4.2 $H
pin E_H m3 5.8 [expr {$H-0.6}] 6.2 $H
pin VPROC m3 7.8 [expr {$H-0.6}] 8.2 $H

# ---- sense array: the eight strings of eight 0.42/0.15 nfet (XS1..8) as one
# block, each string one generator device of eight fingers whose inner
# diffusions are left open (the string's series nodes); every gate and the top
# drain on VPROC, the bottom source on VSS
set SX 62.0
for {set s 0} {$s < 8} {incr s} {
    set y [expr {9.0 + 1.7*$s}]
    place ss XS[expr {$s+1}] $SX $y
    rect m1 [expr {$SX-2.035}] [expr {$y+0.37}] [expr {$SX+1.825}] [expr {$y+0.6}]
    rect m1 [expr {$SX-2.035}] [expr {$y-0.6}] [expr {$SX+1.345}] [expr {$y-0.37}]
    rect m1 [expr {$SX-2.035}] [expr {$y-0.6}] [expr {$SX-1.805}] [expr {$y+0.6}]
    rect m1 [expr {$SX-2.75}] [expr {$y-0.21}] [expr {$SX-2.035}] [expr {$y+0.21}]
    rect m1 [expr {$SX+1.805}] [expr {$y-0.21}] [expr {$SX+2.75}] [expr {$y+0.21}]
}
rect m1 [expr {$SX-2.9}] 8.0 [expr {$SX-2.6}] 21.5
rect m1 [expr {$SX+2.6}] 2.2 [expr {$SX+2.9}] 21.6
tapstrip psd psc [expr {$SX+3.4}] 8.4 [expr {$SX+3.8}] 21.6
rect m1 [expr {$SX+2.6}] 21.2 [expr {$SX+3.8}] 21.6
rect m1 [expr {$SX+2.6}] 8.4 [expr {$SX+3.8}] 8.8
stack13 [expr {$SX+2.75}] 2.4
rect m3 [expr {$SX+2.45}] 1.5 [expr {$SX+3.05}] 2.7
via1_at [expr {$SX-2.75}] 8.2
hw m2 8.0 [expr {$SX-2.75}] 8.2 0.3
via2_at 8.0 8.2

# ---- NMOS bias: MN0 (reference diode), MN1 (VGP), MN2 (IBP, 2.5 uA: one
# finger of 2/4 as MN3), MN3 (VCP),
# stacked with MN0 between its two 10 uA copies and a dummy (2/4, all VSS) at
# each end. Gates on an IBIAS bus at the left, sources on a VSS bus over a
# ptap strip at the right, drains out on met2.
set BX 84.0
set NST [list {8 DUMN1 n3 D} {12 XMN2 n3 IBP} {16 XMN0 nb IBIAS} {20 XMN1 nb VGP} {24 XMN3 n3 VCP} {28 DUMN2 n3 D}]
rect m1 [expr {$BX-9.8}] 4.6 [expr {$BX-9.4}] 34.1
tapstrip psd psc [expr {$BX+9.3}] 6.5 [expr {$BX+9.9}] 30.5
rect m1 [expr {$BX+9.4}] 2.2 [expr {$BX+9.8}] 6.5
stack13 [expr {$BX+9.6}] 2.4
rect m3 [expr {$BX+9.3}] 1.5 [expr {$BX+9.9}] 2.7
foreach d $NST {
    lassign $d y nm key net
    place $key $nm $BX $y
    if {$key eq "nb"} {
        rect m1 [expr {$BX-9.8}] [expr {$y+1.005}] [expr {$BX+8.415}] [expr {$y+1.4}]
        foreach sx {-8.58 0 8.58} {
            rect m1 [expr {$BX+$sx-0.115}] [expr {$y-1.9}] [expr {$BX+$sx+0.115}] [expr {$y-1.155}]
        }
        rect m1 [expr {$BX-8.8}] [expr {$y-1.9}] [expr {$BX+9.8}] [expr {$y-1.6}]
        via1_at [expr {$BX-4.29}] [expr {$y-0.15}]
        via1_at [expr {$BX+4.29}] [expr {$y-0.15}]
        hw m2 [expr {$BX-4.49}] [expr {$BX+4.49}] [expr {$y-0.15}] 0.4
        set xd [expr {$BX+4.29}]
    } else {
        foreach sx [expr {$net eq "D" ? {-2.145 2.145} : {-2.145}}] {
            rect m1 [expr {$BX+$sx-0.115}] [expr {$y-1.9}] [expr {$BX+$sx+0.115}] [expr {$y-1.155}]
        }
        rect m1 [expr {$BX-2.4}] [expr {$y-1.9}] [expr {$BX+9.8}] [expr {$y-1.6}]
        if {$net eq "D"} {
            rect m1 [expr {$BX-2.26}] [expr {$y+0.7}] [expr {$BX-1.7}] [expr {$y+1.235}]
        } else {
            rect m1 [expr {$BX-9.8}] [expr {$y+1.005}] [expr {$BX+1.98}] [expr {$y+1.4}]
            via1_at [expr {$BX+2.145}] [expr {$y-0.15}]
            set xd [expr {$BX+2.145}]
        }
    }
    set yd [expr {$y-0.15}]
    switch -- $net {
        IBIAS { hw m2 [expr {$BX-9.8}] $xd $yd 0.4; via1_at [expr {$BX-9.6}] $yd }
        VGP   { hw m2 $xd 94.5 $yd 0.4 }
        IBP   { hw m2 $xd 114.7 $yd 0.4; via2_at 114.5 $yd }
        VCP   { hw m2 $xd 113.15 $yd 0.4; via2_at 113.0 $yd }
    }
}
# IBIAS: bus to a met4 line along the bottom, on to the pin and the MIM
stack14 [expr {$BX-9.6}] 5.0
hw m4 [expr {$BX-9.9}] 116.0 5.0 0.6

# ---- power-down devices and MPB (row cell fe_pdbias) beside the bias stack
set PXc 96.0
set PYc 30.0
box 0 0 0 0
getcell fe_pdbias child 0 0 parent [format %.3fum $PXc] [format %.3fum $PYc]
identify XPD
# VSS rail to the bias VSS bus, VDDA rail to the right-edge strap
rect m1 [expr {$BX+9.4}] $PYc $PXc [expr {$PYc+0.5}]
stack14 [expr {$PXc+10.5}] [expr {$PYc+8.7}]
hw m4 [expr {$PXc+10.2}] $W [expr {$PYc+8.7}] 0.6
# VCP: track on to the VCP line
hw m2 [expr {$PXc+10.3}] 113.15 [expr {$PYc+6.3}] 0.3
via2_at 113.0 [expr {$PYc+6.3}]
# VGP: track out to the left, riser (met4) to MN1's drain and up to the VGP line
hw m2 [expr {$PXc-1.7}] [expr {$PXc+3.75}] [expr {$PYc+5.7}] 0.3
stack24 [expr {$PXc-1.5}] [expr {$PYc+5.7}]
hw m2 94.5 [expr {$PXc-1.3}] 19.85 0.4
stack24 [expr {$PXc-1.5}] 19.85
vw m4 [expr {$PXc-1.5}] 19.85 45.7 0.4
hw m4 11.8 [expr {$PXc-1.3}] 45.5 0.4
vw m4 12.0 45.3 $::ETRK(VGP) 0.4
lab VGP m4 12.0 47.0
# IBIAS: track out to the left, met2 to the IBIAS bus
hw m2 [expr {$BX-9.8}] [expr {$PXc+3.75}] [expr {$PYc+3.9}] 0.3
via1_at [expr {$BX-9.6}] [expr {$PYc+3.9}]
# PD: from the left edge along the bottom (met4), up on met3 to the PD track
hw m4 0 [expr {$PXc-0.3}] 3.0 0.4
pin PD m4 0 2.8 1.0 3.2
via3_at [expr {$PXc-0.6}] 3.0
vw m3 [expr {$PXc-0.6}] 3.0 [expr {$PYc+4.5}] 0.3
via2_at [expr {$PXc-0.6}] [expr {$PYc+4.5}]
hw m2 [expr {$PXc-0.6}] [expr {$PXc+1.2}] [expr {$PYc+4.5}] 0.3

# ---- IBIAS decoupling MIM (XC0, 20 x 20) beside the VCP and IBP lines: its top
# plate (met4) takes a tab from the IBIAS line, its bottom plate (met3) joins
# the VSS straps; the IBIAS pin hangs off the line at the bottom edge
set CXc 128.5
set CYc 15.0
place cap XC0 $CXc $CYc
rect m3 118.0 1.5 139.0 5.2
rect m3 139.0 10.0 141.5 12.0
rect m4 115.5 4.7 118.5 5.3
rect m4 110.0 0 112.0 5.3
pin IBIAS m4 110.0 0 112.0 0.6

# IBP up the right side to the top edge
vw m3 114.5 [expr {12.0-0.35}] $H 0.4
pin IBP m3 114.3 [expr {$H-0.6}] 114.7 $H

# ---- supply pins on the straps at the bottom right corner
pin VDDA m4 146.5 0 $W 1.0
pin VSS m3 148.0 0 $W 2.0

# ---- write the block
select top cell
gds write build/gds/frontend.gds
quit -noprompt
