* probe
.subckt kh_sampler VIN VH TRACK PD VDD VSS
XM1 VH TRACK VIN VSS sg13_lv_nmos w=1u l=0.13u
.ends
