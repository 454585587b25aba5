v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=LOP}
C {opin.sym} -400 -240 0 0 {name=p6 lab=LON}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=ENI}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VBN}
T {FOLLOWERS} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {24u for 1 Vpp at tt into the load (12u gives 0.75 Vpp), Cin 22 fF per side} 60 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -200 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -170 2 0 {name=l4 sig_type=std_logic lab=LOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -200 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -170 2 0 {name=l8 sig_type=std_logic lab=LON}
T {ENABLE SWITCHES} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {same switch as the core tails} 60 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=LOP}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l12 sig_type=std_logic lab=sink_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l13 sig_type=std_logic lab=LON}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 2 0 {name=l16 sig_type=std_logic lab=sink_n}
T {SINKS} -40 120 0 0 0.3 0.3 {}
T {The follower leaves the sink 0.23 V at tt and 0.12 V at the slow corner, below saturation.
The sinks then carry 2.2 mA and 1.6 mA instead of 2.5 mA.} 60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5
l=0.5u
w=50u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2.5 mA, 50 fingers of the 50 uA unit} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6
l=0.5u
w=50u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 2 0 {name=l21 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 200 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 230 2 0 {name=l24 sig_type=std_logic lab=VSS}
