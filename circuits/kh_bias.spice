.subckt kh_bias IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD VSS

* REFERENCE DIODE
* eight units of 0.3/4 um: 12.5 nA a unit at 27 C, subthreshold; long to hold DIBL error down.
* Four times the area that the currents need, because the zone core's criteria move by about
* 0.4 C for every percent of IZONE error.
XMREF1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF2 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF3 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF4 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF5 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF6 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF7 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMREF8 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
CWBIAS IREF VSS 20f                                  ; bias line wire, estimated

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; minimum, drives four switch gates
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LEG A, ALWAYS ON WHILE POWERED
XMA1 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u   ; sixteen units, 2 x IREF
XMA2 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA3 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA4 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA5 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA6 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA7 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA8 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA9 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA10 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA11 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA12 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA13 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA14 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA15 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMA16 DA IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSA IOTA PDB DA VSS sg13_lv_nmos w=0.5u l=0.13u      ; drain switch, opens in power-down

* LEG B
XMB1 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u   ; sixteen units, equal to leg A
XMB2 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB3 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB4 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB5 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB6 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB7 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB8 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB9 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB10 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB11 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB12 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB13 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB14 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB15 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMB16 DB IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSBON IOTA B_ON DB VSS sg13_lv_nmos w=0.5u l=0.13u
XSBDUMP VDD B_DUMP DB VSS sg13_lv_nmos w=0.5u l=0.13u ; dump keeps the drain near its working level

* LEG C
XMC1 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u   ; 64 units, 8 x IREF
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
XMC17 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC18 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC19 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC20 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC21 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC22 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC23 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC24 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC25 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC26 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC27 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC28 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC29 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC30 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC31 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC32 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC33 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC34 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC35 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC36 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC37 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC38 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC39 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC40 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC41 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC42 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC43 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC44 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC45 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC46 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC47 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC48 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC49 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC50 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC51 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC52 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC53 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC54 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC55 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC56 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC57 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC58 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC59 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC60 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC61 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC62 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC63 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMC64 DC IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSCON IOTA C_ON DC VSS sg13_lv_nmos w=1u l=0.13u     ; four times leg B's current
XSCDUMP VDD C_DUMP DC VSS sg13_lv_nmos w=1u l=0.13u

* ZONE CORE CURRENT
XMZ1 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u   ; eight units, 1 x IREF
XMZ2 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ3 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ4 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ5 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ6 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ7 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XMZ8 DZ IREF VSS VSS sg13_lv_nmos w=0.3u l=4u
XSZ IZONE PDB DZ VSS sg13_lv_nmos w=0.5u l=0.13u
.ends kh_bias
