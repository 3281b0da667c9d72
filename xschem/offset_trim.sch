v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -580 0 0 {name=p3 lab=XP}
C {devices/iopin.sym} -400 -550 0 0 {name=p4 lab=XN}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=TRIM[4:0]}
T {Signed code s = +TRIM[3:0] with TRIM[4] high (units on XN, trip point rises),
s = -TRIM[3:0] with TRIM[4] low (units on XP, trip point falls)} -460 -470 0 0 0.2 0.2 {}

T {INPUT INVERTERS} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPI[4:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=TRIM[4:0]}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=TB[4:0]}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNI[4:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l5 sig_type=std_logic lab=TB[4:0]}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=TRIM[4:0]}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Logic is static, so all of it is minimum size} -20 -180 0 0 0.2 0.2 {}

T {XN BANK SELECT, EN = TRIM[k] AND TRIM[4]} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MPNA[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l10 sig_type=std_logic lab=TB[3:0]}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l11 sig_type=std_logic lab=NN[3:0]}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPNB[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l13 sig_type=std_logic lab=NN[3:0]}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=TB[4]}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l15 sig_type=std_logic lab=EN[3:0]}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MNNA[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l17 sig_type=std_logic lab=EN[3:0]}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l18 sig_type=std_logic lab=TB[3:0]}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MNNB[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l21 sig_type=std_logic lab=EN[3:0]}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l22 sig_type=std_logic lab=TB[4]}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPDN[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=EN[3:0]}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l27 sig_type=std_logic lab=CN[3:0]}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l28 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNDN[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l29 sig_type=std_logic lab=CN[3:0]}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l30 sig_type=std_logic lab=EN[3:0]}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MPDN MNDN: every control line ends in one inverter, in the same state on both banks
for an idle unit. A NAND straight onto the line held it with one or two PMOS by code
and moved the trip point 15 mV between the two codes for s = 0} 580 -200 0 0 0.2 0.2 {}

T {XP BANK SELECT, EP = TRIM[k] AND NOT TRIM[4]} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MPPA[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 0 {name=l33 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 120 0 0 {name=l34 sig_type=std_logic lab=TB[3:0]}
C {devices/lab_pin.sym} 220 150 0 0 {name=l35 sig_type=std_logic lab=NP[3:0]}
C {devices/lab_pin.sym} 220 120 0 0 {name=l36 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MPPB[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 210 0 0 {name=l37 sig_type=std_logic lab=NP[3:0]}
C {devices/lab_pin.sym} 180 240 0 0 {name=l38 sig_type=std_logic lab=TRIM[4]}
C {devices/lab_pin.sym} 220 270 0 0 {name=l39 sig_type=std_logic lab=EP[3:0]}
C {devices/lab_pin.sym} 220 240 0 0 {name=l40 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 390 0 0 {name=MNPA[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 360 0 0 {name=l41 sig_type=std_logic lab=EP[3:0]}
C {devices/lab_pin.sym} 180 390 0 0 {name=l42 sig_type=std_logic lab=TB[3:0]}
C {devices/lab_pin.sym} 220 420 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 390 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 390 0 0 {name=MNPB[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 360 0 0 {name=l45 sig_type=std_logic lab=EP[3:0]}
C {devices/lab_pin.sym} 380 390 0 0 {name=l46 sig_type=std_logic lab=TRIM[4]}
C {devices/lab_pin.sym} 420 420 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 390 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=MPDP[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 110 0 0 {name=l49 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 580 140 0 0 {name=l50 sig_type=std_logic lab=EP[3:0]}
C {devices/lab_pin.sym} 620 170 0 0 {name=l51 sig_type=std_logic lab=CP[3:0]}
C {devices/lab_pin.sym} 620 140 0 0 {name=l52 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 290 0 0 {name=MNDP[3:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 260 0 0 {name=l53 sig_type=std_logic lab=CP[3:0]}
C {devices/lab_pin.sym} 580 290 0 0 {name=l54 sig_type=std_logic lab=EP[3:0]}
C {devices/lab_pin.sym} 620 320 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 290 0 0 {name=l56 sig_type=std_logic lab=VSS}

T {UNIT VARACTORS} 900 -520 0 0 0.3 0.3 {}
T {Gate on the latch node, source and drain on the control line. A low line inverts the
channel while XP or XN sits near VIN, a high line leaves only overlap and fringe.
Unit 0.4u/0.13u, about 0.3 fF between the two states: 1.4 mV of trip point at ss_cold,
where the step is smallest, and under 3 mV at ff_cold, where it is largest.
Bit k is one device of 2^k unit fingers so each finger matches the unit} 900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MUN0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l57 sig_type=std_logic lab=CN[0]}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l58 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l59 sig_type=std_logic lab=CN[0]}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MUN1
l=0.13u
w=0.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l61 sig_type=std_logic lab=CN[1]}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l62 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l63 sig_type=std_logic lab=CN[1]}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MUN2
l=0.13u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l65 sig_type=std_logic lab=CN[2]}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l66 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l67 sig_type=std_logic lab=CN[2]}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MUN3
l=0.13u
w=3.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l69 sig_type=std_logic lab=CN[3]}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l70 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l71 sig_type=std_logic lab=CN[3]}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MUP0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 110 0 0 {name=l73 sig_type=std_logic lab=CP[0]}
C {devices/lab_pin.sym} 880 140 0 0 {name=l74 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 920 170 0 0 {name=l75 sig_type=std_logic lab=CP[0]}
C {devices/lab_pin.sym} 920 140 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=MUP1
l=0.13u
w=0.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l77 sig_type=std_logic lab=CP[1]}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l78 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l79 sig_type=std_logic lab=CP[1]}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=MUP2
l=0.13u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 110 0 0 {name=l81 sig_type=std_logic lab=CP[2]}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l82 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l83 sig_type=std_logic lab=CP[2]}
C {devices/lab_pin.sym} 1320 140 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=MUP3
l=0.13u
w=3.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l85 sig_type=std_logic lab=CP[3]}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l86 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l87 sig_type=std_logic lab=CP[3]}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l88 sig_type=std_logic lab=VSS}
