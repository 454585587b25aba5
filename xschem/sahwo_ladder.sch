v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -560 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -280 0 0 {name=p3 lab=VBN}
C {opin.sym} -560 -250 0 0 {name=p4 lab=T[31:0]}
C {opin.sym} -560 -220 0 0 {name=p5 lab=VOB}
C {opin.sym} -560 -190 0 0 {name=p6 lab=VOM}

T {BAND STRING CURRENT} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -220 -200 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one 50 uA finger of the tail unit} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MD l=4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MO l=4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 -270 0 1 {name=l11 sig_type=std_logic lab=T[31]}
C {lab_pin.sym} 220 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {wide and long: small overdrive for the sink's drain at slow and 1.08 V, and little output conductance at 0.35 V} -60 -250 0 0 0.2 0.2 {}

T {BAND STRING} 400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RS[30:0] w=1u l=0.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l13 sig_type=std_logic lab=T[31:1]}
C {lab_pin.sym} 500 -270 0 0 {name=l14 sig_type=std_logic lab=T[30:0]}
T {one band code, about 11 mV at 54 uA} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RB w=1u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l15 sig_type=std_logic lab=T[0]}
C {lab_pin.sym} 700 -270 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sets code 0 near 0.37 V; the taps are IREF times rppd,
so they rise at slow where the band needs more coarse bus} 640 -250 0 0 0.2 0.2 {}

T {VARACTOR OFFSET} -300 0 0 0 0.3 0.3 {}
T {pMOS follower with its gate on VSS. The resistor's current falls with VDD while the pMOS threshold rises,
so the level moves under 0.01 V over the corners and the groups on it shift with the VSS groups.} -300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=RFB w=10u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {550 ohm} 340 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 180 0 0 {name=l26 sig_type=std_logic lab=VOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MFB l=0.3u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l27 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 580 150 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l30 sig_type=std_logic lab=VOB}
T {0.71 V at about 1 mA: 18 um2 of channel keeps its flicker near 6 nV/rtHz at 1 MHz} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 150 0 0 {name=CFB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 760 120 0 0 {name=l31 sig_type=std_logic lab=VOB}
C {lab_pin.sym} 760 180 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MIDDLE OFFSET} 900 0 0 0 0.3 0.3 {}
T {Half of VOB, so it keeps the follower's small move over the corners} 900 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 150 0 0 {name=RM[1:0] w=2u l=15.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 120 0 0 {name=l40 sig_type=std_logic lab=VOB,VOM}
C {lab_pin.sym} 1000 180 0 0 {name=l41 sig_type=std_logic lab=VOM,VSS}
T {2 k each, 180 uA} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 150 0 0 {name=CFM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 120 0 0 {name=l42 sig_type=std_logic lab=VOM}
C {lab_pin.sym} 1160 180 0 0 {name=l43 sig_type=std_logic lab=VSS}
