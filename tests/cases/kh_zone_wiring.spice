* kh_zone, extracted by Magic
.subckt kh_zone IBIAS VDD VSS
X0 xdet_vdet vctat xdet_loout xdet_vdet sg13_lv_pmos ad=0.44p pd=2.88u as=0.44p ps=2.88u w=1u l=4u
Cw0 vctat VSS 2.0e-15
Cw1 vctat xdet_vdet 0.5f
Cw2 xdet_vdet VSS 3e-15
C3 IBIAS VDD 4.0e-16
.ends kh_zone
