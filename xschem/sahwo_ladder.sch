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
T {VBN is not used: the reference biases itself.} -600 -140 0 0 0.2 0.2 {}

T {REFERENCE} -300 -400 0 0 0.3 0.3 {}
C {xschem/sahwo_ref.sym} -160 -260 0 0 {name=xref}
C {lab_pin.sym} -260 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -280 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -300 0 1 {name=l3 sig_type=std_logic lab=T[31]}
C {lab_pin.sym} -60 -280 0 1 {name=l4 sig_type=std_logic lab=VOB}
C {lab_pin.sym} -60 -260 0 1 {name=l5 sig_type=std_logic lab=VOM}
T {two branch currents into the string, and the varactor offsets VOB and VOM} -260 -200 0 0 0.2 0.2 {}

T {BAND STRING} 200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RS[30:0] w=2u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l6 sig_type=std_logic lab=T[31:1]}
C {lab_pin.sym} 300 -270 0 0 {name=l7 sig_type=std_logic lab=T[30:0]}
T {500 ohm: one band code, 12 mV at 24 uA} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RB w=2u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l8 sig_type=std_logic lab=T[0]}
C {lab_pin.sym} 500 -270 0 0 {name=l9 sig_type=std_logic lab=REPLICA}
T {5.2 k: T[0] at 0.37 V at 27 C,
so the search lands near code 16 at tt} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MT l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l10 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 680 -300 0 0 {name=l11 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 720 -270 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {The varactors' length at 0.1 uA a square, so the taps follow the lv threshold
(T[0] +0.10 V at slow and -0.09 V at fast) with the same step at every corner.
Two branch currents keep T[0] near 6 kohm, as in the first ladder, so the coarse bus settles as fast.} 620 -230 0 0 0.2 0.2 {}
