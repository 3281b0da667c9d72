v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CKC BUFFER} -460 -220 0 0 0.3 0.3 {}
T {CKD DELAY LINE} -20 -220 0 0 0.3 0.3 {}
T {CKD DRIVER} 1180 -220 0 0 0.3 0.3 {}
T {1.3u / 2u: light load on CLK,
sized to drive the CKC stage} -460 170 0 0 0.15 0.15 {}
T {4.5u / 9u, two fingers: CKC edges
about 90 ps into 50 fF at ss_hot} -260 170 0 0 0.15 0.15 {}
T {Six starved stages: 0.3u switches, each fed through 0.2u by 0.27u
limiters held on by the rails. Short limiters keep the lag nearly
flat in temperature (1.55 ns at ss_cold, 1.75 ns at ss_hot) while
it still follows the MOS corner and VIN (0.65 ns at ff_cold).} -20 270 0 0 0.15 0.15 {}
T {0.5u / 0.8u: restoring stage,
small to limit crowbar on
the slow ramp} 1180 170 0 0 0.15 0.15 {}
T {2u / 3.5u, two fingers: CKD
edges about 220 ps at ss_hot into
the controller clock pins} 1380 170 0 0 0.15 0.15 {}
T {1f: tap wiring} 80 -60 0 0 0.15 0.15 {}
T {10f: route to comparator} -120 -60 0 0 0.15 0.15 {}
T {15f: route to controller} 1480 -60 0 0 0.15 0.15 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -700 -110 0 0 {name=p4 lab=CKC}
C {opin.sym} -700 -80 0 0 {name=p5 lab=CKD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -420 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -380 -30 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} -380 0 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} -380 30 0 1 {name=l4 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MNI
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -420 100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -380 70 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} -380 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPC
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 0 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} -180 -30 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} -180 0 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} -180 30 0 1 {name=l12 lab=CKC}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNC
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 100 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} -180 70 0 1 {name=l14 lab=CKC}
C {lab_pin.sym} -180 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 50 0 0 {name=CWC
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} -100 20 0 1 {name=l17 lab=CKC}
C {lab_pin.sym} -100 80 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPS1
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 20 -100 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 20 -70 0 1 {name=l22 lab=PU1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=CKC}
C {lab_pin.sym} 20 -30 0 1 {name=l24 lab=PU1}
C {lab_pin.sym} 20 0 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l27 lab=CKC}
C {lab_pin.sym} 20 70 0 1 {name=l28 lab=D1}
C {lab_pin.sym} 20 100 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l30 lab=PD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNS1
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=PD1}
C {lab_pin.sym} 20 200 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 50 0 0 {name=CW1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 80 20 0 1 {name=l35 lab=D1}
C {lab_pin.sym} 80 80 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPS2
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 220 -100 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 220 -70 0 1 {name=l40 lab=PU2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 220 -30 0 1 {name=l42 lab=PU2}
C {lab_pin.sym} 220 0 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 220 30 0 1 {name=l44 lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 220 70 0 1 {name=l46 lab=D2}
C {lab_pin.sym} 220 100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l48 lab=PD2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNS2
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=l49 lab=VIN}
C {lab_pin.sym} 220 170 0 1 {name=l50 lab=PD2}
C {lab_pin.sym} 220 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 50 0 0 {name=CW2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 280 20 0 1 {name=l53 lab=D2}
C {lab_pin.sym} 280 80 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPS3
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l56 lab=VIN}
C {lab_pin.sym} 420 -100 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 420 -70 0 1 {name=l58 lab=PU3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l59 lab=D2}
C {lab_pin.sym} 420 -30 0 1 {name=l60 lab=PU3}
C {lab_pin.sym} 420 0 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 420 30 0 1 {name=l62 lab=D3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l63 lab=D2}
C {lab_pin.sym} 420 70 0 1 {name=l64 lab=D3}
C {lab_pin.sym} 420 100 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l66 lab=PD3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNS3
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 200 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} 420 170 0 1 {name=l68 lab=PD3}
C {lab_pin.sym} 420 200 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 50 0 0 {name=CW3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 480 20 0 1 {name=l71 lab=D3}
C {lab_pin.sym} 480 80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPS4
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 620 -100 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 620 -70 0 1 {name=l76 lab=PU4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l77 lab=D3}
C {lab_pin.sym} 620 -30 0 1 {name=l78 lab=PU4}
C {lab_pin.sym} 620 0 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} 620 30 0 1 {name=l80 lab=D4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l81 lab=D3}
C {lab_pin.sym} 620 70 0 1 {name=l82 lab=D4}
C {lab_pin.sym} 620 100 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l84 lab=PD4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNS4
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 200 0 0 {name=l85 lab=VIN}
C {lab_pin.sym} 620 170 0 1 {name=l86 lab=PD4}
C {lab_pin.sym} 620 200 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 50 0 0 {name=CW4
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 680 20 0 1 {name=l89 lab=D4}
C {lab_pin.sym} 680 80 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPS5
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -100 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=l92 lab=VIN}
C {lab_pin.sym} 820 -100 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 820 -70 0 1 {name=l94 lab=PU5}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l95 lab=D4}
C {lab_pin.sym} 820 -30 0 1 {name=l96 lab=PU5}
C {lab_pin.sym} 820 0 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 820 30 0 1 {name=l98 lab=D5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l99 lab=D4}
C {lab_pin.sym} 820 70 0 1 {name=l100 lab=D5}
C {lab_pin.sym} 820 100 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l102 lab=PD5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNS5
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 200 0 0 {name=l103 lab=VIN}
C {lab_pin.sym} 820 170 0 1 {name=l104 lab=PD5}
C {lab_pin.sym} 820 200 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 50 0 0 {name=CW5
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 880 20 0 1 {name=l107 lab=D5}
C {lab_pin.sym} 880 80 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPS6
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -100 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1020 -130 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 1020 -100 0 1 {name=l111 lab=VIN}
C {lab_pin.sym} 1020 -70 0 1 {name=l112 lab=PU6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l113 lab=D5}
C {lab_pin.sym} 1020 -30 0 1 {name=l114 lab=PU6}
C {lab_pin.sym} 1020 0 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 1020 30 0 1 {name=l116 lab=D6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 100 0 0 {name=l117 lab=D5}
C {lab_pin.sym} 1020 70 0 1 {name=l118 lab=D6}
C {lab_pin.sym} 1020 100 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l120 lab=PD6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNS6
l=0.27u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 200 0 0 {name=l121 lab=VIN}
C {lab_pin.sym} 1020 170 0 1 {name=l122 lab=PD6}
C {lab_pin.sym} 1020 200 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 50 0 0 {name=CW6
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1080 20 0 1 {name=l125 lab=D6}
C {lab_pin.sym} 1080 80 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPR
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l127 lab=D6}
C {lab_pin.sym} 1220 -30 0 1 {name=l128 lab=VIN}
C {lab_pin.sym} 1220 0 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 1220 30 0 1 {name=l130 lab=D7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l131 lab=D6}
C {lab_pin.sym} 1220 70 0 1 {name=l132 lab=D7}
C {lab_pin.sym} 1220 100 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l135 lab=D7}
C {lab_pin.sym} 1420 -30 0 1 {name=l136 lab=VIN}
C {lab_pin.sym} 1420 0 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 1420 30 0 1 {name=l138 lab=CKD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MND
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 100 0 0 {name=l139 lab=D7}
C {lab_pin.sym} 1420 70 0 1 {name=l140 lab=CKD}
C {lab_pin.sym} 1420 100 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 130 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 50 0 0 {name=CWD
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 1500 20 0 1 {name=l143 lab=CKD}
C {lab_pin.sym} 1500 80 0 1 {name=l144 lab=VSS}
