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
w=26u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {26u: 10 mV less VGS at slow gives the sinks their drain margin, for 1.7 fF more per side on the line's open end} 60 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2
l=0.13u
w=26u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as M1} 460 -260 0 0 0.15 0.15 {}
T {SINKS} -40 -130 0 0 0.3 0.3 {}
T {The sinks sit straight under the followers, so their drains get only VDD less the follower's VGS,
0.24 V at slow and -40 C. At L = 0.13u and 25 uA/um their saturation voltage is 0.19 V there and 0.22 V
at 85 C, where L = 0.26u at 50 uA/um had 0.23 and 0.29 V. Wider sinks would lower it further, but their
drain capacitance slows the pull-down that sets the swing at slow and 85 C.} -40 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5
l=0.13u
w=70u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {35 fingers of MD, 1.75 mA; 1.74 to 2.2 mA over corners at rest} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M6
l=0.13u
w=70u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as M5} 460 -20 0 0 0.15 0.15 {}
T {SINK BIAS} 800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MR
l=0.5u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {two 50 uA units of the bias mirror} 860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MEN
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {EN switch of the reference, 45 mV drop at slow} 860 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPD
l=0.5u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {100 uA at 0.66 V source-gate at slow, leaves MR 0.38 V} 860 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPS
l=0.5u
w=10u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of MPD, 50 uA into the replica} 1260 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {one sink finger. Its drain sits at the replica follower's source, the sinks' own drain level, so
DIBL at L = 0.13u does not move the ratio. A plain diode held it at 0.70 V and gave 1.9 instead of 2.5 mA at slow.} 1260 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MF
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {replica follower, M1 scaled by 1/35 with its gate at VDD like the line's DC level} 1260 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -90 2 0 {name=l53 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1180 -60 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -60 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -30 2 0 {name=l56 sig_type=std_logic lab=replica_source}
T {ENABLE} 1600 -320 0 0 0.3 0.3 {}
T {EN low stops the reference, lifts the mirror gate to VDD and grounds the sink gates,
so the buffer draws only leakage. The outputs then float up towards VDD (0.86 V at slow).} 1600 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {minimum inverter for the two pull gates} 1660 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MIN for a balanced edge} 1660 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -120 0 0 {name=MPU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {pull-up of the mirror gate} 2060 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MPDN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pull-down of the sink gates} 2060 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -200 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -170 2 0 {name=l4 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 420 -230 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -200 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -170 2 0 {name=l8 sig_type=std_logic lab=LON}
C {lab_pin.sym} 20 10 2 0 {name=l9 sig_type=std_logic lab=LOP}
C {lab_pin.sym} -20 40 0 0 {name=l10 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 40 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 10 2 0 {name=l13 sig_type=std_logic lab=LON}
C {lab_pin.sym} 380 40 0 0 {name=l14 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 420 40 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 70 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 170 2 0 {name=l17 sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 200 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 230 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 2 0 {name=l21 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 780 60 0 0 {name=l22 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 820 60 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 90 2 0 {name=l24 sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 820 -230 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 820 -200 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 2 0 {name=l28 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1220 -230 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1220 -200 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -170 2 0 {name=l32 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1220 30 2 0 {name=l33 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 1180 60 0 0 {name=l34 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1220 60 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 90 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -30 2 0 {name=l37 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 0 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 30 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -150 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -120 0 0 {name=l42 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 -120 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -90 2 0 {name=l44 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2020 -150 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -120 0 0 {name=l46 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 -120 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -90 2 0 {name=l48 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2020 30 2 0 {name=l49 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1980 60 0 0 {name=l50 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2020 60 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 90 2 0 {name=l52 sig_type=std_logic lab=VSS}
