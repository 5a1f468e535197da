.subckt kh_zone IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 TEST_LO TEST_HI PRECHARGE WARM HOT PD VDD VSS
XCTAT IBIAS VCTAT TEST_LO TEST_HI PRECHARGE PD VDD VSS kh_ctat
XDET VCTAT IBIAS TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 WARM HOT PD VDD VSS kh_detector

* WIRE ESTIMATES
* Loads that the compact drawing of the core is expected to carry. They sit in this copy of kh_zone,
* which kayak_hold.toml lists in place of kh_zone.spice, because LVS refuses ideal elements in the
* drawn core's schematic; the file is dropped once kayak_hold.toml gives kh_zone its layout.
* Inner nets are reached by their flattened names.
CWVCTAT VCTAT VSS 150f        ; VCTAT spine to both chains and the legs
CWVDET XDET.VDET VSS 50f      ; rail spine
CWLOS XDET.LOS VSS 10f        ; output stage supplies and outputs
CWLOOUTB XDET.LOOUTB VSS 10f
CWHIS XDET.HIS VSS 10f
CWHIOUTB XDET.HIOUTB VSS 10f
.ends kh_zone
