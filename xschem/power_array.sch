v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {UNIT DRIVERS} 40 20 0 0 0.3 0.3 {}
T {POWER UNITS} 340 20 0 0 0.3 0.3 {}
T {BLEEDER} 560 20 0 0 0.3 0.3 {}
T {SINK} 40 320 0 0 0.3 0.3 {}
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
T {both stages as the unit driver, so SINK
loads the controller like an ON line and
SINK high turns the sink on} 140 360 0 0 0.15 0.15 {}
T {6.8u, four fingers: 1.58 mA at ss_hot
into VOUT 0.9 V and 4.36 mA at ff_cold,
2.8 times, so it needs no ballast} 600 400 0 0 0.15 0.15 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=ON[17:0]}
C {ipin.sym} -200 20 0 0 {name=p5 lab=SINK}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPB
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 400 0 0 {name=l17 lab=SINK}
C {lab_pin.sym} 120 370 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 120 400 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 120 430 0 1 {name=l20 lab=SINKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MNB
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 520 0 0 {name=l21 lab=SINK}
C {lab_pin.sym} 120 490 0 1 {name=l22 lab=SINKB}
C {lab_pin.sym} 120 520 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPG
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l25 lab=SINKB}
C {lab_pin.sym} 420 370 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 420 400 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 420 430 0 1 {name=l28 lab=SINK_GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MNG
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 520 0 0 {name=l29 lab=SINKB}
C {lab_pin.sym} 420 490 0 1 {name=l30 lab=SINK_GATE}
C {lab_pin.sym} 420 520 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 550 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=MSK
l=0.13u
w=6.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 520 0 0 {name=l33 lab=SINK_GATE}
C {lab_pin.sym} 600 490 0 1 {name=l34 lab=VOUT}
C {lab_pin.sym} 600 520 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 600 550 0 1 {name=l36 lab=VSS}
