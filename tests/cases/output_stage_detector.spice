.subckt kh_detector LOOUT HIOUT IBIAS WARM HOT PD VDD VSS
XLOP1 LOOUT VCTAT VDET VDET sg13_lv_pmos w=1u l=4u
XLOLIM LOS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u   ; caps the stage current
XLOBUFP LOOUTB LOOUT LOS VDD sg13_lv_pmos w=0.3u l=0.5u
XLOBUFN LOOUTB LOOUT LOD VSS sg13_lv_nmos w=0.3u l=0.5u
XLOBUFD LOD LOD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XLOPDB LOOUTB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHILIM HIS IBIAS VDD VDD sg13_lv_pmos w=0.6u l=4u
XHIBUFP HIOUTB HIOUT HIS VDD sg13_lv_pmos w=0.3u l=0.5u
XHIBUFN HIOUTB HIOUT HID VSS sg13_lv_nmos w=0.3u l=0.5u
XHIBUFD HID HID VSS VSS sg13_lv_nmos w=0.4u l=0.5u
XHINN1 HOT HIOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kh_detector
