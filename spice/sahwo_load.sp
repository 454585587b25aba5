* Sahwo LO load for the testbench

.subckt sahwo_load MIXER_P MIXER_N CLOCK_P CLOCK_N VDD VSS

* MIXER LO COUPLING
* The LO is AC-coupled because the follower output sits near 0.4 V, below
* what the quad and its transconductor need as a stack.
* 216 fF, passes 91 % of the LO to the quad gates
XC1 MIXER_P quad_gate_p cap_cmim w=12u l=12u m=1
XC2 MIXER_N quad_gate_n cap_cmim w=12u l=12u m=1
* 5.3 k gate feeds, corner far below the LO
XR1 quad_bias quad_gate_p VSS rppd w=0.5u l=10u m=1 b=0
XR2 quad_bias quad_gate_n VSS rppd w=0.5u l=10u m=1 b=0

* MIXER SWITCHING QUAD
* 0.25 mA each, 31 uA/um like the transconductor
XM1 if_p quad_gate_p quad_source_p VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 if_n quad_gate_n quad_source_p VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 if_n quad_gate_p quad_source_n VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM4 if_p quad_gate_n quad_source_n VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
* 660 ohm IF loads, 0.32 V drop at 0.49 mA
XR3 VDD if_p VSS rppd w=1u l=2.3u m=1 b=0
XR4 VDD if_n VSS rppd w=1u l=2.3u m=1 b=0

* MIXER TRANSCONDUCTOR
* 0.5 mA each at tt, 8x the bias diode
XM5 quad_source_p gm_bias VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XM6 quad_source_n gm_bias VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1

* MIXER BIAS
* 3.4 k sets about 75 uA in the bias branch
XR5 VDD quad_bias VSS rppd w=1u l=13u m=1 b=0
* 3.7 k lifts the quad gates 0.28 V above the diode, the transconductor headroom
XR6 quad_bias gm_bias VSS rppd w=1u l=14u m=1 b=0
* one eighth of a transconductor device
XM7 gm_bias gm_bias VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DIVIDER CLOCK COUPLING
* 96 fF, passes 89 % of the LO to the clock gates
XC3 CLOCK_P clock_gate_p cap_cmim w=8u l=8u m=1
XC4 CLOCK_N clock_gate_n cap_cmim w=8u l=8u m=1
* 5.3 k gate feeds
XR7 clock_bias clock_gate_p VSS rppd w=0.5u l=10u m=1 b=0
XR8 clock_bias clock_gate_n VSS rppd w=0.5u l=10u m=1 b=0

* DIVIDER CLOCK PAIR
* 0.45 mA each, clock devices of the input latch
XM8 clock_drain_p clock_gate_p clock_tail VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM9 clock_drain_n clock_gate_n clock_tail VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
* 460 ohm, stand for the latch pairs
XR9 VDD clock_drain_p VSS rppd w=1u l=1.5u m=1 b=0
XR10 VDD clock_drain_n VSS rppd w=1u l=1.5u m=1 b=0
* 0.9 mA at tt, 16x the bias diode
XM10 clock_tail tail_bias VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 m=1

* DIVIDER BIAS
* 2.4 k sets about 70 uA in the bias branch
XR11 VDD clock_bias VSS rppd w=1u l=9u m=1 b=0
* 5.2 k lifts the clock gates 0.37 V above the diode, the tail headroom
XR12 clock_bias tail_bias VSS rppd w=1u l=20u m=1 b=0
* one sixteenth of the tail
XM11 tail_bias tail_bias VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ends sahwo_load
