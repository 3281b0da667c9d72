v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {UNIT DRIVERS} 40 20 0 0 0.3 0.3 {}
T {POWER UNITS} 340 20 0 0 0.3 0.3 {}
T {BLEEDER} 560 20 0 0 0.3 0.3 {}
T {4.4u, two fingers: gate rise about
110 ps at ss_hot into 40 fF of unit
gate, leaving room for routing} 140 60 0 0 0.15 0.15 {}
T {2.4u, two fingers: gate fall about
115 ps at ss_hot, against the Miller
kick of the unit drain} 140 190 0 0 0.15 0.15 {}
T {26u, eight fingers: takes under a
quarter of the unit drop at ss_hot,
0.41 mA from 1.1 V into 0.9 V} 440 60 0 0 0.15 0.15 {}
T {1.5u by 1.7u, about 370 ohm at ss_hot,
so the unit follows the resistor and
ff_cold stays under 3 times ss_hot} 440 180 0 0 0.15 0.15 {}
T {0.5u by 30u rhigh, about 10 uA at tt;
sinks several times the leakage of the
18 off units at ff, 125 C and 1.32 V} 600 100 0 0 0.15 0.15 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=ON[17:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD[17:0]
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=ON[17:0]}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=GATE[17:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MND[17:0]
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 220 0 0 {name=l5 lab=ON[17:0]}
C {lab_pin.sym} 120 190 0 1 {name=l6 lab=GATE[17:0]}
C {lab_pin.sym} 120 220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MSW[17:0]
l=0.13u
w=26u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=GATE[17:0]}
C {lab_pin.sym} 420 70 0 1 {name=l12 lab=VIN}
C {lab_pin.sym} 420 100 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=DRAIN[17:0]}
C {sg13g2_pr/rppd.sym} 420 230 0 0 {name=RB[17:0]
w=1.5e-6
l=1.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=DRAIN[17:0]}
C {lab_pin.sym} 420 260 0 1 {name=l16 lab=VOUT}
C {sg13g2_pr/rhigh.sym} 580 110 0 0 {name=RBL
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 580 80 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 580 140 0 1 {name=l10 lab=VSS}
