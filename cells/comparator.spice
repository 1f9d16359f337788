.subckt comparator inp inm vbn en trip vdd vss

* INPUT PAIR
* Long and narrow, so with the input at Vc the tail sits low enough for M1 to stay saturated under
* the load's diode at 1.08 V and 85 C. A wide pair went linear there, and its input charge grew by
* 17%, which the bright range does not copy. The gate area is kept for offset.
XM1 d1 inp tail vss sg13_lv_nmos w=1.5u l=4.8u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 out inm tail vss sg13_lv_nmos w=1.5u l=4.8u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* MIRROR LOAD
* A wide load keeps its Vsg small, so d1 stays above the pair's source with inp at Vc and 1.08 V.
* A narrow one lets M1 go linear near Vc at ss and cold, and the input charge then grows by half.
XM3 d1 d1 vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4 out d1 vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* TAIL
XM5 tail vbn sw vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 to the bias_ref diode

* BIAS CUT-OFF
* The switch sits in the source of the tail and of the stage-two sink, so a trip never kicks the
* shared vbn line. Switching the tail gate instead pulled vbn down in every other pixel.
XMsw sw en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenp en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMenn en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMidle out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* GAIN STAGE
* M6 is a sixteenth of M4, and its sink a sixty-fourth of the doubled tail, half of M6's current at
* balance, so stage two switches a little above out's balance. Referred to the input that is under
* 0.1 mV (mean of the offset bench's 50 samples). M6 is kept small because its gate is most of the
* load on out, which the tail must slew at every trip.
XM6 o2 out vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 o2 vbn sw vss sg13_lv_nmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpark o2 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* OUTPUT BUFFER
XMbp o3 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbn o3 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMtp trip o3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMtn trip o3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends comparator
