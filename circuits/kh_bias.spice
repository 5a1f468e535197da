.subckt kh_bias IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD VSS

* REFERENCE DIODE
* eight units of 0.3/4 um: 12.5 nA a unit at 27 C, subthreshold; long to hold DIBL error down.
* Four times the area that the currents need, because the zone core's criteria move by about
* 0.4 C for every percent of IZONE error.
* Each mirror group is one kit instance of m units. The kit draws its mismatch with a sigma of
* 1/sqrt(m W L), as for m separate units, and the simulator evaluates one device instead of m.
XMREF IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u m=8
CWBIAS IREF VSS 20f                                  ; bias line wire, estimated

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; minimum, drives four switch gates
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LEG A, ALWAYS ON WHILE POWERED
XMA DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u m=16   ; sixteen units, 2 x IREF
XSA IOTA PDB DA VSS sg13_lv_nmos w=0.5u l=0.13u      ; drain switch, opens in power-down

* LEG B
XMB DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u m=16   ; sixteen units, equal to leg A
XSBON IOTA B_ON DB VSS sg13_lv_nmos w=0.5u l=0.13u
XSBDUMP VDD B_DUMP DB VSS sg13_lv_nmos w=0.5u l=0.13u ; brings the drain up before the leg is steered back

* LEG C
XMC DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u m=64   ; 64 units, 8 x IREF
XSCON IOTA C_ON DC VSS sg13_lv_nmos w=1u l=0.13u     ; four times leg B's current
XSCDUMP VDD C_DUMP DC VSS sg13_lv_nmos w=1u l=0.13u

* ZONE CORE CURRENT
XMZ DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u m=8   ; eight units, 1 x IREF
XSZ IZONE PDB DZ VSS sg13_lv_nmos w=0.5u l=0.13u
.ends kh_bias
