set pitch 5.6
set units 18
set center [expr {$pitch / 2.0}]
set row_width [expr {$pitch * $units}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device with its own origin at (x, y)
proc device {name generator orientation x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set definition [instance list celldef]
    delete
    getcell $definition $orientation child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# DRIVER
# The lower part of every slice: tap, inverter from the input at x = 1.2 to
# the metal2 line on the centre, well taps and the n-well.
proc driver {} {
    global pitch center

    # substrate tap under the VSS rail
    rect psd 0 0.3 $pitch 1.0
    rect psc 0.3 0.4 [expr {$pitch - 0.3}] 0.9
    rect m1 0 0.25 $pitch 1.05

    # driver inverter, gates facing each other
    device driver_n sg13_lv_nmos 0 $center 2.35 w 1.2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 viagate 0
    device driver_p sg13_lv_pmos 0 $center 4.8 w 2.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 viagate 0

    # driver rails, input and output line
    foreach side {-0.51 0.51} {
        set x [expr {$center + $side}]
        rect m1 [expr {$x - 0.15}] 0.95 [expr {$x + 0.15}] 1.8
        rect m1 [expr {$x - 0.15}] 5.8 [expr {$x + 0.15}] 6.5
        rect via2 [expr {$x - 0.1}] 3.95 [expr {$x + 0.1}] 5.85
    }
    rect m1 1.1 2.995 [expr {$center + 0.51}] 3.655
    rect via1 1.2 3.1 1.4 3.35
    rect m2 1.2 0 1.4 3.45
    rect m2 [expr {$center - 0.1}] 1.685 [expr {$center + 0.1}] 5.965
    rect m1 [expr {$center - 0.15}] 5.8 [expr {$center + 0.15}] 7.3

    # well tap beside the gate line
    rect nsd 0.35 6.5 [expr {$center - 0.45}] 7.0
    rect nsc 0.45 6.6 [expr {$center - 0.55}] 6.9
    rect m1 0.3 6.45 [expr {$center - 0.36}] 7.05
    rect nsd [expr {$center + 0.45}] 6.5 [expr {$pitch - 0.35}] 7.0
    rect nsc [expr {$center + 0.55}] 6.6 [expr {$pitch - 0.45}] 6.9
    rect m1 [expr {$center + 0.36}] 6.45 [expr {$pitch - 0.3}] 7.05
    rect nwell 0 3.285 $pitch 11.13
}

# SLICE
load power_slice
snap internal
driver

# unit switch, gate bar at the bottom
device switch sg13_lv_pmos 0 $center 9.1 w 3.25 l 0.13 nf 8 topc 0 botc 1 conn_gates 1 viagate 0
for {set column -4} {$column <= 4} {incr column} {
    set x [expr {$center + 0.51 * $column}]
    if {$column % 2 == 0} {
        rect via2 [expr {$x - 0.1}] 7.7 [expr {$x + 0.1}] 8.4
    } else {
        rect via2 [expr {$x - 0.1}] 9.1 [expr {$x + 0.1}] 10.6
    }
}
rect m3 0.6 8.85 [expr {$pitch - 0.6}] 12.5

# ballast, heads doubled on Via2
device ballast rppd 0 $center 13.3 w 1.5 l 1.7 bar 0 guard 0
rect m2 [expr {$center - 0.68}] 11.6 [expr {$center + 0.68}] 12.395
rect via2 [expr {$center - 0.6}] 11.7 [expr {$center + 0.6}] 12.31
rect m2 [expr {$center - 0.68}] 14.205 [expr {$center + 0.68}] 15.0
rect via2 [expr {$center - 0.6}] 14.29 [expr {$center + 0.6}] 14.9

# SINK SLICE
# VSS comes up the left edge on metal2 for the second NMOS, the sink and the
# bleeder, so the sink's milliamperes reach the VSS pin without running along
# the 0.8 um metal1 rail.
load sink_slice
snap internal
driver

# VSS up the left edge
rect m2 0.1 0.3 0.95 16.6
rect via1 0.2 0.35 0.85 0.95

# second inverter, gates joined between the two devices
device gate_p sg13_lv_pmos 0 $center 8.9 w 2.2 l 0.13 nf 2 topc 1 botc 1 conn_gates 1 viagate 0
device gate_n sg13_lv_nmos 0 $center 12.0 w 1.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 viagate 0
rect m1 [expr {$center - 0.15}] 7.2 [expr {$center + 0.15}] 7.6
rect m1 [expr {$center - 0.5}] 10.2 [expr {$center + 0.5}] 11.3
rect m2 [expr {$center - 0.1}] 9.9 [expr {$center + 0.1}] 13.4
rect m2 [expr {$center - 0.45}] 13.1 [expr {$center + 0.45}] 13.5
foreach side {-0.51 0.51} {
    set x [expr {$center + $side}]
    rect via2 [expr {$x - 0.1}] 7.9 [expr {$x + 0.1}] 8.4
    rect m1 [expr {$x - 0.15}] 12.6 [expr {$x + 0.15}] 12.9
}

# second NMOS sources to VSS
rect m1 0.1 12.85 [expr {$center + 0.66}] 13.15
rect via1 0.2 12.85 0.85 13.15

# sink, gate bar on metal2 at the bottom, drains up into the VOUT strap
device sink sg13_lv_nmos 0 $center 14.455 w 1.7 l 0.13 nf 4 topc 0 botc 1 conn_gates 1 viagate 100
foreach column {-2 -1 0 1 2} {
    set x [expr {$center + 0.51 * $column}]
    if {$column % 2 == 0} {
        rect m1 [expr {$x - 0.15}] 15.3 [expr {$x + 0.15}] 15.65
    } else {
        rect via2 [expr {$x - 0.1}] 14.25 [expr {$x + 0.1}] 15.1
    }
}

# sink sources to VSS
rect m1 0.1 15.6 [expr {$center + 1.17}] 15.9
rect via1 0.2 15.6 0.85 15.9

# ARRAY
# The sink slice is placed left of unit 0, beside the VSS pin.
load power_array
snap internal
box -${pitch}um 0 -${pitch}um 0
getcell sink_slice
pin SINK m2 [expr {1.2 - $pitch}] 0 [expr {1.4 - $pitch}] 0.4
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch}]
    box ${x}um 0 ${x}um 0
    getcell power_slice
    pin ON\[$unit\] m2 [expr {$x + 1.2}] 0 [expr {$x + 1.4}] 0.4
}

# STRAPS
foreach {name bottom top} {VIN 3.5 8.55 VOUT 14.1 18.6} {
    rect m3 -$pitch $bottom $row_width $top
    rect m4 -$pitch $bottom $row_width $top
    rect via3 [expr {0.2 - $pitch}] [expr {$bottom + 0.2}] [expr {$row_width - 0.2}] [expr {$top - 0.2}]
    pin $name m4 [expr {$row_width - 1.0}] $bottom $row_width $top
}
pin VSS m1 -$pitch 0.25 [expr {1.0 - $pitch}] 1.05

# BLEEDER
# Laid under the VOUT strap, with its VSS end on the sink slice's metal2.
device bleeder rhigh 90 10.2 16.4 w 0.5 l 30 bar 0 guard 0
rect m2 25.255 16.2 25.625 16.6
rect via2 25.34 16.3 25.54 16.5

# GDS
# Magic leaves EXTBlock off rppd and rhigh, and nSD off rhigh, so both are
# added from each resistor cell's own pSD before the kit's DRC sees the file.
file mkdir build/layout
set raw build/layout/power_array_magic.gds
gds write $raw
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        cell.shapes(extblock).insert(cell.shapes(psd))
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(cell.shapes(psd))
layout.write(sys.argv[2])
} $raw build/layout/power_array.gds 2>@ stderr
file delete $raw
quit -noprompt
