.subckt kh_ota VINP VINN VOUT IB PD VDD VSS

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BIAS INPUT
XMIB IB IB VDD VDD sg13_lv_pmos w=4u l=2u ng=4          ; IB sinks through this diode
XMTAIL TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u ng=8      ; 2 x IB
XMFN NCAS IB VDD VDD sg13_lv_pmos w=1u l=2u
XMFAB NAB IB VDD VDD sg13_lv_pmos w=1u l=2u

* NMOS CASCODE BIAS
XMNCD NCAS NCAS NSD VSS sg13_lv_nmos w=8u l=1u ng=4     ; wide, so the fold nodes sit about 0.1 V below the sink VGS
XMNSD NSD NSD VSS VSS sg13_lv_nmos w=0.3u l=7.2u

* TOP SOURCE AND PMOS CASCODE BIAS
XMSPT PT NSD VSS VSS sg13_lv_nmos w=0.3u l=7.2u
XMPTD PT PT STR VDD sg13_lv_pmos w=1u l=2u
XMRPT STR VSS VDD VDD sg13_lv_pmos w=0.3u l=15u
XMSPC PCAS NSD VSS VSS sg13_lv_nmos w=0.3u l=7.2u
XMPCD PCAS PCAS PCR VDD sg13_lv_pmos w=0.3u l=4u
XMRPC PCR VSS VDD VDD sg13_lv_pmos w=0.3u l=15u

* CLASS-AB BIAS
XMND1A NABM NABM ND1 VSS sg13_lv_nmos w=0.15u l=0.5u    ; short segments keep the halo VT of XMON
XMND1B ND1 NABM ND2 VSS sg13_lv_nmos w=0.15u l=0.5u
XMND1C ND2 NABM ND3 VSS sg13_lv_nmos w=0.15u l=0.5u
XMND1D ND3 NABM VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMND2 NAB NAB NABM VSS sg13_lv_nmos w=2u l=1u
XMSAB PAB NSD VSS VSS sg13_lv_nmos w=0.3u l=7.2u
XMPD1 PABM PABM VDD VDD sg13_lv_pmos w=0.5u l=4u
XMPD2 PAB PAB PABM VDD sg13_lv_pmos w=4u l=1u

* INPUT PAIR
* Bulk at VDD: the body effect lifts the tail at VIN = 0.1 V and leaves the pair VSD room at fast/85 C.
XMINP X2 VINP TAIL VDD sg13_lv_pmos w=10u l=1u ng=4
XMINN X1 VINN TAIL VDD sg13_lv_pmos w=10u l=1u ng=4

* FOLDING MIRROR
XMS1 X1 A1 VSS VSS sg13_lv_nmos w=1.5u l=6u
XMS2 X2 A1 VSS VSS sg13_lv_nmos w=1.5u l=6u

* CASCODES
XMC1 A1 NCAS X1 VSS sg13_lv_nmos w=0.3u l=2u
XMC2 B NCAS X2 VSS sg13_lv_nmos w=0.3u l=2u
XMPC1 A1 PCAS Y1 VDD sg13_lv_pmos w=4u l=1u
XMPC2 A PCAS Y2 VDD sg13_lv_pmos w=4u l=1u

* DEGENERATED TOP SOURCES
XMR1 S1 VSS VDD VDD sg13_lv_pmos w=0.3u l=15u           ; triode, about 0.6 MOhm
XMR2 S2 VSS VDD VDD sg13_lv_pmos w=0.3u l=15u
XMT1 Y1 PT S1 VDD sg13_lv_pmos w=1u l=2u
XMT2 Y2 PT S2 VDD sg13_lv_pmos w=1u l=2u

* CLASS-AB CONTROL
XMNAB A NAB B VSS sg13_lv_nmos w=1u l=1u
XMPAB B PAB A VDD sg13_lv_pmos w=2u l=1u

* OUTPUT STAGE
XMOP VOUT A VDD VDD sg13_lv_pmos w=6u l=4u ng=3
XMON VOUT B VSS VSS sg13_lv_nmos w=0.5u l=0.5u       ; short for its halo VT: B stays above the NMOS cascode at fast/85 C

* COMPENSATION
* The zero resistor is a triode copy of XMNAB at its VGS, so it follows 1/gm of the output stage
* in weak inversion; the poly part holds the zero in the left half-plane when the bias is strong.
XCCA VOUT A cap_cmim w=27.03u l=27.03u
XCCB VOUT ZB cap_cmim w=27.03u l=27.03u
XMZB ZB NAB ZR VSS sg13_lv_nmos w=20u l=1u ng=4
XRZF ZR B VSS rhigh w=0.5u l=15u

* SLEW BOOST
* On a falling step the VINP device drives the whole tail into X2, and the mirror sinks only
* the top current there. XMX opens once X2 rises above X1 and returns that excess to the output
* branch through XMBD/XMBO; its current into X1 raises the mirror, which caps the boost at the excess.
XMX BD X2 X1 VSS sg13_lv_nmos w=2u l=0.5u         ; off at X2 = X1; halo VT holds the fast/85 C leak near 2 % of IB
XMBD BD BD VDD VDD sg13_lv_pmos w=2u l=0.5u
XMBO Y2 BD VDD VDD sg13_lv_pmos w=4u l=0.5u       ; 1:2, enters below the cascode to keep A lightly loaded

* POWER-DOWN SWITCHES
XSIB IB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSPT PT PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSA A PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSPAB PAB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSNS NSD PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSA1 A1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSB B PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSNAB NAB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSOUT VOUT PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* WIRE LOAD
CWA A VSS 10f
CWB B VSS 10f
CWX2 X2 VSS 5f
CWOUT VOUT VSS 20f
.ends kh_ota
