Sahwo mode check, start from the third quarter-wave mode
.param vt=0.6 wide=1 code=16
.include harness.sp
VENB enb 0 0

* Third-mode standing wave, 0.5 V per side, sin(3 pi x / 2) with x measured from the short
.ic
+ v(xdut.p0)={vdd-0.500} v(xdut.n0)={vdd+0.500}
+ v(xdut.p1)={vdd-0.486} v(xdut.n1)={vdd+0.486}
+ v(xdut.p2)={vdd-0.446} v(xdut.n2)={vdd+0.446}
+ v(xdut.p3)={vdd-0.380} v(xdut.n3)={vdd+0.380}
+ v(xdut.p4)={vdd-0.294} v(xdut.n4)={vdd+0.294}
+ v(xdut.p5)={vdd-0.191} v(xdut.n5)={vdd+0.191}
+ v(xdut.p6)={vdd-0.078} v(xdut.n6)={vdd+0.078}
+ v(xdut.p7)={vdd+0.039} v(xdut.n7)={vdd-0.039}
+ v(xdut.p8)={vdd+0.155} v(xdut.n8)={vdd-0.155}
+ v(xdut.p9)={vdd+0.261} v(xdut.n9)={vdd-0.261}
+ v(xdut.p10)={vdd+0.354} v(xdut.n10)={vdd-0.354}
+ v(xdut.xline.p11)={vdd+0.426} v(xdut.xline.n11)={vdd-0.426}
+ v(xdut.xline.p12)={vdd+0.476} v(xdut.xline.n12)={vdd-0.476}
+ v(xdut.xline.p13)={vdd+0.498} v(xdut.xline.n13)={vdd-0.498}
+ v(xdut.xline.p14)={vdd+0.494} v(xdut.xline.n14)={vdd-0.494}
+ v(xdut.xline.p15)={vdd+0.462} v(xdut.xline.n15)={vdd-0.462}
+ v(xdut.xline.p16)={vdd+0.405} v(xdut.xline.n16)={vdd-0.405}
+ v(xdut.xline.p17)={vdd+0.325} v(xdut.xline.n17)={vdd-0.325}
+ v(xdut.xline.p18)={vdd+0.227} v(xdut.xline.n18)={vdd-0.227}
+ v(xdut.xline.p19)={vdd+0.117} v(xdut.xline.n19)={vdd-0.117}

* Telling 24 GHz from the third mode needs no 1 MHz accuracy, so a looser reltol halves the steps.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 15n 0 1p
wrdata mode.txt v(lop) v(lon) v(xdut.p0) v(xdut.n0)
.endc
.end
