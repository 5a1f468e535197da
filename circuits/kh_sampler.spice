.subckt kh_sampler VIN VH TRACK PD VDD VSS

* TRACK QUALIFIED BY NOT-PD
XMI1P TRACKB TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; minimum inverter
XMI1N TRACKB TRACK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN1PA NORMID TRACKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; NOR(TRACKB, PD): series PMOS at twice width
XMN1PB TON PD NORMID VDD sg13_lv_pmos w=0.6u l=0.13u
XMN1NA TON TRACKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN1NB TON PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* GATE PULL-DOWN DELAY
* X must reach VDD before the gate is pulled down, or the pull-down drains CB through XMTOP
* and drags the bottom plate, VIN and VH below ground. Three inversions give XMXUP about 2 ns.
XMI2P HOLD1 TON VDD VDD sg13_lv_pmos w=0.3u l=0.13u        ; minimum
XMI2N HOLD1 TON VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI3P HOLD2 HOLD1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; slow stage
XMI3N HOLD2 HOLD1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMI4P HOLD HOLD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; drives the gate pull-down
XMI4N HOLD HOLD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BOTTOM-PLATE DELAY
* The bottom plate must let go of VIN only after the switch gate is low, or the boosted
* gate drags VIN and VH down through XMBIN. Two slow inverters delay it by a few ns.
XMD1P HOLDD_N HOLD VDD VDD sg13_lv_pmos w=0.15u l=1u       ; slow stage
XMD1N HOLDD_N HOLD VSS VSS sg13_lv_nmos w=0.15u l=1u
XMD2P HOLDD HOLDD_N VDD VDD sg13_lv_pmos w=0.15u l=1u      ; slow stage
XMD2N HOLDD HOLDD_N VSS VSS sg13_lv_nmos w=0.15u l=1u

* BOOST CAPACITOR
* BT must hold its charge through a 30 us acquisition, or the pedestal follows the acquisition
* length. Every device on BT and G that is off while tracking is thick oxide or at VSG = 0, and
* CB is sized so that the 0.3 nA of gate tunnelling left in XMSW and XMBIN moves G by 15 mV.
XCB BT BB cap_cmim w=25.8u l=25.8u                          ; 1 pF, lifts G to VIN plus 0.92 VDD against the gate-node parasitics
XMCHG BT G VDD BT sg13_hv_pmos w=0.5u l=0.45u                ; recharges BT to VDD in hold; well on BT, the highest node
XMBB BB HOLDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; bottom plate to VSS in hold

* GATE DRIVE
XMTOP G X BT BT sg13_lv_pmos w=1u l=0.13u                    ; BT onto the switch gate while tracking
XMXUP X TON VDD VDD sg13_lv_pmos w=0.3u l=0.13u              ; lifts X to VDD at the hold edge; from VDD, so it is at VSG = 0 while tracking
XMXUB X G BT BT sg13_lv_pmos w=0.15u l=1u                     ; then to BT once G falls
XMXDN X TON BB VSS sg13_lv_nmos w=0.6u l=0.13u               ; X follows BB while tracking, so XMTOP sees VDD at most
XMBIN BB G VIN VSS sg13_lv_nmos w=0.6u l=0.13u               ; input onto the bottom plate
XMGC G VDD GK VSS sg13_lv_nmos w=0.5u l=0.13u                ; cascode keeps the pull-down under VDD with G boosted
XMGD GK HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u               ; gate pull-down in hold
CWG G VSS 5f                                                 ; gate wire, estimated

* SWITCH AND HOLD CAPACITOR
XMSW VH G VIN VSS sg13_lv_nmos w=0.8u l=0.13u                ; Ron 1.0 to 1.7 kOhm over the range; narrow for little charge
XCH VH VSS cap_cmim w=51.6u l=51.6u                          ; 4 pF, kT/C 32 uV at 27 C
XMPDH VH PD VSS VSS sg13_hv_nmos w=0.3u l=1u                 ; defines VH in power-down; thick oxide and long for its leakage in hold
CWH VH VSS 10f                                               ; hold node wire to the OTA, estimated
.ends kh_sampler
