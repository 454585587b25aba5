v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=VSS}
C {opin.sym} -560 -380 0 0 {name=p3 lab=ITAP}
C {opin.sym} -560 -350 0 0 {name=p4 lab=VOB}
C {opin.sym} -560 -320 0 0 {name=p5 lab=VOM}

T {BANDGAP CORE} -300 -500 0 0 0.3 0.3 {}
T {Each branch carries VEB/R2 + (kT/q ln 24)/R1, about 12 uA at 27 C.
Every level of the block is that current times rppd of the same kind, so the sheet value cancels.} -300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MA l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=P}
C {lab_pin.sym} -180 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MB l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MA, MB: eight 10 um by 4 um fingers. Low density keeps P high enough for the amplifier
at 1.08 V and -40 C, and the 320 um2 halves their share of the offsets (2.1 mV at VOB with 2 um)} -280 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -200 -100 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
C {lab_pin.sym} -180 -130 0 1 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} -220 -100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {25 um2: VEB at most 0.83 V at -40 C} -300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 200 -100 0 0 {name=Q2[23:0] model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
C {lab_pin.sym} 220 -130 0 1 {name=l12 sig_type=std_logic lab=E2}
C {lab_pin.sym} 180 -100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {24 units of Q1: 82 mV of dVBE at 27 C. Against 8 units, the core amplifier's
offset reaches VOB 4.3 times instead of 6.2 times} 120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R1 w=1u l=58.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -280 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 200 -220 0 0 {name=l16 sig_type=std_logic lab=E2}
T {15.1 k: the PTAT share, about 5 uA, as with ln 8 and 9.9 k} 220 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 -220 0 0 {name=R2A1 w=0.5u l=143.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 -250 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} -350 -190 0 0 {name=l17a sig_type=std_logic lab=AT}
C {sg13g2_pr/rppd.sym} -350 -100 0 0 {name=R2A0 w=0.5u l=71.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 -130 0 0 {name=l18a sig_type=std_logic lab=AT}
C {lab_pin.sym} -350 -70 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2B w=0.5u l=210u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 -70 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {110 k: the VEB share, which cancels the slope of dVBE/R1.
R2A is split at a third (AT) for the start-up's sense.} -420 -30 0 0 0.2 0.2 {}
T {R2B is 2% shorter than R2A, so with both pnps off A sits above B and the amplifier raises the current.
That is only about 4 mV at the old release point, so the start-up now holds until Q1 conducts.} 300 -30 0 0 0.2 0.2 {}

T {CORE AMPLIFIER} 700 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPN l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l21 sig_type=std_logic lab=N}
C {lab_pin.sym} 780 -300 0 0 {name=l22 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {a quarter of MA's current} 840 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MNN l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l25 sig_type=std_logic lab=N}
C {lab_pin.sym} 780 -150 0 0 {name=l26 sig_type=std_logic lab=N}
C {lab_pin.sym} 820 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {the tail's reference} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MT l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 -150 0 0 {name=l30 sig_type=std_logic lab=N}
C {lab_pin.sym} 1020 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {four times MNN, 15 to 20 uA; low density keeps it
saturated with TAIL at 0.35 V} 1040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MI1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MI2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 sig_type=std_logic lab=P}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -270 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {inputs at VEB (0.62 to 0.83 V). Four times the first pair's width at the same length:
half the offset (1.4 mV at 8 um), and the lower overdrive keeps them saturated at slow} 1240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -420 0 0 {name=ML1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 980 -420 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1020 -450 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -420 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=ML2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l45 sig_type=std_logic lab=P}
C {lab_pin.sym} 1180 -420 0 0 {name=l46 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 -450 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {P rests near the mirror's own gate voltage} 1240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -300 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -330 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 -270 0 0 {name=l50 sig_type=std_logic lab=P}
T {2.4 pF: phase margin above 60 degrees} 1470 -260 0 0 0.2 0.2 {}

T {START-UP} 700 0 0 0 0.3 0.3 {}
T {With the supply up and the core off, X is high and MS pulls P down. X falls only when A is above
an nMOS threshold and Z is high, that is once Q1 conducts. In operation X stays below 25 mV and MS is off.} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MW l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 840 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 350 0 0 {name=l56 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 380 0 1 {name=l57 sig_type=std_logic lab=XE}
C {lab_pin.sym} 820 350 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {A above 0.19 to 0.39 V: lifts the start-up from a dead core} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=ME l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l150 sig_type=std_logic lab=XE}
C {lab_pin.sym} 780 500 0 0 {name=l151 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 530 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {Z high: Q1 conducts} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MS l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l59 sig_type=std_logic lab=P}
C {lab_pin.sym} 1080 200 0 0 {name=l60 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 230 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {long, to limit its pull on P} 1140 230 0 0 0.2 0.2 {}

T {Q1 SENSE} 1500 0 0 0 0.3 0.3 {}
T {Y is a quarter of the branch current in 1.08 times R2A, 0.81 times AT while the pnps are off.
Once Q1 conducts A stops at VEB and the current rises 1.5 to 2.3 times, so Y passes AT by a third or more.
MC1 and MC2 compare them, and Z rises to release the start-up.} 1500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MY l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l155 sig_type=std_logic lab=P}
C {lab_pin.sym} 1620 230 0 1 {name=l156 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 200 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1750 300 0 0 {name=RY w=0.5u l=232u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 270 0 0 {name=l158 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1750 330 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {119 k} 1770 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MTC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l161 sig_type=std_logic lab=P}
C {lab_pin.sym} 2020 230 0 1 {name=l162 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2020 200 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {about 0.15 uA} 2040 170 0 0 0.2 0.2 {}
T {16 um2 each: about 1 mV of offset. With A above 0.2 V, Y and AT differ by 13 mV or more} 2140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 350 0 0 {name=MC1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 320 0 1 {name=l164 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1880 350 0 0 {name=l165 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1920 380 0 1 {name=l166 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1920 350 0 1 {name=l167 sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 350 0 0 {name=MC2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l168 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2080 350 0 0 {name=l169 sig_type=std_logic lab=AT}
C {lab_pin.sym} 2120 380 0 1 {name=l170 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2120 350 0 1 {name=l171 sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MKC1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l172 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1880 500 0 0 {name=l173 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1920 530 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 500 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MKC2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l176 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2080 500 0 0 {name=l177 sig_type=std_logic lab=K3}
C {lab_pin.sym} 2120 530 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l179 sig_type=std_logic lab=VSS}

T {REFERENCE OUTPUTS} -300 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MPT l=4u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l63 sig_type=std_logic lab=ITAP}
C {lab_pin.sym} -220 300 0 0 {name=l64 sig_type=std_logic lab=P}
C {lab_pin.sym} -180 270 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {two branch currents into the band string;
MA's 4 um length, so the ratio holds} -280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MPS l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l67 sig_type=std_logic lab=S}
C {lab_pin.sym} 80 300 0 0 {name=l68 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 270 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {one branch current into RS1 and RS0;
MA's fingers, 320 um2 against MA for offset} 20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 400 0 0 {name=RS1 w=1u l=107.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 370 0 0 {name=l71 sig_type=std_logic lab=S}
C {lab_pin.sym} 250 430 0 0 {name=l72 sig_type=std_logic lab=SH}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RS0 w=1u l=107.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 470 0 0 {name=l73 sig_type=std_logic lab=SH}
C {lab_pin.sym} 250 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {28 k each: S is 0.683 V at 27 C and SH half of it.
108 um2 each, since their ratio to each other and to R1 and R2 sets VOB directly} 270 540 0 0 0.2 0.2 {}

T {OFFSET AMPLIFIER} -300 650 0 0 0.3 0.3 {}
T {It compares VOM with SH and drives the follower's gate, so VOB equals S
through the ratio of RM1 and RM0 against RS1 and RS0.} -300 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 850 0 0 {name=MT2 l=20u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 880 0 1 {name=l75 sig_type=std_logic lab=T2}
C {lab_pin.sym} -220 850 0 0 {name=l76 sig_type=std_logic lab=P}
C {lab_pin.sym} -180 820 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 850 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {0.12 to 0.15 uA tail} -160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1000 0 0 {name=MQ1 l=32u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1030 0 1 {name=l79 sig_type=std_logic lab=K1}
C {lab_pin.sym} -220 1000 0 0 {name=l80 sig_type=std_logic lab=SH}
C {lab_pin.sym} -180 970 0 1 {name=l81 sig_type=std_logic lab=T2}
C {lab_pin.sym} -180 1000 0 1 {name=l82 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MQ2 l=32u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l83 sig_type=std_logic lab=O}
C {lab_pin.sym} 80 1000 0 0 {name=l84 sig_type=std_logic lab=VOM}
C {lab_pin.sym} 120 970 0 1 {name=l85 sig_type=std_logic lab=T2}
C {lab_pin.sym} 120 1000 0 1 {name=l86 sig_type=std_logic lab=T2}
T {inputs at 0.34 V; 128 um2 each for offset} 140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1150 0 0 {name=MK1 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1120 0 1 {name=l87 sig_type=std_logic lab=K1}
C {lab_pin.sym} -220 1150 0 0 {name=l88 sig_type=std_logic lab=K1}
C {lab_pin.sym} -180 1180 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1150 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1150 0 0 {name=MK2 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1120 0 1 {name=l91 sig_type=std_logic lab=O}
C {lab_pin.sym} 80 1150 0 0 {name=l92 sig_type=std_logic lab=K1}
C {lab_pin.sym} 120 1180 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1150 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {Narrow and long, so that K1 stays above 0.22 V at 85 C.
A wide load (2/8 um) left MK1 in triode there and VOB 40 mV low.
40 um2 rather than 10 um2 halves the load's offset.} 140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=CO model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l95 sig_type=std_logic lab=O}
C {lab_pin.sym} 400 1130 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {15 pF: crossover at 3 to 6 kHz, so the loop adds under
1.5 nV/rtHz at 1 MHz and VOB settles within 0.25 ms} 420 1140 0 0 0.2 0.2 {}

T {VARACTOR OFFSETS} 900 650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 850 0 0 {name=RF w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 820 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 880 0 0 {name=l98 sig_type=std_logic lab=VOB}
T {1.3 k from VDD, 0.4 mA at 1.2 V} 1020 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MF l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l100 sig_type=std_logic lab=O}
C {lab_pin.sym} 1220 970 0 1 {name=l101 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 1220 1000 0 1 {name=l102 sig_type=std_logic lab=VOB}
T {200 um2 keeps its noise near 2.5 nV/rtHz at 1 MHz;
low density keeps O between 0.16 and 0.38 V} 1240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CFB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l103 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 1500 1030 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {1 pF for the groups' RF return} 1520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1000 0 0 {name=RM[1:0] w=4u l=30.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 970 0 0 {name=l105 sig_type=std_logic lab=VOB,VOM}
C {lab_pin.sym} 1700 1030 0 0 {name=l106 sig_type=std_logic lab=VOM,VSS}
T {2 k each, 1 k seen from VOM; 123 um2 each for their ratio} 1720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1000 0 0 {name=CFM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l107 sig_type=std_logic lab=VOM}
C {lab_pin.sym} 1900 1030 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {1 pF for the groups' RF return} 1920 1040 0 0 0.2 0.2 {}
