drc off
crashbackups stop
load comparator -silent
units microns
box values 0 0 0 0

# PRIMITIVES
# The block is drawn about x = 0. Every shape takes a side s and a distance u
# from the axis, so the XP half (s = -1) is the XN half (s = 1) mirrored.
proc rect {s layer u1 y1 u2 y2} {
    set x1 [expr {$s * $u1}]
    set x2 [expr {$s * $u2}]
    box values [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    paint $layer
}

# A via gets a landing 0.05 beyond it on both metals, along x on even metals
# and along y on odd ones unless told otherwise, for the kit's end-of-line
# enclosure.
proc via {s layer u y {lower ""} {upper ""}} {
    set level [string index $layer end]
    foreach metal [list metal$level metal[expr {$level + 1}]] along [list $lower $upper] {
        if {$along eq ""} {set along [expr {[string index $metal end] % 2 ? "y" : "x"}]}
        if {$along eq "x"} {
            rect $s $metal [expr {$u - 0.15}] [expr {$y - 0.1}] [expr {$u + 0.15}] [expr {$y + 0.1}]
        } else {
            rect $s $metal [expr {$u - 0.1}] [expr {$y - 0.15}] [expr {$u + 0.1}] [expr {$y + 0.15}]
        }
    }
    rect $s $layer [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
}

proc pad {s layer u y {half 0.19}} {
    rect $s $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# vias from metal1 (or a lower metal) up to a higher metal at one point
proc stack {s u y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {pad $s [lindex $metals [expr {$level - 1}]] $u $y}
        via $s via$level $u $y
    }
}

proc pin {s layer u1 y1 u2 y2 name} {
    rect $s $layer $u1 $y1 $u2 $y2
    label $name c $layer
    port make
}

# DEVICES
# Each transistor is one kit generator cell placed by the bottom edge of its
# diffusion (yd) and its own left edge on the side (u0). Gate contacts are
# drawn only where the gate is wired, because a contact head blocks the
# metal1 of the strips beside it.
set cells [dict create]
proc fet {s type w l nf top bottom u0 yd} {
    global cells
    set key [list $type $w $l $nf $top $bottom]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type fet[dict size $cells] w $w l $l nf $nf m 1 guard 0 \
            conn_gates 0 topc $top botc $bottom viasrc 0 viadrn 0 viagate 0
        select cell fet[dict size $cells]
        set def [instance list celldef]
        set extent [box values]
        delete
        dict set cells $key [list $def [expr {[lindex $extent 2] - [lindex $extent 0]}]]
    }
    lassign [dict get $cells $key] def width
    set pmos [string match *pmos $type]
    set lift [expr {$bottom ? 0.37 : ($pmos ? 0.31 : 0.18)}]
    set y0 [expr {$yd - $lift}]
    if {$s > 0} {
        box values $u0 $y0 $u0 $y0
        getcell $def
    } else {
        set x0 [expr {-$u0 - $width}]
        box values $x0 $y0 $x0 $y0
        getcell $def h
    }
}

# strip j and gate i of a device at u0
proc strip {type l u0 j} {
    set edge [expr {[string match *pmos $type] ? 0.46 : 0.15}]
    return [expr {$u0 + $edge + $j * ($l + 0.38)}]
}
proc gate {type l u0 i} {
    set edge [expr {[string match *pmos $type] ? 0.31 : 0.0}]
    return [expr {$u0 + $edge + 0.34 + $l / 2.0 + $i * ($l + 0.38)}]
}

# ROWS
# Diffusion bottoms, from the tail row up to the NOR latch.
set tailrow 0.37
set pairrow 3.58
set latchrow 7.7
set pmosrow 9.7
set norp 12.9
set norn 18.3
set bottomrail -0.8      ;# VSS rail centre, substrate tie under it
set vinrail 12.3         ;# VIN rail centre, well tie under it
set toprail 20.3         ;# VSS rail centre at the top edge
set top 21.3             ;# pin edge

# TAIL AND KICKBACK CANCEL
# MT in the middle, MK halves either side; CKC on metal2 over the row.
fet 1 sg13_lv_nmos 2 0.13 2 0 1 -0.66 $tailrow
set ckctrack [expr {$tailrow + 1.0}]
set vsstrack [expr {$tailrow + 1.73}]
rect 1 metal1 -0.385 [expr {$tailrow - 0.47}] 0.385 [expr {$tailrow - 0.14}]
via 1 via1 0 [expr {$tailrow - 0.32}]
rect 1 metal2 -0.1 [expr {$tailrow - 0.42}] 0.1 $ckctrack
foreach u {-0.51 0.51} {via 1 via1 $u $vsstrack}
rect 1 metal1 -0.13 [expr {$tailrow + 1.9}] 0.13 [expr {$pairrow - 0.17}]

foreach s {1 -1} {
    fet $s sg13_lv_nmos 2 0.5 2 0 1 1.2 $tailrow
    foreach j {0 1 2} {via $s via1 [strip nmos 0.5 1.2 $j] $ckctrack}
    rect $s metal1 1.56 [expr {$tailrow - 0.55}] 2.9 [expr {$tailrow - 0.14}]
    stack $s 2.23 [expr {$tailrow - 0.37}] 1 3
}
rect 1 metal2 -3.21 [expr {$ckctrack - 0.1}] 3.21 [expr {$ckctrack + 0.1}]
stack 1 0 $ckctrack 2 4
rect 1 metal2 -9.1 [expr {$vsstrack - 0.1}] 9.1 [expr {$vsstrack + 0.1}]
rect 1 metal3 -2.33 [expr {$tailrow - 0.47}] 2.33 [expr {$tailrow - 0.27}]
rect 1 metal2 -9.9 [expr {$tailrow - 0.47}] -2.23 [expr {$tailrow - 0.27}]
via -1 via2 9.8 [expr {$tailrow - 0.37}]

# INPUT PAIR
# Ten fingers on one diffusion: dummy, M1 M1, M2 M2 M2 M2, M1 M1, dummy. Both
# halves share each drain, so the pattern is common-centroid and each drain
# track runs the same length, mirrored about the axis. Both gate groups rise
# to the upper bus, so INP sees the XP strips as INN sees the XN strips.
set pair {D A A B B B B A A D}
set pairleft -4.55
fet 1 sg13_lv_nmos 2 0.5 10 1 0 $pairleft $pairrow
set tailbar [expr {$pairrow - 0.27}]
set xptrack [expr {$pairrow + 0.75}]
set xntrack [expr {$pairrow + 1.25}]
set inpbus [expr {$pairrow + 2.67}]
set innbus [expr {$pairrow + 3.12}]
set padtop [expr {$pairrow + 2.3}]
rect 1 metal1 -4.53 [expr {$tailbar - 0.1}] 4.53 [expr {$tailbar + 0.1}]
foreach j {0 1 3 5 7 9 10} {
    set u [strip nmos 0.5 $pairleft $j]
    rect 1 metal1 [expr {$u - 0.13}] $tailbar [expr {$u + 0.13}] [expr {$pairrow + 0.2}]
}
foreach j {2 8} {via 1 via1 [strip nmos 0.5 $pairleft $j] $xptrack}
foreach j {4 6} {via 1 via1 [strip nmos 0.5 $pairleft $j] $xntrack}
rect 1 metal2 -6.6 [expr {$xptrack - 0.1}] 2.9 [expr {$xptrack + 0.1}]
rect 1 metal2 -2.9 [expr {$xntrack - 0.1}] 6.6 [expr {$xntrack + 0.1}]

# VSS shields outside the two drain tracks, so each track sees the other on
# one side and VSS on the other. Without them the XN track alone took 0.24 fF
# from the INP bus and the trip point moved by 0.6 mV.
set shields [list [expr {$xptrack - 0.5}] [expr {$xntrack + 0.5}]]
foreach y $shields {
    rect 1 metal2 -9.1 [expr {$y - 0.1}] 9.1 [expr {$y + 0.1}]
    foreach s {1 -1} {via $s via2 9.0 $y}
}
for {set i 0} {$i < 10} {incr i} {
    set u [gate nmos 0.5 $pairleft $i]
    switch [lindex $pair $i] {
        A {
            rect 1 metal1 [expr {$u - 0.15}] [expr {$padtop - 0.16}] [expr {$u + 0.15}] [expr {$innbus + 0.15}]
            via 1 via1 $u $inpbus
        }
        B {
            rect 1 metal1 [expr {$u - 0.15}] [expr {$padtop - 0.16}] [expr {$u + 0.15}] [expr {$innbus + 0.15}]
            via 1 via1 $u $innbus
        }
        D {
            # dummy gate tied to the outer strip, which is TAIL
            set outer [strip nmos 0.5 $pairleft [expr {$i == 0 ? 0 : 10}]]
            rect 1 metal1 [expr {min($u, $outer) - 0.13}] [expr {$padtop - 0.16}] [expr {max($u, $outer) + 0.13}] $padtop
            rect 1 metal1 [expr {$outer - 0.13}] [expr {$pairrow + 1.8}] [expr {$outer + 0.13}] $padtop
        }
    }
}
rect 1 metal2 -9.9 [expr {$inpbus - 0.1}] 3.23 [expr {$inpbus + 0.1}]
rect 1 metal2 -1.47 [expr {$innbus - 0.1}] 9.9 [expr {$innbus + 0.1}]

# LATCH
# NMOS below, PMOS above, each side's gates on one metal1 bar between them.
# The bars cross over at the axis on two metal3 straps.
set outcolumn 1.0
set crossdrop 0.5
set latchx [expr {$latchrow + 0.23}]
set latchout [expr {$latchrow + 0.77}]
set pmosout [expr {$pmosrow + 0.22}]
set pmosvin [expr {$pmosrow + 0.75}]
set straps [list [expr {$latchrow + 1.3}] [expr {$latchrow + 1.75}]]
foreach s {1 -1} strap $straps {
    # M4 (s = 1) or M3
    fet $s sg13_lv_nmos 1 0.3 6 1 0 1.5 $latchrow
    foreach j {0 2 4 6} {via $s via1 [strip nmos 0.3 1.5 $j] $latchx}
    foreach j {1 3 5} {via $s via1 [strip nmos 0.3 1.5 $j] $latchout}
    rect $s metal2 1.55 [expr {$latchx - 0.1}] 6.6 [expr {$latchx + 0.1}]
    rect $s metal2 [expr {$outcolumn - 0.1}] [expr {$latchout - 0.1}] 7.705 [expr {$latchout + 0.1}]

    # M6 or M5, then M8 and M10 (or M7 and M9) on one diffusion
    fet $s sg13_lv_pmos 1.5 0.13 4 0 1 1.5 $pmosrow
    fet $s sg13_lv_pmos 1 0.13 2 1 0 4.46 $pmosrow
    foreach j {1 3} {via $s via1 [strip pmos 0.13 1.5 $j] $pmosout}
    via $s via1 [strip pmos 0.13 4.46 0] $pmosout
    rect $s metal2 [expr {$outcolumn - 0.1}] [expr {$pmosout - 0.1}] 5.02 [expr {$pmosout + 0.1}]
    via $s via1 [strip pmos 0.13 4.46 2] $pmosout
    rect $s metal2 5.84 [expr {$pmosout - 0.1}] 6.6 [expr {$pmosout + 0.1}]
    foreach j {0 2 4} {
        set u [strip pmos 0.13 1.5 $j]
        rect $s metal1 [expr {$u - 0.13}] [expr {$pmosrow + 1.3}] [expr {$u + 0.13}] [expr {$vinrail - 0.2}]
    }
    via $s via1 [strip pmos 0.13 1.5 4] $pmosvin
    via $s via1 [strip pmos 0.13 4.46 1] $pmosvin
    rect $s metal2 3.9 [expr {$pmosvin - 0.1}] 5.53 [expr {$pmosvin + 0.1}]

    # gate bar, and its tap at the axis for the other side's strap
    rect $s metal1 1.86 [expr {$latchrow + 1.14}] 5.52 [expr {$latchrow + 1.3}]
    rect $s metal1 1.86 [expr {$latchrow + 1.14}] 3.9 [expr {$pmosrow - 0.14}]
    rect $s metal1 0.35 [expr {$latchrow + 1.14}] 1.86 [expr {$latchrow + 1.3}]
    rect $s metal1 0.35 [expr {$latchrow + 1.14}] 1.6 [expr {$latchrow + 1.9}]
    via $s via1 $crossdrop $strap
    pad $s metal2 $crossdrop $strap
    via $s via2 $crossdrop $strap y x
    rect $s metal2 [expr {$outcolumn - 0.1}] [expr {$latchout - 0.1}] [expr {$outcolumn + 0.1}] [expr {$pmosout + 0.1}]

    # reset gates to the CKC bus
    rect $s metal1 5.045 [expr {$pmosrow + 1.14}] 5.815 [expr {$pmosrow + 1.3}]
    rect $s metal1 5.3 [expr {$pmosrow + 1.14}] 5.56 [expr {$pmosrow + 1.55}]
    stack $s 5.43 [expr {$pmosrow + 1.4}] 1 4
}
# straps: each side's OUT column to the other side's bar
foreach s {-1 1} strap $straps {
    via $s via2 $outcolumn $strap y x
    rect $s metal3 [expr {$outcolumn + 0.1}] [expr {$strap - 0.1}] [expr {-$crossdrop - 0.1}] [expr {$strap + 0.1}]
}
rect 1 metal4 -5.53 [expr {$pmosrow + 1.3}] 5.53 [expr {$pmosrow + 1.5}]

# OUTPUT INVERTERS
# M14 under M13 at the outer end, gates on one bar, RN taken outward to the
# NOR latch on metal2.
set signal 8.4
foreach s {1 -1} {
    fet $s sg13_lv_nmos 0.8 0.13 1 1 0 7.2 $latchrow
    fet $s sg13_lv_pmos 2 0.13 1 0 1 6.89 $pmosrow
    rect $s metal1 7.475 [expr {$latchrow + 0.94}] 7.735 [expr {$pmosrow - 0.14}]
    rect $s metal2 7.505 [expr {$latchout - 0.1}] 7.705 [expr {$latchrow + 1.36}]
    via $s via1 7.605 [expr {$latchrow + 1.26}]
    via $s via1 7.86 [expr {$latchrow + 0.22}]
    via $s via1 7.86 [expr {$pmosrow + 0.4}]
    rect $s metal2 7.76 [expr {$latchrow + 0.12}] [expr {$signal + 0.1}] [expr {$latchrow + 0.32}]
    rect $s metal2 7.76 [expr {$pmosrow + 0.3}] [expr {$signal + 0.1}] [expr {$pmosrow + 0.5}]
    rect $s metal2 [expr {$signal - 0.1}] [expr {$latchrow + 0.12}] [expr {$signal + 0.1}] [expr {$norn - 0.5}]
    rect $s metal1 7.22 [expr {$latchrow - 0.55}] 7.48 [expr {$latchrow + 0.2}]
    rect $s metal1 7.22 [expr {$latchrow - 0.65}] 9.2 [expr {$latchrow - 0.25}]
    stack $s 9.0 [expr {$latchrow - 0.45}] 1 3
    rect $s metal1 7.22 [expr {$pmosrow + 1.9}] 7.48 [expr {$vinrail - 0.2}]
}

# NOR LATCH
# DEC gate (M15 to M18) on the XN side, DECB gate (M19 to M22) on the XP side.
# PMOS strips are VIN, the middle node and the output; NMOS strips are the
# output, VSS and the output again.
foreach s {1 -1} pw {4 2} nw {1 1.5} {
    fet $s sg13_lv_pmos $pw 0.13 2 1 0 1.0 $norp
    fet $s sg13_lv_nmos $nw 0.13 2 0 1 1.31 $norn
    set ptop [expr {$norp + $pw}]
    set ntop [expr {$norn + $nw}]
    foreach u {1.715 2.225} {
        rect $s metal1 [expr {$u - 0.13}] [expr {$ptop + 0.14}] [expr {$u + 0.13}] [expr {$norn - 0.14}]
    }
    rect $s metal1 1.33 [expr {$vinrail + 0.2}] 1.59 [expr {$norp + 0.5}]
    rect $s metal1 1.84 [expr {$ntop - 0.2}] 2.1 [expr {$toprail - 0.2}]

    # output: PMOS strip, out to a jog, up to the NMOS track and on to the pin
    set pvia [expr {$ptop - 0.3}]
    set ntrack [expr {$norn + 0.5}]
    via $s via1 2.48 $pvia
    foreach u {1.46 2.48} {via $s via1 $u $ntrack}
    rect $s metal2 2.38 [expr {$pvia - 0.1}] 3.05 [expr {$pvia + 0.1}]
    rect $s metal2 2.85 [expr {$pvia - 0.1}] 3.05 $top
    rect $s metal2 1.36 [expr {$ntrack - 0.1}] 3.05 [expr {$ntrack + 0.1}]

    # RN or SP, from the inverter on metal4
    set input [expr {$norn - 0.6}]
    stack $s $signal $input 2 4
    stack $s 2.225 $input 1 4
    rect $s metal4 2.125 [expr {$input - 0.1}] [expr {$signal + 0.1}] [expr {$input + 0.1}]
}
# DEC to the DECB gate's first input and DECB to the DEC gate's
set decline [expr {$norp + 3.7}]
set decbline [expr {$norp + 4.29}]
rect 1 metal2 -1.815 [expr {$decline - 0.1}] 2.58 [expr {$decline + 0.1}]
via 1 via1 -1.715 $decline
rect 1 metal2 -2.95 [expr {$decbline - 0.1}] 1.815 [expr {$decbline + 0.1}]
via 1 via1 1.715 $decbline

# SUPPLIES
foreach {name y} [list VSS $bottomrail VIN $vinrail VSS $toprail] {
    rect 1 metal1 -9.3 [expr {$y - 0.2}] 9.3 [expr {$y + 0.2}]
    if {$name eq "VSS"} {
        rect 1 psd -9.2 [expr {$y - 0.15}] 9.2 [expr {$y + 0.15}]
        rect 1 psc -9.1 [expr {$y - 0.08}] 9.1 [expr {$y + 0.08}]
    } else {
        rect 1 nsd -8.8 [expr {$y - 0.15}] 8.8 [expr {$y + 0.15}]
        rect 1 nsc -8.7 [expr {$y - 0.08}] 8.7 [expr {$y + 0.08}]
    }
}
rect 1 nwell -9.1 [expr {$pmosrow - 0.31}] 9.1 [expr {$norp + 4.31}]
foreach s {1 -1} {
    rect $s metal3 8.9 $bottomrail 9.1 $toprail
    foreach y [list $bottomrail $toprail] {stack $s 9.0 $y 1 3}
    stack $s 9.0 $vsstrack 2 3
    rect $s metal3 4.9 $vinrail 5.1 $top
    stack $s 5.0 $vinrail 1 3
}

# LONG TRACKS
# XP and XN columns from the pair to the top edge, INP and INN at the outer
# edges, CKC down the axis.
foreach s {-1 1} name {XP XN} track [list $xptrack $xntrack] {
    via $s via2 6.5 $track
    via $s via2 6.5 $latchx
    via $s via2 6.5 $pmosout
    pin $s metal3 6.4 [expr {$xptrack - 0.15}] 6.6 $top $name
}
via -1 via2 9.8 $inpbus
via 1 via2 9.8 $innbus
pin -1 metal3 9.7 -2.0 9.9 $top INP
pin 1 metal3 9.7 -2.0 9.9 $top INN
pin 1 metal4 -0.1 $ckctrack 0.1 $top CKC
box values 4.9 [expr {$top - 0.2}] 5.1 $top
label VIN c metal3
port make
box values 2.85 [expr {$top - 0.2}] 3.05 $top
label DEC c metal2
port make
box values -3.05 [expr {$top - 0.2}] -2.85 $top
label DECB c metal2
port make
box values -9.3 [expr {$toprail - 0.2}] -8.3 [expr {$toprail + 0.2}]
label VSS c metal1
port make

# REFERENCE CAPACITOR
# Two 100 x 50 um halves under the core, top plates joined on TopMetal1 and
# taken up to INP at the left, bottom plates joined on Metal5 and taken up to
# VSS at the right. The kit generator stops at 30 um a side unless its limits
# are raised.
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cref w 100 l 50 wmax 100 lmax 100
select cell cref
set capdef [instance list celldef]
delete
foreach y0 {-54.0 -106.2} {
    box values -50.6 $y0 -50.6 $y0
    getcell $capdef
}
rect 1 metal5 -50.6 -55.0 50.6 -54.0
rect 1 metal6 -10.0 -56.0 10.0 -53.0
rect 1 metal6 -11.0 -3.8 -9.2 -0.9
rect 1 metal5 -10.6 -2.2 -9.0 -0.9
rect 1 via5 -10.41 -1.86 -9.79 -1.24
via -1 via4 9.4 -1.55
pad -1 metal4 9.4 -1.55
via -1 via3 9.4 -1.55
rect 1 metal3 -9.9 -1.75 -9.2 -1.35
rect 1 metal5 8.5 -3.0 9.5 -1.2
via 1 via4 9.0 -1.6
pad 1 metal4 9.0 -1.6
via 1 via3 9.0 -1.6
rect 1 metal3 8.9 -1.75 9.1 $bottomrail

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
