.subckt kh_bias IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD VSS

* REFERENCE DIODE
* two units of 0.3/4 um: 50 nA a unit at 27 C, subthreshold; long to hold DIBL error down
XMREF1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF2 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
CWBIAS IREF VSS 20f                                  ; bias line wire, estimated

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; minimum, drives four switch gates
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LEG A, ALWAYS ON WHILE POWERED
XMA1 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u      ; four units, 2 x IREF
XMA2 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA3 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA4 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSA IOTA PDB DA VSS sg13_lv_nmos w=0.5u l=0.13u      ; drain switch, opens in power-down

* LEG B
XMB1 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u      ; four units, equal to leg A
XMB2 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB3 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB4 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSBON IOTA B_ON DB VSS sg13_lv_nmos w=0.5u l=0.13u
XSBDUMP VDD B_DUMP DB VSS sg13_lv_nmos w=0.5u l=0.13u ; dump keeps the drain near its working level

* LEG C
XMC1 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u      ; sixteen units, 8 x IREF
XMC2 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC3 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC4 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC5 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC6 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC7 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC8 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC9 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC10 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC11 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC12 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC13 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC14 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC15 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC16 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSCON IOTA C_ON DC VSS sg13_lv_nmos w=1u l=0.13u     ; four times leg B's current
XSCDUMP VDD C_DUMP DC VSS sg13_lv_nmos w=1u l=0.13u

* ZONE CORE CURRENT
XMZ1 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u      ; two units, 1 x IREF
XMZ2 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSZ IZONE PDB DZ VSS sg13_lv_nmos w=0.5u l=0.13u
.ends kh_bias
