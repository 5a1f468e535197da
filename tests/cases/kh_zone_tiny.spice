.subckt kh_zone IBIAS OUT VDD VSS
XCTAT IBIAS VDD kh_half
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
