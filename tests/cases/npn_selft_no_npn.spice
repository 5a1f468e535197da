* kh_zone, extracted by Magic
.subckt kh_zone IBIAS VCTAT VSS VDD
X0 VSS PD vctat VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kh_zone
