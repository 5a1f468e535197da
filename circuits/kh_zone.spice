.subckt kh_zone IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 TEST_LO TEST_HI PRECHARGE WARM HOT PD VDD VSS
XCTAT IBIAS VCTAT TEST_LO TEST_HI PRECHARGE PD VDD VSS kh_ctat
XDET VCTAT IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 WARM HOT PD VDD VSS kh_detector
.ends kh_zone
