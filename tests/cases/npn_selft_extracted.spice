* kh_zone, extracted by Magic
.subckt kh_zone IBIAS VCTAT VSS VDD
X0 VSS PD vctat VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X344 xdet_rx xdet_rx VSS VSS npn13g2 nx=1
X345 vctat vctat VSS VSS npn13g2 nx=1 selft=1
X346 xdet_vdet xdet_vdet xdet_vdet xdet_vdet sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u
Cw0 xdet_rx VSS 1.5e-16
.ends kh_zone
