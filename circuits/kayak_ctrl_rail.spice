.subckt kayak_ctrl_rail PD RESET_N VDDC VDDD VSS

* HEADER
XMHEAD1 VDDC PD VDDD VDDD sg13_lv_pmos w=2u l=0.13u   ; two 2 um fingers, about 0.3 kOhm on
XMHEAD2 VDDC PD VDDD VDDD sg13_lv_pmos w=2u l=0.13u
XMDECAP VSS VDDC VSS VSS sg13_lv_nmos w=5u l=2u       ; about 0.13 pF, carries the clock-edge current
CWRAIL VDDC VSS 20f                                  ; rail over the core's rows, estimated

* RESET RELEASE
* DLY charges from the switched rail, so RESET_N can only rise once the rail has returned.
* The 6 um charging device sets the release about 40 ns after PD falls at typical, well
* inside the 0.137 us before the first CLK edge of the testbenches.
XMCHG DLY PD VDDC VDDC sg13_lv_pmos w=0.15u l=6u      ; starved charge, the release delay
XMCLR DLY PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; clears the delay at once when PD rises
XMDLYC VSS DLY VSS VSS sg13_lv_nmos w=1u l=1u         ; about 14 fF of delay capacitance
XMI1P DLYB DLY VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u   ; long devices limit the crossing current
XMI1N DLYB DLY VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMI2P RESET_N DLYB VDDC VDDC sg13_lv_pmos w=1u l=0.13u ; drives the 15 reset pins, about 90 fF
XMI2N RESET_N DLYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CWRST RESET_N VSS 10f                                ; reset net to the flip-flops, estimated

.ends kayak_ctrl_rail
