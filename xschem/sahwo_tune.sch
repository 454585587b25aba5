v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -560 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -280 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -560 -250 0 0 {name=p4 lab=RNG}
C {ipin.sym} -560 -220 0 0 {name=p5 lab=EN}
C {ipin.sym} -560 -190 0 0 {name=p6 lab=BAND[4:0]}
C {ipin.sym} -560 -160 0 0 {name=p7 lab=TAP[31:0]}
C {opin.sym} -560 -130 0 0 {name=p8 lab=VC}
C {opin.sym} -560 -100 0 0 {name=p9 lab=ENI}
C {iopin.sym} -560 -70 0 0 {name=p10 lab=VOM}

T {CONTROL DECODE} -600 0 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 60 0 0 {name=xrng1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -540 60 0 0 {name=l1 sig_type=std_logic lab=RNG}
C {lab_pin.sym} -460 60 0 1 {name=l2 sig_type=std_logic lab=RNGB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -380 60 0 0 {name=xrng2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -420 60 0 0 {name=l3 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} -340 60 0 1 {name=l4 sig_type=std_logic lab=RNGT}
T {inv_1 inputs, inv_2 for the 40u wide-range gate} -560 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 160 0 0 {name=xband1[4:0] VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -540 160 0 0 {name=l5 sig_type=std_logic lab=BAND[4:0]}
C {lab_pin.sym} -460 160 0 1 {name=l6 sig_type=std_logic lab=BANDB[4:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -380 160 0 0 {name=xband2[4:0] VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -420 160 0 0 {name=l7 sig_type=std_logic lab=BANDB[4:0]}
C {lab_pin.sym} -340 160 0 1 {name=l8 sig_type=std_logic lab=BANDT[4:0]}
T {at most 16 pairs of 4u/8u gates per line} -560 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 260 0 0 {name=xen1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -540 260 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} -460 260 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {sg13g2_stdcells/sg13g2_inv_16.sym} -380 260 0 0 {name=xen2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -420 260 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -340 260 0 1 {name=l12 sig_type=std_logic lab=ENI}
T {inv_16 drives 200 fF of EN switch gates, 0.18 ns rise at slow} -560 280 0 0 0.2 0.2 {}

T {RANGE SELECT} -100 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=RNGT}
C {lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPW l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 220 -270 0 1 {name=l19 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {wide range, equal widths balance the slow-cold crossover near 0.55 V
worst tau 2.7 ns with 2 kohm and 0.5 pF at slow
two switches in series with their middle held on FILT in the fine range: at 1.08 V
VTUNE reaches 1.1 V, above the off pMOS's gate, and its leakage, about 130 nA at ff
and 85 C, pulled VC up 65 mV through RF; now it flows into the band tree} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNW2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l300 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 580 -300 0 0 {name=l301 sig_type=std_logic lab=RNGT}
C {lab_pin.sym} 620 -270 0 1 {name=l302 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 -300 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPW2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l304 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 780 -300 0 0 {name=l305 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 820 -270 0 1 {name=l306 sig_type=std_logic lab=VC}
C {lab_pin.sym} 820 -300 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {second wide-range switch, as wide as the first} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MNS l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l308 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 980 -300 0 0 {name=l309 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1020 -270 0 1 {name=l310 sig_type=std_logic lab=VOM}
C {lab_pin.sym} 1020 -300 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l312 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 1180 -300 0 0 {name=l313 sig_type=std_logic lab=RNGT}
C {lab_pin.sym} 1220 -270 0 1 {name=l314 sig_type=std_logic lab=VOM}
C {lab_pin.sym} 1220 -300 0 1 {name=l315 sig_type=std_logic lab=VDD}
T {fine range: holds the middle on VOM, a held level below every tap's switch threshold, so that the first switch's leakage with VTUNE above VDD goes to the offset and not into the selected tap} 960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNF l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l21 sig_type=std_logic lab=TREE}
C {lab_pin.sym} -20 -120 0 0 {name=l22 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 20 -90 0 1 {name=l23 sig_type=std_logic lab=FILT}
C {lab_pin.sym} 20 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MPF l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l25 sig_type=std_logic lab=TREE}
C {lab_pin.sym} 180 -120 0 0 {name=l26 sig_type=std_logic lab=RNGT}
C {lab_pin.sym} 220 -90 0 1 {name=l27 sig_type=std_logic lab=FILT}
C {lab_pin.sym} 220 -120 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {fine range, sized like the tree, ahead of the filter so the filter takes its noise} -100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=CVC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l29 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 -170 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {0.5 pF, kept small so VC tracks the chirp} 360 -130 0 0 0.2 0.2 {}

T {BAND TREE} -100 100 0 0 0.3 0.3 {}
T {transmission gates 4u nMOS, 8u pMOS: their resistance sets the coarse-bus noise in the fine range} -100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN0E[15:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l31 sig_type=std_logic lab=TAP[30:0:2]}
C {lab_pin.sym} -20 220 0 0 {name=l32 sig_type=std_logic lab=BANDB[0]}
C {lab_pin.sym} 20 250 0 1 {name=l33 sig_type=std_logic lab=N0[15:0]}
C {lab_pin.sym} 20 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MP0E[15:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l35 sig_type=std_logic lab=TAP[30:0:2]}
C {lab_pin.sym} 180 220 0 0 {name=l36 sig_type=std_logic lab=BANDT[0]}
C {lab_pin.sym} 220 250 0 1 {name=l37 sig_type=std_logic lab=N0[15:0]}
C {lab_pin.sym} 220 220 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN0O[15:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l39 sig_type=std_logic lab=TAP[31:1:2]}
C {lab_pin.sym} -20 360 0 0 {name=l40 sig_type=std_logic lab=BANDT[0]}
C {lab_pin.sym} 20 390 0 1 {name=l41 sig_type=std_logic lab=N0[15:0]}
C {lab_pin.sym} 20 360 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MP0O[15:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l43 sig_type=std_logic lab=TAP[31:1:2]}
C {lab_pin.sym} 180 360 0 0 {name=l44 sig_type=std_logic lab=BANDB[0]}
C {lab_pin.sym} 220 390 0 1 {name=l45 sig_type=std_logic lab=N0[15:0]}
C {lab_pin.sym} 220 360 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {level 0, BAND[0]} -20 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MN1E[7:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l47 sig_type=std_logic lab=N0[14:0:2]}
C {lab_pin.sym} 380 220 0 0 {name=l48 sig_type=std_logic lab=BANDB[1]}
C {lab_pin.sym} 420 250 0 1 {name=l49 sig_type=std_logic lab=N1[7:0]}
C {lab_pin.sym} 420 220 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MP1E[7:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l51 sig_type=std_logic lab=N0[14:0:2]}
C {lab_pin.sym} 580 220 0 0 {name=l52 sig_type=std_logic lab=BANDT[1]}
C {lab_pin.sym} 620 250 0 1 {name=l53 sig_type=std_logic lab=N1[7:0]}
C {lab_pin.sym} 620 220 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MN1O[7:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l55 sig_type=std_logic lab=N0[15:1:2]}
C {lab_pin.sym} 380 360 0 0 {name=l56 sig_type=std_logic lab=BANDT[1]}
C {lab_pin.sym} 420 390 0 1 {name=l57 sig_type=std_logic lab=N1[7:0]}
C {lab_pin.sym} 420 360 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MP1O[7:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l59 sig_type=std_logic lab=N0[15:1:2]}
C {lab_pin.sym} 580 360 0 0 {name=l60 sig_type=std_logic lab=BANDB[1]}
C {lab_pin.sym} 620 390 0 1 {name=l61 sig_type=std_logic lab=N1[7:0]}
C {lab_pin.sym} 620 360 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {level 1, BAND[1]} 380 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MN2E[3:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l63 sig_type=std_logic lab=N1[6:0:2]}
C {lab_pin.sym} 780 220 0 0 {name=l64 sig_type=std_logic lab=BANDB[2]}
C {lab_pin.sym} 820 250 0 1 {name=l65 sig_type=std_logic lab=N2[3:0]}
C {lab_pin.sym} 820 220 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MP2E[3:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l67 sig_type=std_logic lab=N1[6:0:2]}
C {lab_pin.sym} 980 220 0 0 {name=l68 sig_type=std_logic lab=BANDT[2]}
C {lab_pin.sym} 1020 250 0 1 {name=l69 sig_type=std_logic lab=N2[3:0]}
C {lab_pin.sym} 1020 220 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MN2O[3:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l71 sig_type=std_logic lab=N1[7:1:2]}
C {lab_pin.sym} 780 360 0 0 {name=l72 sig_type=std_logic lab=BANDT[2]}
C {lab_pin.sym} 820 390 0 1 {name=l73 sig_type=std_logic lab=N2[3:0]}
C {lab_pin.sym} 820 360 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MP2O[3:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l75 sig_type=std_logic lab=N1[7:1:2]}
C {lab_pin.sym} 980 360 0 0 {name=l76 sig_type=std_logic lab=BANDB[2]}
C {lab_pin.sym} 1020 390 0 1 {name=l77 sig_type=std_logic lab=N2[3:0]}
C {lab_pin.sym} 1020 360 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {level 2, BAND[2]} 780 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MN3E[1:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l79 sig_type=std_logic lab=N2[2:0:2]}
C {lab_pin.sym} 1180 220 0 0 {name=l80 sig_type=std_logic lab=BANDB[3]}
C {lab_pin.sym} 1220 250 0 1 {name=l81 sig_type=std_logic lab=N3[1:0]}
C {lab_pin.sym} 1220 220 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MP3E[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l83 sig_type=std_logic lab=N2[2:0:2]}
C {lab_pin.sym} 1380 220 0 0 {name=l84 sig_type=std_logic lab=BANDT[3]}
C {lab_pin.sym} 1420 250 0 1 {name=l85 sig_type=std_logic lab=N3[1:0]}
C {lab_pin.sym} 1420 220 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MN3O[1:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l87 sig_type=std_logic lab=N2[3:1:2]}
C {lab_pin.sym} 1180 360 0 0 {name=l88 sig_type=std_logic lab=BANDT[3]}
C {lab_pin.sym} 1220 390 0 1 {name=l89 sig_type=std_logic lab=N3[1:0]}
C {lab_pin.sym} 1220 360 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MP3O[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l91 sig_type=std_logic lab=N2[3:1:2]}
C {lab_pin.sym} 1380 360 0 0 {name=l92 sig_type=std_logic lab=BANDB[3]}
C {lab_pin.sym} 1420 390 0 1 {name=l93 sig_type=std_logic lab=N3[1:0]}
C {lab_pin.sym} 1420 360 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {level 3, BAND[3]} 1180 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MN4E l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l95 sig_type=std_logic lab=N3[0]}
C {lab_pin.sym} 1580 220 0 0 {name=l96 sig_type=std_logic lab=BANDB[4]}
C {lab_pin.sym} 1620 250 0 1 {name=l97 sig_type=std_logic lab=TREE}
C {lab_pin.sym} 1620 220 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MP4E l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l99 sig_type=std_logic lab=N3[0]}
C {lab_pin.sym} 1780 220 0 0 {name=l100 sig_type=std_logic lab=BANDT[4]}
C {lab_pin.sym} 1820 250 0 1 {name=l101 sig_type=std_logic lab=TREE}
C {lab_pin.sym} 1820 220 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MN4O l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l103 sig_type=std_logic lab=N3[1]}
C {lab_pin.sym} 1580 360 0 0 {name=l104 sig_type=std_logic lab=BANDT[4]}
C {lab_pin.sym} 1620 390 0 1 {name=l105 sig_type=std_logic lab=TREE}
C {lab_pin.sym} 1620 360 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=MP4O l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l107 sig_type=std_logic lab=N3[1]}
C {lab_pin.sym} 1780 360 0 0 {name=l108 sig_type=std_logic lab=BANDB[4]}
C {lab_pin.sym} 1820 390 0 1 {name=l109 sig_type=std_logic lab=TREE}
C {lab_pin.sym} 1820 360 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {level 4, BAND[4]} 1580 420 0 0 0.2 0.2 {}


T {COARSE-BUS FILTER} 700 -400 0 0 0.3 0.3 {}
T {In the fine range the tap reaches VC through 500 k and 60 pF. Above the corner the filter's own noise at VC is
sqrt(4kT/R)/(2 pi f C), 0.5 nV/rtHz at 1 MHz, and every source ahead of RF is filtered too. The time constant is
30 us at tt and about 45 us at slow.} 700 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -200 0 0 {name=RF w=0.5u l=180u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l200 sig_type=std_logic lab=FILT}
C {lab_pin.sym} 800 -170 0 0 {name=l201 sig_type=std_logic lab=VC}
T {about 500 k} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CF[3:0] model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l202 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1000 -170 0 0 {name=l203 sig_type=std_logic lab=FILT_BOTTOM}
T {4 x 15 pF} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MCF l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l204 sig_type=std_logic lab=FILT_BOTTOM}
C {lab_pin.sym} 1180 -200 0 0 {name=l205 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1220 -170 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {The capacitor is switched at its ground side, so VTUNE sees only this drain in the wide range.
Its noise appears at VC almost whole in the fine range, which is why it is 40 um (about 15 ohm).} 1140 -150 0 0 0.2 0.2 {}

T {VTUNE DECOUPLING} 700 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CVT model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l208 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 800 130 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {0.2 pF common-mode return of the fine gates' bias resistors} 740 150 0 0 0.2 0.2 {}
