v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 100 0 120 0 {}
L 7 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ON[17:0] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SINK dir=in}
T {@symname} -60 -15 0 0 0.3 0.3 {}
T {@name} 105 -75 0 0 0.2 0.2 {}
T {VIN} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {VOUT} 95 -5 0 1 0.2 0.2 {}
T {ON[17:0]} -95 -5 0 0 0.2 0.2 {}
T {SINK} -95 35 0 0 0.2 0.2 {}
