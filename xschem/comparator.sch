v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=CKC}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -490 0 0 {name=p6 lab=DEC}
C {devices/opin.sym} -400 -460 0 0 {name=p7 lab=DECB}
C {devices/iopin.sym} -400 -430 0 0 {name=p8 lab=XP}
C {devices/iopin.sym} -400 -400 0 0 {name=p9 lab=XN}

T {RESET AND PMOS LATCH} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M5
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M6
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l20 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l23 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {M7 M8 M9 M10: 1u/0.13u reset OUT and X to VIN inside the 5 ns low phase at ss_cold;
wider ones only add load on CKC and on the latch nodes} -20 -500 0 0 0.2 0.2 {}
T {M5 M6: 6u/0.13u. At 1.1 V the latch sits near both thresholds while it regenerates,
and the PMOS current sets its speed; 2u left the ss_cold decision at 0.86 ns with the
drawn wiring, and their own mismatch moved the trip point by 5.9 mV sigma instead of 3.9} 160 -340 0 0 0.2 0.2 {}

T {NMOS LATCH AND INPUT PAIR} 160 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M3
l=0.3u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l27 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4
l=0.3u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l31 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M3 M4: 6u/0.3u, 1.8 um2 each; their threshold mismatch reaches the input at 0.75,
and a 0.3u channel regenerated faster than 0.13u at ss_cold} 480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l33 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l37 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {M1 M2: 8u/0.5u, 4 um2 each for about 2.8 mV of pair sigma; four 2 um fingers
keep the drain junction on XP and XN small} 480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 0 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 200 0 0 {name=l42 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 320 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MT: 4u/0.13u pulls TAIL near VSS so the stack fits 1.1 V; 1u and 2u tails
lowered latch offset but pushed the ss_cold decision past 0.8 ns} 360 220 0 0 0.2 0.2 {}

T {VREF HOLD AND KICKBACK CANCEL} 160 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MK
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 390 0 0 {name=l45 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 280 420 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 450 0 0 {name=l47 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 320 420 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MK: same W and L as M1. Its channel forms while CKC is low and gives back to INP
the charge that M1 takes at each evaluation, so VREF steps 0.13 mV between phases
instead of 1.8 mV and needs no 150 ns to find its average} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=CREF1
model=cap_cmim
w=100.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 390 0 0 {name=l49 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 800 450 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 420 0 0 {name=CREF2
model=cap_cmim
w=100.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 390 0 0 {name=l51 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 900 450 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CREF1 CREF2: two 100u x 50u halves, 15 pF together (13.5 to 16.5 over the cap corners),
hold VREF against the residual kick behind the 10 kohm source. One 100u x 100u plate
breaks the kit's 5625 um2 limit for a single MIM device (MIM.g)} 940 400 0 0 0.2 0.2 {}

T {OUTPUT INVERTERS} 1280 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l59 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l60 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l61 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l62 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M12
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l63 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l64 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l67 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l68 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l69 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l70 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=M14
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l71 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l72 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {M11 to M14: 2u/0.8u inverters keep the SR state off OUTP and OUTN. A NAND latch
on OUT loaded them by state and left 0.8 mV of decision memory. The high threshold fires
SP or RN early in the fall of OUT yet stays above the common-mode dip of OUTP and OUTN,
so the NOR latch never sees both set} 1280 -180 0 0 0.2 0.2 {}

T {NOR SR LATCH} 1680 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=M16
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l75 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l76 sig_type=std_logic lab=DECB}
C {devices/lab_pin.sym} 1720 -390 0 0 {name=l77 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l78 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M15
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l79 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l80 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l81 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l82 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l83 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l84 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -150 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l87 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l88 sig_type=std_logic lab=DECB}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -420 0 0 {name=M20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l91 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l92 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2120 -390 0 0 {name=l93 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 -420 0 0 {name=l94 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l95 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l96 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l97 sig_type=std_logic lab=DECB}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l98 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=M21
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l99 sig_type=std_logic lab=DECB}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l100 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=M22
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l103 sig_type=std_logic lab=DECB}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l104 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {M15 to M18: DEC rises one gate after DECB falls, which makes the rising decision the
slower one, so its series PMOS are 4u against 1u NMOS into the two registers and the core wire.
M19 to M22: 2u series PMOS and 1.5u NMOS, so DECB falls fast without loading SP more} 1680 -80 0 0 0.2 0.2 {}
