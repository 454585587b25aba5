v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -860 0 0 0.3 0.3 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=VC}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=VT}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=ENI}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=VBN}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=VOB}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=VOM}
C {iopin.sym} -600 -590 0 0 {name=p8 lab=P[10:0]}
C {iopin.sym} -600 -560 0 0 {name=p9 lab=N[10:0]}
T {CROSS-COUPLED PAIRS} -300 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -800 0 0 {name=MA[3:0] l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=l1 sig_type=std_logic lab=P[9],P[6],P[3],P[0]}
C {lab_pin.sym} -220 -800 0 0 {name=l2 sig_type=std_logic lab=N[9],N[6],N[3],N[0]}
C {lab_pin.sym} -180 -770 0 1 {name=l3 sig_type=std_logic lab=CS3,CS2,CS1,CS0}
C {lab_pin.sym} -180 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm about 8 mS at 0.7 mA a side} -260 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -800 0 0 {name=MB[3:0] l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -830 0 1 {name=l5 sig_type=std_logic lab=N[9],N[6],N[3],N[0]}
C {lab_pin.sym} 80 -800 0 0 {name=l6 sig_type=std_logic lab=P[9],P[6],P[3],P[0]}
C {lab_pin.sym} 120 -770 0 1 {name=l7 sig_type=std_logic lab=CS3,CS2,CS1,CS0}
C {lab_pin.sym} 120 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {mirror half of each pair} 40 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MS[3:0] l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l9 sig_type=std_logic lab=CS3,CS2,CS1,CS0}
C {lab_pin.sym} 380 -800 0 0 {name=l10 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 -770 0 1 {name=l11 sig_type=std_logic lab=TD3,TD2,TD1,TD0}
C {lab_pin.sym} 420 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {EN switch, small drop at 1 mA} 340 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=MT[3:0] l=0.5u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l13 sig_type=std_logic lab=TD3,TD2,TD1,TD0}
C {lab_pin.sym} 680 -800 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -770 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.4 mA tail, 28 fingers of the 50 uA unit} 640 -755 0 0 0.2 0.2 {}
T {GROUP 1: coarse, offset on VSS, line node 2} -360 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -350 0 0 {name=CA1[1:0] model=cap_cmim w=37.0u l=37.0u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -380 0 0 {name=l17 sig_type=std_logic lab=P[2],N[2]}
C {lab_pin.sym} -300 -320 0 0 {name=l18 sig_type=std_logic lab=GA1,GB1}
T {coupler about eight times the group, for RF spread at the low end} -360 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -350 0 0 {name=RB1[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -380 0 0 {name=l19 sig_type=std_logic lab=GA1,GB1}
C {lab_pin.sym} -180 -320 0 0 {name=l20 sig_type=std_logic lab=VC}
T {41 kohm from the coarse bus} -240 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -350 0 0 {name=MV1[1:0] l=0.3u w=42u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -350 0 0 {name=l22 sig_type=std_logic lab=GA1,GB1}
C {lab_pin.sym} -20 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -350 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {varactor, channel on its offset} -100 -305 0 0 0.2 0.2 {}
T {GROUP 2: coarse, offset on the VOB follower, line node 4} 90 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 -350 0 0 {name=CA2[1:0] model=cap_cmim w=30.1u l=30.1u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -380 0 0 {name=l25 sig_type=std_logic lab=P[4],N[4]}
C {lab_pin.sym} 150 -320 0 0 {name=l26 sig_type=std_logic lab=GA2,GB2}
T {coupler about six times the group} 90 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 -350 0 0 {name=RB2[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 -380 0 0 {name=l27 sig_type=std_logic lab=GA2,GB2}
C {lab_pin.sym} 270 -320 0 0 {name=l28 sig_type=std_logic lab=VC}
T {41 kohm from the coarse bus} 210 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 -350 0 0 {name=MV2[1:0] l=0.3u w=38u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -380 0 1 {name=l29 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 390 -350 0 0 {name=l30 sig_type=std_logic lab=GA2,GB2}
C {lab_pin.sym} 430 -320 0 1 {name=l31 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 430 -350 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {varactor, channel on its offset} 350 -305 0 0 0.2 0.2 {}
T {GROUP 3: fine, offset on VSS, line node 0} 540 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -350 0 0 {name=CA3[1:0] model=cap_cmim w=15.4u l=15.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 0 {name=l33 sig_type=std_logic lab=P[0],N[0]}
C {lab_pin.sym} 600 -320 0 0 {name=l34 sig_type=std_logic lab=GA3,GB3}
T {15.4 um coupler: more gate swing spreads the step and lifts the low end at slow_high} 540 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -350 0 0 {name=RB3[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -380 0 0 {name=l35 sig_type=std_logic lab=GA3,GB3}
C {lab_pin.sym} 720 -320 0 0 {name=l36 sig_type=std_logic lab=VT}
T {41 kohm from the VTUNE} 660 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -350 0 0 {name=MV3[1:0] l=0.3u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -350 0 0 {name=l38 sig_type=std_logic lab=GA3,GB3}
C {lab_pin.sym} 880 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -350 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {varactor, channel on its offset} 800 -305 0 0 0.2 0.2 {}
T {GROUP 5: fine, offset on the VOB follower, line node 10} -360 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=CA5[1:0] model=cap_cmim w=15.0u l=15.0u m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l49 sig_type=std_logic lab=P[10],N[10]}
C {lab_pin.sym} -300 180 0 0 {name=l50 sig_type=std_logic lab=GA5,GB5}
T {coupler about six times the group} -360 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 150 0 0 {name=RB5[1:0] w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 120 0 0 {name=l51 sig_type=std_logic lab=GA5,GB5}
C {lab_pin.sym} -180 180 0 0 {name=l52 sig_type=std_logic lab=VT}
T {41 kohm from the VTUNE} -240 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 150 0 0 {name=MV5[1:0] l=0.3u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 1 {name=l53 sig_type=std_logic lab=VOB}
C {lab_pin.sym} -60 150 0 0 {name=l54 sig_type=std_logic lab=GA5,GB5}
C {lab_pin.sym} -20 180 0 1 {name=l55 sig_type=std_logic lab=VOB}
C {lab_pin.sym} -20 150 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {10 fingers: its step sits near 1.0 V at fast_low, where 12 gave 482 MHz/V} -100 195 0 0 0.2 0.2 {}
