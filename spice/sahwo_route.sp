* Sahwo LO route and open-end stub for the testbench
* These are estimated wire loads, not kit devices, so their R, L and C are ideal.

* PER-MICRON FIGURES OF TOPMETAL2
* Capacitance: Magic's extraction with the kit's tech (ihp-sg13g2.magicrc, nominal style ngspice())
* of a 1000 um pair, in aF/um. The high and low capacitance styles move it by +7% and -7%.
*   4 um lines 4 um apart: 49.4 to substrate, 38.6 between the lines
*   2 um lines 4 um apart: 42.8 to substrate, 38.6 between the lines
* Resistance: 11 mohm/sq and 3.0 um thickness (libs.tech/parasitics/itf/sg13g2_typ.itf, Magic's nominal
* resist rule). The skin depth at 24 GHz is then 0.59 um, so a 4 um by 3 um line carries the current
* in 6.9 um2 instead of 12 um2 and has 1.75 times its DC resistance, 4.8 mohm/um.
* Inductance: Grover's partial self and mutual inductance of rectangular bars 3 um thick, so the
* differential mode sees Lself - M, about 0.32 pH/um per line for the 4 um pair.

* LO ROUTE
* Two pairs leave the LO pins side by side, one to the mixer's LO port and one to the divider's clock
* input. The lengths stand for an assumed floorplan and are set where the route is placed.
.subckt sahwo_route LOP LON MIXER_P MIXER_N CLOCK_P CLOCK_N VSS mixer_length=250 divider_length=150
xmixer LOP LON MIXER_P MIXER_N VSS sahwo_pair length={mixer_length}
xdivider LOP LON CLOCK_P CLOCK_N VSS sahwo_pair length={divider_length}
.ends sahwo_route

* One 4 um pair, 4 um apart, in five sections: each 50 um or less at 250 um, under 1/100 of a
* wavelength at 24 GHz.
.subckt sahwo_pair AP AN BP BN VSS length=250
.param width = 4
.param pitch = 8                          ; centre to centre
.param thickness = 3
.param r_per_um = 4.8m
.param c_sub_per_um = 49.4e-18
.param c_pair_per_um = 38.6e-18
.param mu = 1.2566e-12                    ; H/um
.param l_self = 'mu*length/(2*3.14159265)*(ln(2*length/(width+thickness)) + 0.5 + 0.2235*(width+thickness)/length)'
.param mutual = 'mu*length/(2*3.14159265)*(ln(length/pitch + sqrt(1 + (length/pitch)*(length/pitch))) - sqrt(1 + (pitch/length)*(pitch/length)) + pitch/length)'
.param coupling = 'mutual/l_self'
.param rsec = 'r_per_um*length/5'
.param lsec = 'l_self/5'
.param csec = 'c_sub_per_um*length/5'
.param cpsec = 'c_pair_per_um*length/5'

* SERIES BRANCHES
RP1 AP  PR1 {rsec}
LP1 PR1 P1  {lsec}
RP2 P1  PR2 {rsec}
LP2 PR2 P2  {lsec}
RP3 P2  PR3 {rsec}
LP3 PR3 P3  {lsec}
RP4 P3  PR4 {rsec}
LP4 PR4 P4  {lsec}
RP5 P4  PR5 {rsec}
LP5 PR5 BP  {lsec}

RN1 AN  NR1 {rsec}
LN1 NR1 N1  {lsec}
RN2 N1  NR2 {rsec}
LN2 NR2 N2  {lsec}
RN3 N2  NR3 {rsec}
LN3 NR3 N3  {lsec}
RN4 N3  NR4 {rsec}
LN4 NR4 N4  {lsec}
RN5 N4  NR5 {rsec}
LN5 NR5 BN  {lsec}

K1 LP1 LN1 {coupling}
K2 LP2 LN2 {coupling}
K3 LP3 LN3 {coupling}
K4 LP4 LN4 {coupling}
K5 LP5 LN5 {coupling}

* SHUNT CAPACITANCE
* Half a section at each end, a whole one at each inner node
CPA AP VSS {csec/2}
CP1 P1 VSS {csec}
CP2 P2 VSS {csec}
CP3 P3 VSS {csec}
CP4 P4 VSS {csec}
CPB BP VSS {csec/2}
CNA AN VSS {csec/2}
CN1 N1 VSS {csec}
CN2 N2 VSS {csec}
CN3 N3 VSS {csec}
CN4 N4 VSS {csec}
CNB BN VSS {csec/2}
CA AP AN {cpsec/2}
C1 P1 N1 {cpsec}
C2 P2 N2 {cpsec}
C3 P3 N3 {cpsec}
C4 P4 N4 {cpsec}
CB BP BN {cpsec/2}
.ends sahwo_pair

* OPEN-END STUB
* The follower gates hang on the line's open end through a 2 um TopMetal2 pair, 4 um apart, down
* the via stack to the gates. Its 25 um are short against the wavelength, so only its capacitance counts.
.subckt sahwo_stub P N VSS length=25
C1 P VSS {42.8e-18*length}
C2 N VSS {42.8e-18*length}
C3 P N {38.6e-18*length}
.ends sahwo_stub
