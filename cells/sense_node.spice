.subckt sense_node node vc rst_b range range_b vdd vss

* RESET SWITCH
* Its gate sits at vdd when off, only 80 mV above Vc at 1.08 V. L=0.5u cuts the subthreshold
* leakage threefold against a minimum device at ff and 85 C, at the cost of a 4 mV release step.
XMrst node rst_b vc vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* RELEASE COMPENSATION
* A dummy pmos, source and drain on the node, turns on one inverter delay after the reset switch
* turns off, and takes back the channel and overlap charge that the switch leaves on the node.
* Sized in the whole pixel, which left +1.1 mV with a 0.15 um dummy where this cell alone read -0.4 mV.
XMinv_p rst rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMinv_n rst rst_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMdummy node rst node vdd sg13_lv_pmos w=0.15u l=0.22u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* LOW-RANGE CAPACITANCE
* 50 fF in all: 10 fF photodiode, about 16 fF comparator input charge over 1.0 to 0.6 V, about
* 10 fF of wiring in the drawn pixel, the switches, and two units of the cmim that the bright range
* is built from, at the kit's 2 um minimum and drawn as separate instances.
XClow1 node vss cap_cmim w=2u l=2u
XClow2 node vss cap_cmim w=2u l=2u

* RANGE AND PARK SWITCHES
* The range switch never toggles within a frame, so it is long for low leakage in the low range
XMrange add range_b node vdd sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMpark add range vc vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* BRIGHT-RANGE ADDED CAPACITANCE
* Nine more cmim units for the cmim share, and an nmos gate held in depletion (source and drain at
* vdd) for the oxide share, so the ratio follows the cap and oxide corners alike. The gate is sized
* on the extracted pixel, which puts the ratio near 4.03 at tt.
XCadd1 add vss cap_cmim w=2u l=2u
XCadd2 add vss cap_cmim w=2u l=2u
XCadd3 add vss cap_cmim w=2u l=2u
XCadd4 add vss cap_cmim w=2u l=2u
XCadd5 add vss cap_cmim w=2u l=2u
XCadd6 add vss cap_cmim w=2u l=2u
XCadd7 add vss cap_cmim w=2u l=2u
XCadd8 add vss cap_cmim w=2u l=2u
XCadd9 add vss cap_cmim w=2u l=2u
XMcap vdd add vdd vss sg13_lv_nmos w=23u l=2.08u as=7.82p ad=7.82p ps=46.68u pd=46.68u
.ends sense_node
