v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VIN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=CKC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CKD dir=out}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {VIN} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 30 0 0 0.2 0.2 {}
T {CLK} -75 -5 0 0 0.2 0.2 {}
T {CKC} 75 -25 0 1 0.2 0.2 {}
T {CKD} 75 15 0 1 0.2 0.2 {}
