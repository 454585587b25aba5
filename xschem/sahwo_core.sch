v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=VC}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=VT}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=ENI}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=VBN}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=OC1}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=OC2}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=OC3}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=OC4}
C {ipin.sym} -600 -530 0 0 {name=p10 lab=OC5}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=OF1}
C {ipin.sym} -600 -470 0 0 {name=p12 lab=OF2}
C {ipin.sym} -600 -440 0 0 {name=p13 lab=OF3}
C {ipin.sym} -600 -410 0 0 {name=p14 lab=OF4}
C {ipin.sym} -600 -380 0 0 {name=p15 lab=OF5}
C {iopin.sym} -600 -350 0 0 {name=p16 lab=P[10:0]}
C {iopin.sym} -600 -320 0 0 {name=p17 lab=N[10:0]}
T {CROSS-COUPLED PAIRS} -300 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -800 0 0 {name=MA[3:0] l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=l1 sig_type=std_logic lab=P[0],P[3],P[6],P[9]}
C {lab_pin.sym} -220 -800 0 0 {name=l2 sig_type=std_logic lab=N[0],N[3],N[6],N[9]}
C {lab_pin.sym} -180 -770 0 1 {name=l3 sig_type=std_logic lab=CS[3:0]}
C {lab_pin.sym} -180 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm near 10 mS at 0.85 mA a side} -260 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -800 0 0 {name=MB[3:0] l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -830 0 1 {name=l5 sig_type=std_logic lab=N[0],N[3],N[6],N[9]}
C {lab_pin.sym} 80 -800 0 0 {name=l6 sig_type=std_logic lab=P[0],P[3],P[6],P[9]}
C {lab_pin.sym} 120 -770 0 1 {name=l7 sig_type=std_logic lab=CS[3:0]}
C {lab_pin.sym} 120 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {mirror half of each pair} 40 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MS[3:0] l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l9 sig_type=std_logic lab=CS[3:0]}
C {lab_pin.sym} 380 -800 0 0 {name=l10 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 -770 0 1 {name=l11 sig_type=std_logic lab=TD[3:0]}
C {lab_pin.sym} 420 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {EN switch, wide for a small drop at 1.7 mA} 340 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=MT[3:0] l=0.5u w=34u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l13 sig_type=std_logic lab=TD[3:0]}
C {lab_pin.sym} 680 -800 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -770 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.7 mA tail, 34 fingers of the 50 uA unit} 640 -755 0 0 0.2 0.2 {}
C {capa.sym} 1000 -800 0 0 {name=CW1[3:0] m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 -830 0 0 {name=l17 sig_type=std_logic lab=CS[3:0]}
C {lab_pin.sym} 1000 -770 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {source node wiring} 940 -755 0 0 0.2 0.2 {}
T {GROUP 1: coarse step near 0.1 V} -360 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -350 0 0 {name=CA1[1:0] model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -380 0 0 {name=l19 sig_type=std_logic lab=P[1],N[1]}
C {lab_pin.sym} -300 -320 0 0 {name=l20 sig_type=std_logic lab=GA1,GB1}
T {coupler, ten times the group} -360 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -350 0 0 {name=RB1[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -380 0 0 {name=l21 sig_type=std_logic lab=GA1,GB1}
C {lab_pin.sym} -180 -320 0 0 {name=l22 sig_type=std_logic lab=OC1}
T {41 kohm, group Q above 30} -240 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -350 0 0 {name=MV1[1:0] l=0.3u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 1 {name=l23 sig_type=std_logic lab=VC}
C {lab_pin.sym} -60 -350 0 0 {name=l24 sig_type=std_logic lab=GA1,GB1}
C {lab_pin.sym} -20 -320 0 1 {name=l25 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 -350 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} -100 -305 0 0 0.2 0.2 {}
C {capa.sym} 60 -350 0 0 {name=CW2[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 60 -380 0 0 {name=l27 sig_type=std_logic lab=GA1,GB1}
C {lab_pin.sym} 60 -320 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {gate wiring} 0 -305 0 0 0.2 0.2 {}
T {GROUP 2: coarse step near 0.8 V, offset at VDD} 90 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 -350 0 0 {name=CA2[1:0] model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -380 0 0 {name=l29 sig_type=std_logic lab=P[2],N[2]}
C {lab_pin.sym} 150 -320 0 0 {name=l30 sig_type=std_logic lab=GA2,GB2}
T {coupler, ten times the group} 90 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 -350 0 0 {name=RB2[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 -380 0 0 {name=l31 sig_type=std_logic lab=GA2,GB2}
C {lab_pin.sym} 270 -320 0 0 {name=l32 sig_type=std_logic lab=OC4}
T {41 kohm, group Q above 30} 210 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 -350 0 0 {name=MV2[1:0] l=0.3u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -380 0 1 {name=l33 sig_type=std_logic lab=VC}
C {lab_pin.sym} 390 -350 0 0 {name=l34 sig_type=std_logic lab=GA2,GB2}
C {lab_pin.sym} 430 -320 0 1 {name=l35 sig_type=std_logic lab=VC}
C {lab_pin.sym} 430 -350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 350 -305 0 0 0.2 0.2 {}
C {capa.sym} 510 -350 0 0 {name=CW3[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 510 -380 0 0 {name=l37 sig_type=std_logic lab=GA2,GB2}
C {lab_pin.sym} 510 -320 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {gate wiring} 450 -305 0 0 0.2 0.2 {}
T {GROUP 3: coarse step near 0.35 V} 540 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -350 0 0 {name=CA3[1:0] model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 0 {name=l39 sig_type=std_logic lab=P[4],N[4]}
C {lab_pin.sym} 600 -320 0 0 {name=l40 sig_type=std_logic lab=GA3,GB3}
T {coupler, ten times the group} 540 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -350 0 0 {name=RB3[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -380 0 0 {name=l41 sig_type=std_logic lab=GA3,GB3}
C {lab_pin.sym} 720 -320 0 0 {name=l42 sig_type=std_logic lab=OC2}
T {41 kohm, group Q above 30} 660 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -350 0 0 {name=MV3[1:0] l=0.3u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 1 {name=l43 sig_type=std_logic lab=VC}
C {lab_pin.sym} 840 -350 0 0 {name=l44 sig_type=std_logic lab=GA3,GB3}
C {lab_pin.sym} 880 -320 0 1 {name=l45 sig_type=std_logic lab=VC}
C {lab_pin.sym} 880 -350 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 800 -305 0 0 0.2 0.2 {}
C {capa.sym} 960 -350 0 0 {name=CW4[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 -380 0 0 {name=l47 sig_type=std_logic lab=GA3,GB3}
C {lab_pin.sym} 960 -320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gate wiring} 900 -305 0 0 0.2 0.2 {}
T {GROUP 4: coarse step near 0.8 V, offset at VDD} 990 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -350 0 0 {name=CA4[1:0] model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -380 0 0 {name=l49 sig_type=std_logic lab=P[5],N[5]}
C {lab_pin.sym} 1050 -320 0 0 {name=l50 sig_type=std_logic lab=GA4,GB4}
T {coupler, ten times the group} 990 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1170 -350 0 0 {name=RB4[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 -380 0 0 {name=l51 sig_type=std_logic lab=GA4,GB4}
C {lab_pin.sym} 1170 -320 0 0 {name=l52 sig_type=std_logic lab=OC5}
T {41 kohm, group Q above 30} 1110 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -350 0 0 {name=MV4[1:0] l=0.3u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -380 0 1 {name=l53 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1290 -350 0 0 {name=l54 sig_type=std_logic lab=GA4,GB4}
C {lab_pin.sym} 1330 -320 0 1 {name=l55 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1330 -350 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 1250 -305 0 0 0.2 0.2 {}
C {capa.sym} 1410 -350 0 0 {name=CW5[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1410 -380 0 0 {name=l57 sig_type=std_logic lab=GA4,GB4}
C {lab_pin.sym} 1410 -320 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {gate wiring} 1350 -305 0 0 0.2 0.2 {}
T {GROUP 5: coarse step near 0.55 V} 1440 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -350 0 0 {name=CA5[1:0] model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -380 0 0 {name=l59 sig_type=std_logic lab=P[7],N[7]}
C {lab_pin.sym} 1500 -320 0 0 {name=l60 sig_type=std_logic lab=GA5,GB5}
T {coupler, ten times the group} 1440 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -350 0 0 {name=RB5[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -380 0 0 {name=l61 sig_type=std_logic lab=GA5,GB5}
C {lab_pin.sym} 1620 -320 0 0 {name=l62 sig_type=std_logic lab=OC3}
T {41 kohm, group Q above 30} 1560 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -350 0 0 {name=MV5[1:0] l=0.3u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -380 0 1 {name=l63 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1740 -350 0 0 {name=l64 sig_type=std_logic lab=GA5,GB5}
C {lab_pin.sym} 1780 -320 0 1 {name=l65 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1780 -350 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 1700 -305 0 0 0.2 0.2 {}
C {capa.sym} 1860 -350 0 0 {name=CW6[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1860 -380 0 0 {name=l67 sig_type=std_logic lab=GA5,GB5}
C {lab_pin.sym} 1860 -320 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {gate wiring} 1800 -305 0 0 0.2 0.2 {}
T {GROUP 6: fine step near 0.2 V} -360 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=CA6[1:0] model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l69 sig_type=std_logic lab=P[0],N[0]}
C {lab_pin.sym} -300 180 0 0 {name=l70 sig_type=std_logic lab=GA6,GB6}
T {coupler, ten times the group} -360 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 150 0 0 {name=RB6[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 120 0 0 {name=l71 sig_type=std_logic lab=GA6,GB6}
C {lab_pin.sym} -180 180 0 0 {name=l72 sig_type=std_logic lab=OF1}
T {41 kohm, group Q above 30} -240 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 150 0 0 {name=MV6[1:0] l=0.3u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 1 {name=l73 sig_type=std_logic lab=VT}
C {lab_pin.sym} -60 150 0 0 {name=l74 sig_type=std_logic lab=GA6,GB6}
C {lab_pin.sym} -20 180 0 1 {name=l75 sig_type=std_logic lab=VT}
C {lab_pin.sym} -20 150 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} -100 195 0 0 0.2 0.2 {}
C {capa.sym} 60 150 0 0 {name=CW7[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 60 120 0 0 {name=l77 sig_type=std_logic lab=GA6,GB6}
C {lab_pin.sym} 60 180 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {gate wiring} 0 195 0 0 0.2 0.2 {}
T {GROUP 7: fine step near 0.8 V, offset at VDD} 90 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=CA7[1:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 150 120 0 0 {name=l79 sig_type=std_logic lab=P[3],N[3]}
C {lab_pin.sym} 150 180 0 0 {name=l80 sig_type=std_logic lab=GA7,GB7}
T {coupler, ten times the group} 90 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 150 0 0 {name=RB7[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 120 0 0 {name=l81 sig_type=std_logic lab=GA7,GB7}
C {lab_pin.sym} 270 180 0 0 {name=l82 sig_type=std_logic lab=OF2}
T {41 kohm, group Q above 30} 210 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 150 0 0 {name=MV7[1:0] l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 120 0 1 {name=l83 sig_type=std_logic lab=VT}
C {lab_pin.sym} 390 150 0 0 {name=l84 sig_type=std_logic lab=GA7,GB7}
C {lab_pin.sym} 430 180 0 1 {name=l85 sig_type=std_logic lab=VT}
C {lab_pin.sym} 430 150 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 350 195 0 0 0.2 0.2 {}
C {capa.sym} 510 150 0 0 {name=CW8[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 510 120 0 0 {name=l87 sig_type=std_logic lab=GA7,GB7}
C {lab_pin.sym} 510 180 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {gate wiring} 450 195 0 0 0.2 0.2 {}
T {GROUP 8: fine step near 0.8 V, offset at VDD} 540 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CA8[1:0] model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l89 sig_type=std_logic lab=P[6],N[6]}
C {lab_pin.sym} 600 180 0 0 {name=l90 sig_type=std_logic lab=GA8,GB8}
T {coupler, ten times the group} 540 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 150 0 0 {name=RB8[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 120 0 0 {name=l91 sig_type=std_logic lab=GA8,GB8}
C {lab_pin.sym} 720 180 0 0 {name=l92 sig_type=std_logic lab=OF3}
T {41 kohm, group Q above 30} 660 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 150 0 0 {name=MV8[1:0] l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 1 {name=l93 sig_type=std_logic lab=VT}
C {lab_pin.sym} 840 150 0 0 {name=l94 sig_type=std_logic lab=GA8,GB8}
C {lab_pin.sym} 880 180 0 1 {name=l95 sig_type=std_logic lab=VT}
C {lab_pin.sym} 880 150 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 800 195 0 0 0.2 0.2 {}
C {capa.sym} 960 150 0 0 {name=CW9[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 120 0 0 {name=l97 sig_type=std_logic lab=GA8,GB8}
C {lab_pin.sym} 960 180 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {gate wiring} 900 195 0 0 0.2 0.2 {}
T {GROUP 9: fine step near 0.8 V, offset at VDD} 990 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1050 150 0 0 {name=CA9[1:0] model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 120 0 0 {name=l99 sig_type=std_logic lab=P[8],N[8]}
C {lab_pin.sym} 1050 180 0 0 {name=l100 sig_type=std_logic lab=GA9,GB9}
T {coupler, ten times the group} 990 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1170 150 0 0 {name=RB9[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 120 0 0 {name=l101 sig_type=std_logic lab=GA9,GB9}
C {lab_pin.sym} 1170 180 0 0 {name=l102 sig_type=std_logic lab=OF4}
T {41 kohm, group Q above 30} 1110 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 150 0 0 {name=MV9[1:0] l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 120 0 1 {name=l103 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1290 150 0 0 {name=l104 sig_type=std_logic lab=GA9,GB9}
C {lab_pin.sym} 1330 180 0 1 {name=l105 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1330 150 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 1250 195 0 0 0.2 0.2 {}
C {capa.sym} 1410 150 0 0 {name=CW10[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1410 120 0 0 {name=l107 sig_type=std_logic lab=GA9,GB9}
C {lab_pin.sym} 1410 180 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {gate wiring} 1350 195 0 0 0.2 0.2 {}
T {GROUP 10: fine step near 0.8 V, offset at VDD} 1440 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 150 0 0 {name=CA10[1:0] model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 120 0 0 {name=l109 sig_type=std_logic lab=P[10],N[10]}
C {lab_pin.sym} 1500 180 0 0 {name=l110 sig_type=std_logic lab=GA10,GB10}
T {coupler, ten times the group} 1440 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 150 0 0 {name=RB10[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 120 0 0 {name=l111 sig_type=std_logic lab=GA10,GB10}
C {lab_pin.sym} 1620 180 0 0 {name=l112 sig_type=std_logic lab=OF5}
T {41 kohm, group Q above 30} 1560 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 150 0 0 {name=MV10[1:0] l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 1 {name=l113 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1740 150 0 0 {name=l114 sig_type=std_logic lab=GA10,GB10}
C {lab_pin.sym} 1780 180 0 1 {name=l115 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1780 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {inversion varactor, sources on the bus} 1700 195 0 0 0.2 0.2 {}
C {capa.sym} 1860 150 0 0 {name=CW11[1:0] m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1860 120 0 0 {name=l117 sig_type=std_logic lab=GA10,GB10}
C {lab_pin.sym} 1860 180 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {gate wiring} 1800 195 0 0 0.2 0.2 {}
T {BUS DECOUPLING} -300 800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -200 900 0 0 {name=CD1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} -200 870 0 0 {name=l119 sig_type=std_logic lab=VC}
C {lab_pin.sym} -200 930 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {common-mode return, 0.2 pF} -260 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CD2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l121 sig_type=std_logic lab=VT}
C {lab_pin.sym} 0 930 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {common-mode return, 0.2 pF} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CO1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l123 sig_type=std_logic lab=OC1}
C {lab_pin.sym} 200 930 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 900 0 0 {name=CO2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l125 sig_type=std_logic lab=OC2}
C {lab_pin.sym} 320 930 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 900 0 0 {name=CO3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l127 sig_type=std_logic lab=OC3}
C {lab_pin.sym} 440 930 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 900 0 0 {name=CO4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 870 0 0 {name=l129 sig_type=std_logic lab=OC4}
C {lab_pin.sym} 560 930 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 900 0 0 {name=CO5 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=l131 sig_type=std_logic lab=OC5}
C {lab_pin.sym} 680 930 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CO6 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l133 sig_type=std_logic lab=OF1}
C {lab_pin.sym} 800 930 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 900 0 0 {name=CO7 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l135 sig_type=std_logic lab=OF2}
C {lab_pin.sym} 920 930 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 900 0 0 {name=CO8 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 870 0 0 {name=l137 sig_type=std_logic lab=OF3}
C {lab_pin.sym} 1040 930 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 900 0 0 {name=CO9 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l139 sig_type=std_logic lab=OF4}
C {lab_pin.sym} 1160 930 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 900 0 0 {name=CO10 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l141 sig_type=std_logic lab=OF5}
C {lab_pin.sym} 1280 930 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {offset decoupling, 0.2 pF each} 200 960 0 0 0.2 0.2 {}
