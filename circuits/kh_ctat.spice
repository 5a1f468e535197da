.subckt kh_ctat IBIAS VCTAT TEST_LO TEST_HI PRECHARGE PD VDD VSS

* POWER-DOWN AND TEST CONTROL
XPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u        ; long to cut leakage
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOP TLB TEST_LO VDD VDD sg13_lv_pmos w=0.3u l=2u   ; long, since it leaks in power-down
XLON TLB TEST_LO VSS VSS sg13_lv_nmos w=0.15u l=2u

* INPUT DIODE
XMD1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u ; 4 units, weak inversion, takes IZONE
XMD2 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMD3 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMD4 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XPU IBIAS PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; gate line to VDD in power-down

* WAKE AID
* For the first two cycles after PD falls the controller pulls the gate line down through a few uA, so
* every copy runs far above IZONE and the line, VCTAT and VDET start from near their working levels.
XWAKE IBIAS PRECHARGE VSS VSS sg13_lv_nmos w=0.3u l=1u   ; long, caps the pull at a few uA

* CTAT UNITS
* One unit stays on in every mode, the rest are switched at their drains so the gate line load never changes.
* Fourteen units in normal mode; TEST_HI keeps three (1/4.7) and TEST_LO adds 45 (59/14 = 4.2). These ratios
* shift VCTAT by the simulated net slope times 17 and 28 C, so the 27 C searches land on the design points.
XMU1 VCTAT IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; units kept in TEST_HI
XMU2 VCTAT IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU3 VCTAT IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU4 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; units dropped in TEST_HI
XMU5 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU6 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU7 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU8 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU9 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU10 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU11 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU12 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU13 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU14 DR IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XMU15 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u   ; 5 units each, added in TEST_LO
XMU16 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU17 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU18 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU19 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU20 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU21 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU22 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XMU23 DL IBIAS VDD VDD sg13_lv_pmos w=3u l=4u
XSR VCTAT TEST_HI DR VDD sg13_lv_pmos w=0.5u l=0.13u   ; off in TEST_HI
XSL VCTAT TLB DL VDD sg13_lv_pmos w=0.5u l=0.13u       ; on in TEST_LO

* CTAT DIODE
* VCTAT is pulled to VSS in power-down. Held at VDD it would leak about 0.5 uA through the inverter gates at 85 C.
* One instance of eight emitters, drawn as eight single-emitter units. The kit draws one 10 % area
* error for an instance whatever its Nx, which overstates the mismatch of eight units by sqrt(8);
* eight single-emitter instances doubled the criteria testbench's run time.
XQ VCTAT VCTAT VSS VSS npn13G2 Nx=8 selft=0   ; emitter count sets VCTAT near 0.55 V at 10 C
XPDC VCTAT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; npn at zero bias in power-down
.ends kh_ctat
