v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -280 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -110 0 0 {name=p2 lab=VSS}
C {opin.sym} -240 -80 0 0 {name=p3 lab=T[67:1]}

T {STRING} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R[67:0]
w=20e-6
l=0.635e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD,T[67:1]}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=T[67:1],VSS}
T {11.76 ohm per segment, 800 ohm string
w=20u l=0.635u: 8.25 ohm body plus 3.5 ohm heads
body tied to VSS, the macro substrate} -60 60 0 0 0.2 0.2 {}

T {DECOUPLING} 240 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C[15:0]
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=T[64:4:4]}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 pF on every fourth tap
filters ladder noise into the varactor bias} 240 60 0 0 0.2 0.2 {}
