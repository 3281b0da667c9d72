drc off
crashbackups stop
load offset_trim -silent
box values 0 0 0 0

# DEVICES
# Each device is one kit generator cell, placed as often as needed. Every
# varactor finger is the same 0.4/0.13 cell, so the weights are counts of it.
proc device {instance args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$instance $instance {*}$args
    select cell $instance
    set def [instance list celldef]
    units microns
    set extent [box values]
    delete
    return [list $def [expr {([lindex $extent 2] - [lindex $extent 0]) / 2.0}] \
                [expr {([lindex $extent 3] - [lindex $extent 1]) / 2.0}]]
}

set common {l 0.13 nf 1 m 1 guard 0 viasrc 0 viadrn 0}
set unit [device sg13_lv_nmos w 0.4 {*}$common topc 1 botc 0 viagate 100]
set dummy [device sg13_lv_nmos w 0.4 {*}$common topc 1 botc 0 viagate 0]
set pfet [device sg13_lv_pmos w 0.3 {*}$common topc 0 botc 0 viagate 0]
set nfet [device sg13_lv_nmos w 0.15 {*}$common topc 0 botc 0 viagate 0]
units microns

proc place {device x y {orient ""}} {
    lassign $device def halfwidth halfheight
    box values [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x - $halfwidth}] [expr {$y - $halfheight}]
    if {$orient eq ""} {getcell $def} else {getcell $def $orient}
}

# Rectangle with y mirrored by s = -1, so the XN half is drawn by the XP code
proc rect {s layer x1 y1 x2 y2} {
    set ya [expr {$s * $y1}]
    set yb [expr {$s * $y2}]
    box values $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
    paint $layer
}

proc via {s layer x y} {
    rect $s $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {s layer x1 y1 x2 y2 name} {
    rect $s $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# BUS TRACKS
# Metal3 tracks at a 0.48 um pitch about y = 0. The CP and CN tracks run on
# metal2 under the array and change to metal3 at its right edge.
proc track {index} {return [expr {(6.5 - $index) * 0.48}]}
set trackof(CP3) 0; set trackof(CP2) 1; set trackof(CP1) 2; set trackof(CP0) 3
set trackof(TRIM4) 4
set trackof(TB3) 5; set trackof(TB2) 6; set trackof(TB1) 7; set trackof(TB0) 8
set trackof(TB4) 9
set trackof(CN0) 10; set trackof(CN1) 11; set trackof(CN2) 12; set trackof(CN3) 13

# VARACTOR ROWS
# Fifteen unit fingers a side, common-centroid about the middle slot: odd
# slots weight 8, slots 2 mod 4 weight 4, slots 4 and 12 weight 2, slot 8
# weight 1. Slots 0 and 16 are dummies tied to VSS. The XN row is the XP row
# mirrored about y = 0, so both latch nodes see the same wiring.
set pitch 1.2
set row 5.0             ;# finger centre, 1.5 um clear of the tracks
set tie [expr {$row + 1.15}]   ;# substrate tie above the row
set switch 20.6         ;# metal2 to metal3 on the control tracks
set strap 21.4          ;# VSS strap, metal2
set last [expr {15 * $pitch}]

foreach s {1 -1} side {P N} orient {"" v} {
    for {set slot 0} {$slot <= 16} {incr slot} {
        set x [expr {$slot * $pitch}]
        if {$slot == 0 || $slot == 16} {
            place $dummy $x [expr {$s * $row}] $orient
            rect $s metal1 [expr {$x - 0.405}] [expr {$row - 0.225}] [expr {$x + 0.405}] [expr {$tie + 0.2}]
            continue
        }
        set weight 3
        for {set rest $slot} {$rest % 2 == 0} {set rest [expr {$rest / 2}]} {incr weight -1}
        place $unit $x [expr {$s * $row}] $orient

        # source and drain joined below the finger, down to the control track
        set y [track $trackof(CP$weight)]
        rect $s metal1 [expr {$x - 0.385}] [expr {$row - 0.6}] [expr {$x - 0.125}] [expr {$row + 0.035}]
        rect $s metal1 [expr {$x + 0.125}] [expr {$row - 0.6}] [expr {$x + 0.385}] [expr {$row + 0.035}]
        rect $s metal1 [expr {$x - 0.385}] [expr {$row - 0.6}] [expr {$x + 0.385}] [expr {$row - 0.44}]
        rect $s metal1 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$row - 0.5}]
        via $s via1 $x $y
    }

    # latch node spine over the gate vias, out to the left edge
    pin $s metal2 -1.5 [expr {$row + 0.18}] [expr {$last + 0.1}] [expr {$row + 0.47}] X$side

    # control tracks
    for {set bit 0} {$bit < 4} {incr bit} {
        set y [expr {$s * [track $trackof(CP$bit)]}]
        set first [expr {(1 << (3 - $bit)) * $pitch}]
        rect 1 metal2 [expr {$first - 0.15}] [expr {$y - 0.12}] [expr {$switch + 0.15}] [expr {$y + 0.12}]
        via 1 via2 $switch $y
    }

    # substrate tie above the row
    rect $s psd -1.0 [expr {$tie - 0.15}] [expr {16 * $pitch + 1.0}] [expr {$tie + 0.15}]
    rect $s psc -0.9 [expr {$tie - 0.08}] [expr {16 * $pitch + 0.9}] [expr {$tie + 0.08}]
    rect $s metal1 -1.0 [expr {$tie - 0.2}] [expr {$strap + 0.2}] [expr {$tie + 0.2}]
    via $s via1 $strap $tie
}

# DECODE
# One row of inverter and NOR columns a side, PMOS at the outer edge and NMOS
# next to the tracks. Every column pairs one PMOS and one NMOS on a common
# gate, with its poly contact in the channel between them.
set columnpitch 1.6
set left 23.2
set nrow 4.6            ;# NMOS centre
set prow 6.6            ;# PMOS centre
set pad 5.2             ;# gate contacts, lower level of the channel
set link 5.88           ;# NOR output, upper level of the channel

proc column {s x} {
    global pfet nfet nrow prow
    place $pfet $x [expr {$s * $prow}]
    place $nfet $x [expr {$s * $nrow}]
    rect $s poly [expr {$x - 0.065}] [expr {$nrow + 0.2}] [expr {$x + 0.065}] [expr {$prow - 0.3}]
}

proc gatepad {s x side {lifted 1}} {
    global pad
    set c [expr {$x + $side * 0.45}]
    if {$side < 0} {
        rect $s poly [expr {$x - 0.6}] [expr {$pad - 0.15}] [expr {$x + 0.065}] [expr {$pad + 0.15}]
    } else {
        rect $s poly [expr {$x - 0.065}] [expr {$pad - 0.15}] [expr {$x + 0.6}] [expr {$pad + 0.15}]
    }
    rect $s polycont [expr {$c - 0.08}] [expr {$pad - 0.08}] [expr {$c + 0.08}] [expr {$pad + 0.08}]
    rect $s metal1 [expr {$c - 0.15}] [expr {$pad - 0.15}] [expr {$c + 0.15}] [expr {$pad + 0.15}]
    if {$lifted} {via $s via1 $c $pad}
    return $c
}

# metal1 from a device contact: "up" to the VIN rail, "down" to the VSS rail
proc supply {s x side direction} {
    global nrow prow
    set x1 [expr {$x + $side * 0.27 - 0.12}]
    set x2 [expr {$x + $side * 0.27 + 0.12}]
    if {$direction eq "up"} {
        rect $s metal1 $x1 [expr {$prow - 0.16}] $x2 7.65
    } else {
        rect $s metal1 $x1 3.6 $x2 [expr {$nrow + 0.16}]
    }
}

# metal2 from the channel to a track, with the via2 there
proc drop {s x name} {
    global pad trackof
    set y [track $trackof($name)]
    set top [expr {$s * $pad}]
    set end [expr {$y < $top ? $y - 0.15 : $y + 0.15}]
    rect 1 metal2 [expr {$x - 0.12}] $end [expr {$x + 0.12}] [expr {$top + $s * 0.15}]
    via 1 via2 $x $y
}

proc inverter {s x side out {lifted 1}} {
    global nrow prow pad
    column $s $x
    set gate [gatepad $s $x $side $lifted]
    supply $s $x $side up
    supply $s $x $side down
    set o [expr {$x - $side * 0.27}]
    rect $s metal1 [expr {$o - 0.12}] [expr {$nrow - 0.16}] [expr {$o + 0.12}] [expr {$prow + 0.16}]
    via $s via1 $o $pad
    drop $s $o $out
    return $gate
}

# EN = NOR(TB[k], select), then CN = NOT EN
proc bit {s x input select out} {
    global columnpitch nrow prow pad link
    set b [expr {$x + $columnpitch}]
    set c [expr {$x + 2 * $columnpitch}]
    column $s $x
    column $s $b
    drop $s [gatepad $s $x -1] $input
    drop $s [gatepad $s $b 1] $select
    supply $s $x -1 up
    supply $s $x -1 down
    supply $s $b 1 down

    # series PMOS node and NMOS output node
    rect $s metal1 [expr {$x + 0.15}] [expr {$prow - 0.08}] [expr {$b - 0.15}] [expr {$prow + 0.08}]
    rect $s metal1 [expr {$x + 0.15}] [expr {$nrow - 0.08}] [expr {$b - 0.15}] [expr {$nrow + 0.08}]

    # output node across the channel and on to the inverter gate
    set middle [expr {$x + $columnpitch / 2.0}]
    rect $s metal1 [expr {$b + 0.15}] [expr {$link - 0.08}] [expr {$b + 0.39}] [expr {$prow + 0.16}]
    rect $s metal1 [expr {$middle - 0.08}] [expr {$link - 0.08}] [expr {$c - 0.37}] [expr {$link + 0.08}]
    rect $s metal1 [expr {$middle - 0.08}] [expr {$nrow - 0.08}] [expr {$middle + 0.08}] [expr {$link + 0.08}]
    rect $s metal1 [expr {$c - 0.53}] [expr {$pad}] [expr {$c - 0.37}] [expr {$link + 0.08}]
    inverter $s $c -1 $out 0
}

# input inverters, top row only, with the TRIM ports at the top edge
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$left + $k * $columnpitch}]
    set gate [inverter 1 $x 1 TB$k]
    pin 1 metal2 [expr {$gate - 0.12}] [expr {$pad - 0.15}] [expr {$gate + 0.12}] 7.9 "TRIM\[$k\]"
}
drop 1 $gate TRIM4

for {set k 0} {$k < 4} {incr k} {
    set x [expr {$left + (5 + 3 * $k) * $columnpitch}]
    bit 1 $x TB$k TRIM4 CP$k
    bit -1 $x TB$k TB4 CN$k
}
set end [expr {$left + 16 * $columnpitch}]
set vinstrap [expr {$end + 1.2}]

# tracks between the vias on them
proc span {name x1 x2} {
    global trackof
    set y [track $trackof($name)]
    rect 1 metal3 [expr {$x1 - 0.15}] [expr {$y - 0.12}] [expr {$x2 + 0.15}] [expr {$y + 0.12}]
}
for {set k 0} {$k < 4} {incr k} {
    set a [expr {$left + (5 + 3 * $k) * $columnpitch}]
    set c [expr {$a + 2 * $columnpitch}]
    span CP$k $switch [expr {$c + 0.27}]
    span CN$k $switch [expr {$c + 0.27}]
    span TB$k [expr {$left + $k * $columnpitch - 0.27}] [expr {$a - 0.45}]
}
set b3 [expr {$left + 15 * $columnpitch}]
span TB4 [expr {$left + 4 * $columnpitch - 0.27}] [expr {$b3 + 0.45}]
span TRIM4 [expr {$left + 4 * $columnpitch + 0.45}] [expr {$b3 + 0.45}]

# SUPPLIES
foreach s {1 -1} {
    set first [expr {$s > 0 ? $left : $left + 5 * $columnpitch}]
    rect $s nwell [expr {$first - 1.0}] 5.5 [expr {$end + 1.0}] 7.9
    rect $s nsd [expr {$first - 0.7}] 7.3 [expr {$end + 0.7}] 7.6
    rect $s nsc [expr {$first - 0.6}] 7.37 [expr {$end + 0.6}] 7.53
    rect $s metal1 [expr {$first - 1.0}] 7.25 [expr {$vinstrap + 0.2}] 7.65
    via $s via1 $vinstrap 7.45
    rect $s psd [expr {$left - 1.0}] 3.65 [expr {$end + 1.0}] 3.95
    rect $s psc [expr {$left - 0.9}] 3.72 [expr {$end + 0.9}] 3.88
    rect $s metal1 [expr {$strap - 0.2}] 3.6 [expr {$end + 1.0}] 4.0
    via $s via1 $strap 3.8
}
pin 1 metal2 [expr {$vinstrap - 0.2}] -7.65 [expr {$vinstrap + 0.2}] 7.65 VIN
pin 1 metal2 [expr {$strap - 0.2}] [expr {-$tie - 0.2}] [expr {$strap + 0.2}] [expr {$tie + 0.2}] VSS

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/offset_trim.gds
quit -noprompt
