.subckt kh_detector VCTAT IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 WARM HOT PD VDD VSS

* POWER-DOWN
XTDH VDT PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u   ; trim decode supply, off in power-down

* DETECTOR RAIL
XMS1 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u   ; IZONE copy, 1:1 with the input diode
XMS2 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMS3 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XMS4 VDET IBIAS VDD VDD sg13_lv_pmos w=2.15u l=2u
XRP1 RX RX VDET VDET sg13_lv_pmos w=1u l=4u   ; PMOS unit as a diode, cancels abs(VTp) of the inverters
XRP2 RX RX VDET VDET sg13_lv_pmos w=1u l=4u
XRP3 RX RX VDET VDET sg13_lv_pmos w=1u l=4u
XRP4 RX RX VDET VDET sg13_lv_pmos w=1u l=4u
* Two instances of ten emitters, drawn as twenty single-emitter units; their area mismatch is
* overstated as for the CTAT diode (kh_ctat).
XRQ1 RX RX VSS VSS npn13G2 Nx=10 selft=0   ; low current density keeps VDET under the slow supply
XRQ2 RX RX VSS VSS npn13G2 Nx=10 selft=0
XCDET VDET VSS cap_cmim w=6u l=6u   ; rail decoupling
XPDD VDET PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; rail to VSS in power-down

* LO CRITERION TRIM DECODE
* Bit 4 high opens extra segments (colder), low shorts base segments (warmer); one switch a group, so no node floats.
XLOI0P LOB0B TRIM_LO0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI0N LOB0B TRIM_LO0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA0P1 LOEG0 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA0P2 LOEG0 TRIM_LO0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA0N1 LOEG0 TRIM_LO4 LOA0 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA0N2 LOA0 TRIM_LO0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO0P1 LONM0 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO0P2 LONG0 LOB0B LONM0 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO0N1 LONG0 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO0N2 LONG0 LOB0B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI1P LOB1B TRIM_LO1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI1N LOB1B TRIM_LO1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA1P1 LOEG1 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA1P2 LOEG1 TRIM_LO1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA1N1 LOEG1 TRIM_LO4 LOA1 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA1N2 LOA1 TRIM_LO1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO1P1 LONM1 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO1P2 LONG1 LOB1B LONM1 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO1N1 LONG1 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO1N2 LONG1 LOB1B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI2P LOB2B TRIM_LO2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI2N LOB2B TRIM_LO2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA2P1 LOEG2 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA2P2 LOEG2 TRIM_LO2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA2N1 LOEG2 TRIM_LO4 LOA2 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA2N2 LOA2 TRIM_LO2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO2P1 LONM2 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO2P2 LONG2 LOB2B LONM2 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO2N1 LONG2 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO2N2 LONG2 LOB2B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOI3P LOB3B TRIM_LO3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOI3N LOB3B TRIM_LO3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOA3P1 LOEG3 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA3P2 LOEG3 TRIM_LO3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOA3N1 LOEG3 TRIM_LO4 LOA3 VSS sg13_lv_nmos w=0.3u l=0.5u
XLOA3N2 LOA3 TRIM_LO3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOO3P1 LONM3 TRIM_LO4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO3P2 LONG3 LOB3B LONM3 VDD sg13_lv_pmos w=0.3u l=0.5u
XLOO3N1 LONG3 TRIM_LO4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XLOO3N2 LONG3 LOB3B VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* LO CRITERION INVERTER
* PMOS units of the rail diode's size; the skew between the criteria is set by their unit count.
XLOP1 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP2 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP3 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP4 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP5 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP6 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP7 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP8 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP9 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP10 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP11 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP12 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP13 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP14 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP15 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP16 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP17 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP18 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP19 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP20 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP21 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP22 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP23 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLON1 LOOUT VCTAT LON1 VSS sg13_lv_nmos w=1u l=11u   ; one NMOS segment, 1 um wide, in strong inversion at the crossing
XLON2 LON1 VCTAT LON2 VSS sg13_lv_nmos w=1u l=11u
XLON3 LON2 VCTAT LON3 VSS sg13_lv_nmos w=1u l=11u
XLON4 LON3 VCTAT LON4 VSS sg13_lv_nmos w=1u l=11u
XLON5 LON4 VCTAT LON5 VSS sg13_lv_nmos w=1u l=11u
XLON6 LON5 VCTAT LON6 VSS sg13_lv_nmos w=1u l=11u
XLON7 LON6 VCTAT LON7 VSS sg13_lv_nmos w=1u l=11u
XLON8 LON7 VCTAT LON8 VSS sg13_lv_nmos w=1u l=11u
XLON9 LON8 VCTAT LON9 VSS sg13_lv_nmos w=1u l=11u
XLON10 LON9 VCTAT LON10 VSS sg13_lv_nmos w=1u l=11u
XLON11 LON10 VCTAT LON11 VSS sg13_lv_nmos w=1u l=11u
XLON12 LON11 VCTAT LON12 VSS sg13_lv_nmos w=1u l=11u
XLON13 LON12 VCTAT LON13 VSS sg13_lv_nmos w=1u l=11u
XLON14 LON13 VCTAT LON14 VSS sg13_lv_nmos w=1u l=11u
XLON15 LON14 VCTAT LON15 VSS sg13_lv_nmos w=1u l=11u
XLON16 LON15 VCTAT LON16 VSS sg13_lv_nmos w=1u l=11u
XLON17 LON16 VCTAT LON17 VSS sg13_lv_nmos w=1u l=11u
XLON18 LON17 VCTAT LON18 VSS sg13_lv_nmos w=1u l=11u
XLON19 LON18 VCTAT LON19 VSS sg13_lv_nmos w=1u l=11u
XLON20 LON19 VCTAT LON20 VSS sg13_lv_nmos w=1u l=11u
XLON21 LON20 VCTAT LON21 VSS sg13_lv_nmos w=1u l=11u
XLON22 LON21 VCTAT LON22 VSS sg13_lv_nmos w=1u l=11u
XLON23 LON22 VCTAT LON23 VSS sg13_lv_nmos w=1u l=11u
XLON24 LON23 VCTAT LON24 VSS sg13_lv_nmos w=1u l=11u
XLON25 LON24 VCTAT LON25 VSS sg13_lv_nmos w=1u l=11u
XLON26 LON25 VCTAT LON26 VSS sg13_lv_nmos w=1u l=11u
XLON27 LON26 VCTAT LON27 VSS sg13_lv_nmos w=1u l=11u
XLON28 LON27 VCTAT LON28 VSS sg13_lv_nmos w=1u l=11u
XLON29 LON28 VCTAT LON29 VSS sg13_lv_nmos w=1u l=11u
XLON30 LON29 VCTAT LON30 VSS sg13_lv_nmos w=1u l=11u
XLON31 LON30 VCTAT LON31 VSS sg13_lv_nmos w=1u l=11u
XLON32 LON31 VCTAT LON32 VSS sg13_lv_nmos w=1u l=11u
XLON33 LON32 VCTAT LON33 VSS sg13_lv_nmos w=1u l=11u
XLON34 LON33 VCTAT LON34 VSS sg13_lv_nmos w=1u l=11u
XLON35 LON34 VCTAT LON35 VSS sg13_lv_nmos w=1u l=11u
XLON36 LON35 VCTAT LON36 VSS sg13_lv_nmos w=1u l=11u
XLON37 LON36 VCTAT LON37 VSS sg13_lv_nmos w=1u l=11u
XLON38 LON37 VCTAT LON38 VSS sg13_lv_nmos w=1u l=11u
XLON39 LON38 VCTAT LON39 VSS sg13_lv_nmos w=1u l=11u
XLON40 LON39 VCTAT LON40 VSS sg13_lv_nmos w=1u l=11u
XLON41 LON40 VCTAT LON41 VSS sg13_lv_nmos w=1u l=11u
XLON42 LON41 VCTAT LON42 VSS sg13_lv_nmos w=1u l=11u
XLON43 LON42 VCTAT LON43 VSS sg13_lv_nmos w=1u l=11u
XLON44 LON43 VCTAT LON44 VSS sg13_lv_nmos w=1u l=11u
XLON45 LON44 VCTAT LON45 VSS sg13_lv_nmos w=1u l=11u
XLON46 LON45 VCTAT LON46 VSS sg13_lv_nmos w=1u l=11u
XLON47 LON46 VCTAT LON47 VSS sg13_lv_nmos w=1u l=11u
XLON48 LON47 VCTAT VSS VSS sg13_lv_nmos w=1u l=11u
XLOSH LON15 LOOUTB LON18 VSS sg13_lv_nmos w=0.5u l=0.13u   ; hysteresis segments shorted while cold
XLOSE3 LON18 LOEG3 LON26 VSS sg13_lv_nmos w=0.5u l=0.13u   ; extra segments, opened by a negative code
XLOSE2 LON26 LOEG2 LON30 VSS sg13_lv_nmos w=0.5u l=0.13u
XLOSE1 LON30 LOEG1 LON32 VSS sg13_lv_nmos w=0.5u l=0.13u
XLOSE0 LON32 LOEG0 LON33 VSS sg13_lv_nmos w=0.5u l=0.13u
XLOSB3 LON33 LONG3 LON41 VSS sg13_lv_nmos w=0.5u l=0.13u   ; base segments, shorted by a positive code
XLOSB2 LON41 LONG2 LON45 VSS sg13_lv_nmos w=0.5u l=0.13u
XLOSB1 LON45 LONG1 LON47 VSS sg13_lv_nmos w=0.5u l=0.13u
XLOSB0 LON47 LONG0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* LO CRITERION OUTPUT STAGE
* The first stage runs from VDD through a starved IZONE copy, so it shifts the level and never loads VDET.
XLOLIM LOS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; one CTAT unit, caps the stage current
XLOBUFP LOOUTB LOOUT LOS VDD sg13_lv_pmos w=0.3u l=0.5u
XLOBUFN LOOUTB LOOUT LOD VSS sg13_lv_nmos w=0.3u l=0.5u
XLOBUFD LOD LOD VSS VSS sg13_lv_nmos w=0.3u l=0.5u   ; diode lifts the stage threshold to mid-rail of VDET
XLOPDB LOOUTB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; low in power-down, so the stage NMOS sees no drain voltage
XLONP1 LONM LOOUTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLONP2 WARM PD LONM VDD sg13_lv_pmos w=0.6u l=0.13u
XLONN1 WARM LOOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLONN2 WARM PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HI CRITERION TRIM DECODE
* Bit 4 high opens extra segments (colder), low shorts base segments (warmer); one switch a group, so no node floats.
XHII0P HIB0B TRIM_HI0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII0N HIB0B TRIM_HI0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA0P1 HIEG0 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA0P2 HIEG0 TRIM_HI0 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA0N1 HIEG0 TRIM_HI4 HIA0 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA0N2 HIA0 TRIM_HI0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO0P1 HINM0 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO0P2 HING0 HIB0B HINM0 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO0N1 HING0 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO0N2 HING0 HIB0B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII1P HIB1B TRIM_HI1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII1N HIB1B TRIM_HI1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA1P1 HIEG1 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA1P2 HIEG1 TRIM_HI1 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA1N1 HIEG1 TRIM_HI4 HIA1 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA1N2 HIA1 TRIM_HI1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO1P1 HINM1 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO1P2 HING1 HIB1B HINM1 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO1N1 HING1 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO1N2 HING1 HIB1B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII2P HIB2B TRIM_HI2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII2N HIB2B TRIM_HI2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA2P1 HIEG2 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA2P2 HIEG2 TRIM_HI2 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA2N1 HIEG2 TRIM_HI4 HIA2 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA2N2 HIA2 TRIM_HI2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO2P1 HINM2 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO2P2 HING2 HIB2B HINM2 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO2N1 HING2 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO2N2 HING2 HIB2B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHII3P HIB3B TRIM_HI3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHII3N HIB3B TRIM_HI3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIA3P1 HIEG3 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA3P2 HIEG3 TRIM_HI3 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIA3N1 HIEG3 TRIM_HI4 HIA3 VSS sg13_lv_nmos w=0.3u l=0.5u
XHIA3N2 HIA3 TRIM_HI3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHIO3P1 HINM3 TRIM_HI4 VDT VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO3P2 HING3 HIB3B HINM3 VDD sg13_lv_pmos w=0.3u l=0.5u
XHIO3N1 HING3 TRIM_HI4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XHIO3N2 HING3 HIB3B VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* HI CRITERION INVERTER
* PMOS units of the rail diode's size; the skew between the criteria is set by their unit count.
XHIP1 HIOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XHIP2 HIOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XHIN1 HIOUT VCTAT HIN1 VSS sg13_lv_nmos w=1u l=11u   ; one NMOS segment, 1 um wide, in strong inversion at the crossing
XHIN2 HIN1 VCTAT HIN2 VSS sg13_lv_nmos w=1u l=11u
XHIN3 HIN2 VCTAT HIN3 VSS sg13_lv_nmos w=1u l=11u
XHIN4 HIN3 VCTAT HIN4 VSS sg13_lv_nmos w=1u l=11u
XHIN5 HIN4 VCTAT HIN5 VSS sg13_lv_nmos w=1u l=11u
XHIN6 HIN5 VCTAT HIN6 VSS sg13_lv_nmos w=1u l=11u
XHIN7 HIN6 VCTAT HIN7 VSS sg13_lv_nmos w=1u l=11u
XHIN8 HIN7 VCTAT HIN8 VSS sg13_lv_nmos w=1u l=11u
XHIN9 HIN8 VCTAT HIN9 VSS sg13_lv_nmos w=1u l=11u
XHIN10 HIN9 VCTAT HIN10 VSS sg13_lv_nmos w=1u l=11u
XHIN11 HIN10 VCTAT HIN11 VSS sg13_lv_nmos w=1u l=11u
XHIN12 HIN11 VCTAT HIN12 VSS sg13_lv_nmos w=1u l=11u
XHIN13 HIN12 VCTAT HIN13 VSS sg13_lv_nmos w=1u l=11u
XHIN14 HIN13 VCTAT HIN14 VSS sg13_lv_nmos w=1u l=11u
XHIN15 HIN14 VCTAT HIN15 VSS sg13_lv_nmos w=1u l=11u
XHIN16 HIN15 VCTAT HIN16 VSS sg13_lv_nmos w=1u l=11u
XHIN17 HIN16 VCTAT HIN17 VSS sg13_lv_nmos w=1u l=11u
XHIN18 HIN17 VCTAT HIN18 VSS sg13_lv_nmos w=1u l=11u
XHIN19 HIN18 VCTAT HIN19 VSS sg13_lv_nmos w=1u l=11u
XHIN20 HIN19 VCTAT HIN20 VSS sg13_lv_nmos w=1u l=11u
XHIN21 HIN20 VCTAT HIN21 VSS sg13_lv_nmos w=1u l=11u
XHIN22 HIN21 VCTAT HIN22 VSS sg13_lv_nmos w=1u l=11u
XHIN23 HIN22 VCTAT HIN23 VSS sg13_lv_nmos w=1u l=11u
XHIN24 HIN23 VCTAT HIN24 VSS sg13_lv_nmos w=1u l=11u
XHIN25 HIN24 VCTAT HIN25 VSS sg13_lv_nmos w=1u l=11u
XHIN26 HIN25 VCTAT HIN26 VSS sg13_lv_nmos w=1u l=11u
XHIN27 HIN26 VCTAT HIN27 VSS sg13_lv_nmos w=1u l=11u
XHIN28 HIN27 VCTAT HIN28 VSS sg13_lv_nmos w=1u l=11u
XHIN29 HIN28 VCTAT HIN29 VSS sg13_lv_nmos w=1u l=11u
XHIN30 HIN29 VCTAT HIN30 VSS sg13_lv_nmos w=1u l=11u
XHIN31 HIN30 VCTAT HIN31 VSS sg13_lv_nmos w=1u l=11u
XHIN32 HIN31 VCTAT HIN32 VSS sg13_lv_nmos w=1u l=11u
XHIN33 HIN32 VCTAT HIN33 VSS sg13_lv_nmos w=1u l=11u
XHIN34 HIN33 VCTAT HIN34 VSS sg13_lv_nmos w=1u l=11u
XHIN35 HIN34 VCTAT HIN35 VSS sg13_lv_nmos w=1u l=11u
XHIN36 HIN35 VCTAT HIN36 VSS sg13_lv_nmos w=1u l=11u
XHIN37 HIN36 VCTAT HIN37 VSS sg13_lv_nmos w=1u l=11u
XHIN38 HIN37 VCTAT HIN38 VSS sg13_lv_nmos w=1u l=11u
XHIN39 HIN38 VCTAT HIN39 VSS sg13_lv_nmos w=1u l=11u
XHIN40 HIN39 VCTAT HIN40 VSS sg13_lv_nmos w=1u l=11u
XHIN41 HIN40 VCTAT HIN41 VSS sg13_lv_nmos w=1u l=11u
XHIN42 HIN41 VCTAT HIN42 VSS sg13_lv_nmos w=1u l=11u
XHIN43 HIN42 VCTAT HIN43 VSS sg13_lv_nmos w=1u l=11u
XHIN44 HIN43 VCTAT HIN44 VSS sg13_lv_nmos w=1u l=11u
XHIN45 HIN44 VCTAT HIN45 VSS sg13_lv_nmos w=1u l=11u
XHIN46 HIN45 VCTAT HIN46 VSS sg13_lv_nmos w=1u l=11u
XHIN47 HIN46 VCTAT HIN47 VSS sg13_lv_nmos w=1u l=11u
XHIN48 HIN47 VCTAT HIN48 VSS sg13_lv_nmos w=1u l=11u
XHIN49 HIN48 VCTAT HIN49 VSS sg13_lv_nmos w=1u l=11u
XHIN50 HIN49 VCTAT HIN50 VSS sg13_lv_nmos w=1u l=11u
XHIN51 HIN50 VCTAT HIN51 VSS sg13_lv_nmos w=1u l=11u
XHIN52 HIN51 VCTAT VSS VSS sg13_lv_nmos w=1u l=11u
XHISH HIN19 HIOUTB HIN22 VSS sg13_lv_nmos w=0.5u l=0.13u   ; hysteresis segments shorted while cold
XHISE3 HIN22 HIEG3 HIN30 VSS sg13_lv_nmos w=0.5u l=0.13u   ; extra segments, opened by a negative code
XHISE2 HIN30 HIEG2 HIN34 VSS sg13_lv_nmos w=0.5u l=0.13u
XHISE1 HIN34 HIEG1 HIN36 VSS sg13_lv_nmos w=0.5u l=0.13u
XHISE0 HIN36 HIEG0 HIN37 VSS sg13_lv_nmos w=0.5u l=0.13u
XHISB3 HIN37 HING3 HIN45 VSS sg13_lv_nmos w=0.5u l=0.13u   ; base segments, shorted by a positive code
XHISB2 HIN45 HING2 HIN49 VSS sg13_lv_nmos w=0.5u l=0.13u
XHISB1 HIN49 HING1 HIN51 VSS sg13_lv_nmos w=0.5u l=0.13u
XHISB0 HIN51 HING0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HI CRITERION OUTPUT STAGE
* The first stage runs from VDD through a starved IZONE copy, so it shifts the level and never loads VDET.
XHILIM HIS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; one CTAT unit, caps the stage current
XHIBUFP HIOUTB HIOUT HIS VDD sg13_lv_pmos w=0.3u l=0.5u
XHIBUFN HIOUTB HIOUT HID VSS sg13_lv_nmos w=0.3u l=0.5u
XHIBUFD HID HID VSS VSS sg13_lv_nmos w=0.3u l=0.5u   ; diode lifts the stage threshold to mid-rail of VDET
XHIPDB HIOUTB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; low in power-down, so the stage NMOS sees no drain voltage
XHINP1 HINM HIOUTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHINP2 HOT PD HINM VDD sg13_lv_pmos w=0.6u l=0.13u
XHINN1 HOT HIOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHINN2 HOT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends kh_detector
