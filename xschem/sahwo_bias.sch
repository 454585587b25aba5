v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -180 0 0 {name=p4 lab=VBN}
T {REFERENCE} -60 -280 0 0 0.3 0.3 {}
T {A cascode would need its gate above the IREF pin, and the pin may not rise past 0.78 V at the slow corner.
The reference drain is set by the IR drop in R1 instead, which needs only the input current.} -60 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1
w=1e-6
l=13.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {3.6 k, 100 uA drops 0.36 V so M1 drain sits at 0.35 V like the tails} 20 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=reference_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {two unit fingers, 50 uA each} 60 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {GATE LINE} 240 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R2
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {about 200 ohm, joins the pin to the line and keeps settling fast} 320 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -130 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 -70 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
T {about 2 pF decoupling} 520 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -130 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 -70 0 0 {name=l10 sig_type=std_logic lab=VSS}
