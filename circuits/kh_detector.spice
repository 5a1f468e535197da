.subckt kh_detector VCTAT IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 WARM HOT PD VDD VSS

* POWER-DOWN
XTDH VDT PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u   ; trim decode supply, off in power-down

* DETECTOR RAIL
XMS1 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u   ; IZONE copy, 1:1 with the input diode
XMS2 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMS3 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMS4 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XQSH VDET VDET SH VSS npn13G2 Nx=8 selft=0   ; VBE falls with temperature
XNSH SH SH VSS VSS sg13_lv_nmos w=0.3u l=14u    ; strong inversion, VGS rises and cancels VBE
XCDET VDET VSS cap_cmim w=6u l=6u                ; rail decoupling, small for wake-up
XPDD VDET PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; rail to VSS in power-down, leakage would float it

* LO CRITERION TRIM DECODE
* Each leg and each chain group has one switch with a decoded gate, so no node floats between two open switches.
XLOI0P LOB0B TRIM_LO0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI0N LOB0B TRIM_LO0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA0P1 LOPG0 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA0P2 LOPG0 TRIM_LO0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA0N1 LOPG0 TRIM_LO4 LOA0 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA0N2 LOA0 TRIM_LO0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO0P1 LONM0 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO0P2 LONG0 LOB0B LONM0 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO0N1 LONG0 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO0N2 LONG0 LOB0B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI1P LOB1B TRIM_LO1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI1N LOB1B TRIM_LO1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA1P1 LOPG1 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA1P2 LOPG1 TRIM_LO1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA1N1 LOPG1 TRIM_LO4 LOA1 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA1N2 LOA1 TRIM_LO1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO1P1 LONM1 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO1P2 LONG1 LOB1B LONM1 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO1N1 LONG1 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO1N2 LONG1 LOB1B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI2P LOB2B TRIM_LO2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI2N LOB2B TRIM_LO2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA2P1 LOPG2 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA2P2 LOPG2 TRIM_LO2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA2N1 LOPG2 TRIM_LO4 LOA2 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA2N2 LOA2 TRIM_LO2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO2P1 LONM2 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO2P2 LONG2 LOB2B LONM2 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO2N1 LONG2 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO2N2 LONG2 LOB2B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI3P LOB3B TRIM_LO3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI3N LOB3B TRIM_LO3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA3P1 LOPG3 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA3P2 LOPG3 TRIM_LO3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA3N1 LOPG3 TRIM_LO4 LOA3 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA3N2 LOA3 TRIM_LO3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO3P1 LONM3 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO3P2 LONG3 LOB3B LONM3 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO3N1 LONG3 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO3N2 LONG3 LOB3B VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* LO CRITERION INVERTER, PMOS UNITS
XLOP1 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u   ; weak inversion, sets the crossing with the NMOS chain
XLOP2 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP3 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP4 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP5 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP6 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP7 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP8 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP9 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP10 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP11 LOOUT VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP12 LOL0 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOSW0 LOOUT LOPG0 LOL0 VDET sg13_lv_pmos w=0.3u l=0.13u   ; leg on for a negative code
XLOP13 LOL1 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP14 LOL1 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOSW1 LOOUT LOPG1 LOL1 VDET sg13_lv_pmos w=0.3u l=0.13u
XLOP15 LOL2 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP16 LOL2 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP17 LOL2 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP18 LOL2 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOSW2 LOOUT LOPG2 LOL2 VDET sg13_lv_pmos w=0.3u l=0.13u
XLOP19 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP20 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP21 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP22 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP23 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP24 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP25 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOP26 LOL3 VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOSW3 LOOUT LOPG3 LOL3 VDET sg13_lv_pmos w=0.3u l=0.13u
XLOP27 LOH VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u   ; hysteresis leg
XLOP28 LOH VCTAT VDET VDET sg13_lv_pmos w=0.3u l=10u
XLOSWH LOOUT LOOUTB LOH VDET sg13_lv_pmos w=0.3u l=0.13u   ; on while the output is high

* LO CRITERION INVERTER, NMOS CHAIN
XLON1 LOOUT VCTAT LON1 VSS sg13_lv_nmos w=0.15u l=5u   ; series segments, strong inversion
XLON2 LON1 VCTAT LON2 VSS sg13_lv_nmos w=0.15u l=5u
XLON3 LON2 VCTAT LON3 VSS sg13_lv_nmos w=0.15u l=5u
XLON4 LON3 VCTAT LON4 VSS sg13_lv_nmos w=0.15u l=5u
XLON5 LON4 VCTAT LON5 VSS sg13_lv_nmos w=0.15u l=5u
XLON6 LON5 VCTAT LON6 VSS sg13_lv_nmos w=0.15u l=5u
XLON7 LON6 VCTAT LON7 VSS sg13_lv_nmos w=0.15u l=5u
XLON8 LON7 VCTAT LON8 VSS sg13_lv_nmos w=0.15u l=5u
XLON9 LON8 VCTAT LON9 VSS sg13_lv_nmos w=0.15u l=5u
XLON10 LON9 VCTAT LON10 VSS sg13_lv_nmos w=0.15u l=5u
XLON11 LON10 VCTAT LON11 VSS sg13_lv_nmos w=0.15u l=5u
XLON12 LON11 VCTAT LON12 VSS sg13_lv_nmos w=0.15u l=5u
XLON13 LON12 VCTAT LON13 VSS sg13_lv_nmos w=0.15u l=5u
XLON14 LON13 VCTAT LON14 VSS sg13_lv_nmos w=0.15u l=5u
XLON15 LON14 VCTAT LON15 VSS sg13_lv_nmos w=0.15u l=5u
XLON16 LON15 VCTAT LON16 VSS sg13_lv_nmos w=0.15u l=5u
XLON17 LON16 VCTAT LON17 VSS sg13_lv_nmos w=0.15u l=5u
XLON18 LON17 VCTAT LON18 VSS sg13_lv_nmos w=0.15u l=5u
XLON19 LON18 VCTAT LON19 VSS sg13_lv_nmos w=0.15u l=5u
XLON20 LON19 VCTAT LON20 VSS sg13_lv_nmos w=0.15u l=5u
XLON21 LON20 VCTAT LON21 VSS sg13_lv_nmos w=0.15u l=5u
XLON22 LON21 VCTAT LON22 VSS sg13_lv_nmos w=0.15u l=5u
XLON23 LON22 VCTAT LON23 VSS sg13_lv_nmos w=0.15u l=5u
XLON24 LON23 VCTAT LON24 VSS sg13_lv_nmos w=0.15u l=5u
XLON25 LON24 VCTAT LON25 VSS sg13_lv_nmos w=0.15u l=5u
XLON26 LON25 VCTAT VSS VSS sg13_lv_nmos w=0.15u l=5u
XLOSN3 LOOUT LONG3 LON8 VSS sg13_lv_nmos w=0.3u l=0.13u   ; shorts 8 segments for a positive code
XLOSN2 LON8 LONG2 LON12 VSS sg13_lv_nmos w=0.3u l=0.13u
XLOSN1 LON12 LONG1 LON14 VSS sg13_lv_nmos w=0.3u l=0.13u
XLOSN0 LON14 LONG0 LON15 VSS sg13_lv_nmos w=0.3u l=0.13u

* LO CRITERION OUTPUT STAGE
* The first stage runs from VDD through a starved IZONE copy, so it shifts the level and never loads VDET.
XLOLIM LOS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; one unit, caps the stage current
XLOBUFP LOOUTB LOOUT LOS VDD sg13_lv_pmos w=0.3u l=0.5u
XLOBUFN LOOUTB LOOUT VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOPDB LOOUTB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; low in power-down, so the buffer NMOS sees no drain voltage
XLONP1 LONM LOOUTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLONP2 WARM PD LONM VDD sg13_lv_pmos w=0.6u l=0.13u
XLONN1 WARM LOOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLONN2 WARM PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HI CRITERION TRIM DECODE
* Each leg and each chain group has one switch with a decoded gate, so no node floats between two open switches.
XHII0P HIB0B TRIM_HI0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII0N HIB0B TRIM_HI0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA0P1 HIPG0 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA0P2 HIPG0 TRIM_HI0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA0N1 HIPG0 TRIM_HI4 HIA0 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA0N2 HIA0 TRIM_HI0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO0P1 HINM0 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO0P2 HING0 HIB0B HINM0 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO0N1 HING0 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO0N2 HING0 HIB0B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII1P HIB1B TRIM_HI1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII1N HIB1B TRIM_HI1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA1P1 HIPG1 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA1P2 HIPG1 TRIM_HI1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA1N1 HIPG1 TRIM_HI4 HIA1 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA1N2 HIA1 TRIM_HI1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO1P1 HINM1 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO1P2 HING1 HIB1B HINM1 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO1N1 HING1 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO1N2 HING1 HIB1B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII2P HIB2B TRIM_HI2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII2N HIB2B TRIM_HI2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA2P1 HIPG2 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA2P2 HIPG2 TRIM_HI2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA2N1 HIPG2 TRIM_HI4 HIA2 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA2N2 HIA2 TRIM_HI2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO2P1 HINM2 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO2P2 HING2 HIB2B HINM2 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO2N1 HING2 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO2N2 HING2 HIB2B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII3P HIB3B TRIM_HI3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII3N HIB3B TRIM_HI3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA3P1 HIPG3 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA3P2 HIPG3 TRIM_HI3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA3N1 HIPG3 TRIM_HI4 HIA3 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA3N2 HIA3 TRIM_HI3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO3P1 HINM3 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO3P2 HING3 HIB3B HINM3 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO3N1 HING3 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO3N2 HING3 HIB3B VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* HI CRITERION INVERTER, PMOS UNITS
XHIP1 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u   ; weak inversion, sets the crossing with the NMOS chain
XHIP2 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP3 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP4 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP5 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP6 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP7 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP8 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP9 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP10 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP11 HIOUT VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP12 HIL0 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHISW0 HIOUT HIPG0 HIL0 VDET sg13_lv_pmos w=0.3u l=0.13u   ; leg on for a negative code
XHIP13 HIL1 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP14 HIL1 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHISW1 HIOUT HIPG1 HIL1 VDET sg13_lv_pmos w=0.3u l=0.13u
XHIP15 HIL2 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP16 HIL2 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP17 HIL2 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP18 HIL2 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHISW2 HIOUT HIPG2 HIL2 VDET sg13_lv_pmos w=0.3u l=0.13u
XHIP19 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP20 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP21 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP22 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP23 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP24 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP25 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHIP26 HIL3 VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHISW3 HIOUT HIPG3 HIL3 VDET sg13_lv_pmos w=0.3u l=0.13u
XHIP27 HIH VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u   ; hysteresis leg
XHIP28 HIH VCTAT VDET VDET sg13_lv_pmos w=0.15u l=16u
XHISWH HIOUT HIOUTB HIH VDET sg13_lv_pmos w=0.3u l=0.13u   ; on while the output is high

* HI CRITERION INVERTER, NMOS CHAIN
XHIN1 HIOUT VCTAT HIN1 VSS sg13_lv_nmos w=0.15u l=1.6u   ; series segments, strong inversion
XHIN2 HIN1 VCTAT HIN2 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN3 HIN2 VCTAT HIN3 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN4 HIN3 VCTAT HIN4 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN5 HIN4 VCTAT HIN5 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN6 HIN5 VCTAT HIN6 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN7 HIN6 VCTAT HIN7 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN8 HIN7 VCTAT HIN8 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN9 HIN8 VCTAT HIN9 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN10 HIN9 VCTAT HIN10 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN11 HIN10 VCTAT HIN11 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN12 HIN11 VCTAT HIN12 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN13 HIN12 VCTAT HIN13 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN14 HIN13 VCTAT HIN14 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN15 HIN14 VCTAT HIN15 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN16 HIN15 VCTAT HIN16 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN17 HIN16 VCTAT HIN17 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN18 HIN17 VCTAT HIN18 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN19 HIN18 VCTAT HIN19 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN20 HIN19 VCTAT HIN20 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN21 HIN20 VCTAT HIN21 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN22 HIN21 VCTAT HIN22 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN23 HIN22 VCTAT HIN23 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN24 HIN23 VCTAT HIN24 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN25 HIN24 VCTAT HIN25 VSS sg13_lv_nmos w=0.15u l=1.6u
XHIN26 HIN25 VCTAT VSS VSS sg13_lv_nmos w=0.15u l=1.6u
XHISN3 HIOUT HING3 HIN8 VSS sg13_lv_nmos w=0.3u l=0.13u   ; shorts 8 segments for a positive code
XHISN2 HIN8 HING2 HIN12 VSS sg13_lv_nmos w=0.3u l=0.13u
XHISN1 HIN12 HING1 HIN14 VSS sg13_lv_nmos w=0.3u l=0.13u
XHISN0 HIN14 HING0 HIN15 VSS sg13_lv_nmos w=0.3u l=0.13u

* HI CRITERION OUTPUT STAGE
* The first stage runs from VDD through a starved IZONE copy, so it shifts the level and never loads VDET.
XHILIM HIS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; one unit, caps the stage current
XHIBUFP HIOUTB HIOUT HIS VDD sg13_lv_pmos w=0.3u l=0.5u
XHIBUFN HIOUTB HIOUT VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIPDB HIOUTB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; low in power-down, so the buffer NMOS sees no drain voltage
XHINP1 HINM HIOUTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHINP2 HOT PD HINM VDD sg13_lv_pmos w=0.6u l=0.13u
XHINN1 HOT HIOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHINN2 HOT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends kh_detector
