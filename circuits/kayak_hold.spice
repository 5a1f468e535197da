.subckt kayak_hold VIN VOUT IREF SAMPLE CLK PD TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0
+ TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 TRIM_TEST1 TRIM_TEST0 READY ZONE1 ZONE0 VDD VDDD VSS

* CONTROLLER
XCTRL CLK PD SAMPLE WARM HOT TRIM_TEST1 TRIM_TEST0 TRACK B_ON B_DUMP C_ON C_DUMP TEST_LO TEST_HI
+ PRECHARGE READY ZONE1 ZONE0 VDDD VSS kayak_ctrl

* SIGNAL PATH
XSAMPLER VIN VH TRACK PD VDD VSS kh_sampler
XOTA VH VOUT VOUT IOTA PD VDD VSS kh_ota
CWFB VOUT VSS 15f                                  ; output and feedback wire, estimated

* BIAS AND ZONES
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD VSS kh_bias
XZONE IZONE TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0
+ TEST_LO TEST_HI PRECHARGE WARM HOT PD VDD VSS kh_zone
CWIOTA IOTA VSS 10f                                ; bias wire to the OTA, estimated
CWIZONE IZONE VSS 10f                              ; bias wire to the zone core, estimated
CWWARM WARM VSS 5f                                 ; detector outputs to the controller, estimated
CWHOT HOT VSS 5f
CWPRECHARGE PRECHARGE VSS 5f                       ; controller to the zone core, estimated
CWTRACK TRACK VSS 5f                               ; controller to the sampler, estimated
.ends kayak_hold
