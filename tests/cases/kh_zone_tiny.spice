.subckt kh_zone IBIAS OUT VDD VSS
XCTAT IBIAS VDD kh_half
XDET OUT IBIAS VDD VSS kh_det
XQ OUT OUT VSS VSS npn13G2 Nx=2
CWX OUT VSS 5f                      ; wire, estimated
.ends kh_zone
.subckt kh_half IBIAS VDD
XMD1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=2u
XMU1 N1 IBIAS VDD VDD sg13_lv_pmos w=1u l=2u
XMU2 N2 IBIAS VDD VDD sg13_lv_pmos
+ w=1u l=2u
XMU3 N2 IBIAS VDD VDD sg13_lv_pmos w=1u l=2u
XMU4 N1 IBIAS VDD VDD sg13_lv_pmos w=1u l=2u
.ends kh_half
.subckt kh_det VCTAT IBIAS VDD VSS
XMS1 VDET IBIAS VDD VDD sg13_lv_pmos w=1u l=2u
XRP1 RX RX VDET VDET sg13_lv_pmos w=1u l=4u
XLOP1 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP2 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOP3 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLON1 LOOUT VCTAT LON1 VSS sg13_lv_nmos w=1u l=11u
XLON2 LON1 VCTAT LON2 VSS sg13_lv_nmos w=1u l=11u
XLON3 LON2 VCTAT LON3 VSS sg13_lv_nmos w=1u l=11u
XLON4 LON3 VCTAT VSS VSS sg13_lv_nmos w=1u l=11u
XLOSB0 LON2 LOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLOIP LOB LOOUT VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XLOIN LOB LOOUT VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XRQ1 RX RX VSS VSS npn13G2 Nx=4
XCDET VDET VSS cap_cmim w=6u l=6u
.ends kh_det
