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

# SLICE
load power_slice
snap internal

# substrate tap under the VSS rail
rect psd 0 0.3 $pitch 1.0
rect psc 0.3 0.4 [expr {$pitch - 0.3}] 0.9
rect m1 0 0.25 $pitch 1.05

# driver inverter, gates facing each other
device driver_n sg13_lv_nmos 0 $center 2.35 w 1.2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 viagate 0
device driver_p sg13_lv_pmos 0 $center 4.8 w 2.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 viagate 0

# driver rails, ON input and GATE line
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

# ARRAY
load power_array
snap internal
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch}]
    box ${x}um 0 ${x}um 0
    getcell power_slice
    pin ON\[$unit\] m2 [expr {$x + 1.2}] 0 [expr {$x + 1.4}] 0.4
}

# STRAPS
foreach {name bottom top} {VIN 3.5 8.55 VOUT 14.1 18.6} {
    rect m3 0 $bottom $row_width $top
    rect m4 0 $bottom $row_width $top
    rect via3 0.2 [expr {$bottom + 0.2}] [expr {$row_width - 0.2}] [expr {$top - 0.2}]
    pin $name m4 [expr {$row_width - 1.0}] $bottom $row_width $top
}
rect m1 -2.4 0.25 0 1.05
pin VSS m1 -2.4 0.25 -1.4 1.05

# BLEEDER
# Laid under the VOUT strap, with its VSS end brought down the left edge.
device bleeder rhigh 90 13.5 16.4 w 0.5 l 30 bar 0 guard 0
rect m2 -1.84 0.35 -1.64 16.6
rect via1 -1.84 0.45 -1.64 0.85
rect m2 28.555 16.2 28.925 16.6
rect via2 28.64 16.3 28.84 16.5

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
