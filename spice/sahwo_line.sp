* Sahwo slow-wave coplanar stripline, 20 RLGC sections per conductor pair
* Node k sits k/20 of the length from the open end; section 20 ends on the VDD short.
* The line stands for the drawn S-CPS and is not a kit device, so its R, L, G and C are ideal.
*   Loaded line: L_total 183 pH differential, own capacitance 150 fF differential
*   Q of 15 per section at 24 GHz, split as Q_L = 16 (series R) and Q_C = 240 (shunt G)

.subckt sahwo_line VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10
.param lsec = 4.57p              ; per conductor, 183 pH / 20 sections / 2 conductors
.param rsec = '2*3.14159265*24e9*lsec/16'
.param csec = 7.5f               ; differential, 150 fF / 20
.param rshunt = '240/(2*3.14159265*24e9*csec)'
.param cground = 0.75f           ; each conductor to the shield

* SERIES BRANCHES
RP0  P0  PM0  {rsec}
LP0  PM0 P1   {lsec}
RP1  P1  PM1  {rsec}
LP1  PM1 P2   {lsec}
RP2  P2  PM2  {rsec}
LP2  PM2 P3   {lsec}
RP3  P3  PM3  {rsec}
LP3  PM3 P4   {lsec}
RP4  P4  PM4  {rsec}
LP4  PM4 P5   {lsec}
RP5  P5  PM5  {rsec}
LP5  PM5 P6   {lsec}
RP6  P6  PM6  {rsec}
LP6  PM6 P7   {lsec}
RP7  P7  PM7  {rsec}
LP7  PM7 P8   {lsec}
RP8  P8  PM8  {rsec}
LP8  PM8 P9   {lsec}
RP9  P9  PM9  {rsec}
LP9  PM9 P10  {lsec}
RP10 P10 PM10 {rsec}
LP10 PM10 P11 {lsec}
RP11 P11 PM11 {rsec}
LP11 PM11 P12 {lsec}
RP12 P12 PM12 {rsec}
LP12 PM12 P13 {lsec}
RP13 P13 PM13 {rsec}
LP13 PM13 P14 {lsec}
RP14 P14 PM14 {rsec}
LP14 PM14 P15 {lsec}
RP15 P15 PM15 {rsec}
LP15 PM15 P16 {lsec}
RP16 P16 PM16 {rsec}
LP16 PM16 P17 {lsec}
RP17 P17 PM17 {rsec}
LP17 PM17 P18 {lsec}
RP18 P18 PM18 {rsec}
LP18 PM18 P19 {lsec}
RP19 P19 PM19 {rsec}
LP19 PM19 VDD {lsec}

RN0  N0  NM0  {rsec}
LN0  NM0 N1   {lsec}
RN1  N1  NM1  {rsec}
LN1  NM1 N2   {lsec}
RN2  N2  NM2  {rsec}
LN2  NM2 N3   {lsec}
RN3  N3  NM3  {rsec}
LN3  NM3 N4   {lsec}
RN4  N4  NM4  {rsec}
LN4  NM4 N5   {lsec}
RN5  N5  NM5  {rsec}
LN5  NM5 N6   {lsec}
RN6  N6  NM6  {rsec}
LN6  NM6 N7   {lsec}
RN7  N7  NM7  {rsec}
LN7  NM7 N8   {lsec}
RN8  N8  NM8  {rsec}
LN8  NM8 N9   {lsec}
RN9  N9  NM9  {rsec}
LN9  NM9 N10  {lsec}
RN10 N10 NM10 {rsec}
LN10 NM10 N11 {lsec}
RN11 N11 NM11 {rsec}
LN11 NM11 N12 {lsec}
RN12 N12 NM12 {rsec}
LN12 NM12 N13 {lsec}
RN13 N13 NM13 {rsec}
LN13 NM13 N14 {lsec}
RN14 N14 NM14 {rsec}
LN14 NM14 N15 {lsec}
RN15 N15 NM15 {rsec}
LN15 NM15 N16 {lsec}
RN16 N16 NM16 {rsec}
LN16 NM16 N17 {lsec}
RN17 N17 NM17 {rsec}
LN17 NM17 N18 {lsec}
RN18 N18 NM18 {rsec}
LN18 NM18 N19 {lsec}
RN19 N19 NM19 {rsec}
LN19 NM19 VDD {lsec}

* SHUNT BRANCHES
* The open end carries half a section.
CD0  P0  N0  {csec/2}
RG0  P0  N0  {rshunt*2}
CD1  P1  N1  {csec}
RG1  P1  N1  {rshunt}
CD2  P2  N2  {csec}
RG2  P2  N2  {rshunt}
CD3  P3  N3  {csec}
RG3  P3  N3  {rshunt}
CD4  P4  N4  {csec}
RG4  P4  N4  {rshunt}
CD5  P5  N5  {csec}
RG5  P5  N5  {rshunt}
CD6  P6  N6  {csec}
RG6  P6  N6  {rshunt}
CD7  P7  N7  {csec}
RG7  P7  N7  {rshunt}
CD8  P8  N8  {csec}
RG8  P8  N8  {rshunt}
CD9  P9  N9  {csec}
RG9  P9  N9  {rshunt}
CD10 P10 N10 {csec}
RG10 P10 N10 {rshunt}
CD11 P11 N11 {csec}
RG11 P11 N11 {rshunt}
CD12 P12 N12 {csec}
RG12 P12 N12 {rshunt}
CD13 P13 N13 {csec}
RG13 P13 N13 {rshunt}
CD14 P14 N14 {csec}
RG14 P14 N14 {rshunt}
CD15 P15 N15 {csec}
RG15 P15 N15 {rshunt}
CD16 P16 N16 {csec}
RG16 P16 N16 {rshunt}
CD17 P17 N17 {csec}
RG17 P17 N17 {rshunt}
CD18 P18 N18 {csec}
RG18 P18 N18 {rshunt}
CD19 P19 N19 {csec}
RG19 P19 N19 {rshunt}

* CONDUCTORS TO SHIELD
CGP0 P0 VSS {cground/2}
CGN0 N0 VSS {cground/2}
CGP1 P1 VSS {cground}
CGN1 N1 VSS {cground}
CGP2 P2 VSS {cground}
CGN2 N2 VSS {cground}
CGP3 P3 VSS {cground}
CGN3 N3 VSS {cground}
CGP4 P4 VSS {cground}
CGN4 N4 VSS {cground}
CGP5 P5 VSS {cground}
CGN5 N5 VSS {cground}
CGP6 P6 VSS {cground}
CGN6 N6 VSS {cground}
CGP7 P7 VSS {cground}
CGN7 N7 VSS {cground}
CGP8 P8 VSS {cground}
CGN8 N8 VSS {cground}
CGP9 P9 VSS {cground}
CGN9 N9 VSS {cground}
CGP10 P10 VSS {cground}
CGN10 N10 VSS {cground}
CGP11 P11 VSS {cground}
CGN11 N11 VSS {cground}
CGP12 P12 VSS {cground}
CGN12 N12 VSS {cground}
CGP13 P13 VSS {cground}
CGN13 N13 VSS {cground}
CGP14 P14 VSS {cground}
CGN14 N14 VSS {cground}
CGP15 P15 VSS {cground}
CGN15 N15 VSS {cground}
CGP16 P16 VSS {cground}
CGN16 N16 VSS {cground}
CGP17 P17 VSS {cground}
CGN17 N17 VSS {cground}
CGP18 P18 VSS {cground}
CGN18 N18 VSS {cground}
CGP19 P19 VSS {cground}
CGN19 N19 VSS {cground}
.ends sahwo_line
