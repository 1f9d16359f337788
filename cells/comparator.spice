.subckt comparator inp inm vbn en trip vdd vss

* INPUT PAIR
* W/L 20 keeps the pair in weak inversion, so the tail keeps its headroom at 0.6 V input
XM1 d1 inp tail vss sg13_lv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2 out inm tail vss sg13_lv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* MIRROR LOAD
* A wide load keeps its Vsg small, so d1 stays above the pair's source with inp at Vc and 1.08 V.
* A narrow one lets M1 go linear near Vc at ss and cold, and the input charge then grows by half.
XM3 d1 d1 vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4 out d1 vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* TAIL
XM5 tail vbn sw vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1:1 with the bias_ref diode

* BIAS CUT-OFF
* The switch sits in the source of the tail and of the stage-two sink, so a trip never kicks the
* shared vbn line. Switching the tail gate instead pulled vbn down in every other pixel.
XMsw sw en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenp en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMenn en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMidle out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* GAIN STAGE
* M6 is a quarter of M4 and its sink an eighth of the tail, so stage two switches where out sits at balance
* and the trip point carries no systematic offset at any corner
XM6 o2 out vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 o2 vbn sw vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpark o2 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* OUTPUT BUFFER
XMbp o3 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbn o3 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMtp trip o3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMtn trip o3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends comparator
