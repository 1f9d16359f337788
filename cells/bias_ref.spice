.subckt bias_ref ibias vbn vdd vss

* DIODE
* Half the width of the pixel tail, over a replica of its source switch, so each tail mirrors 2:1
XMdio ibias ibias sw vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw sw vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FILTER
* About 100 kohm and 37 fF, so trip kicks on the column's vbn line settle within tens of ns
XRfilt ibias vbn vss rhigh w=0.5u l=40u
XCfilt vbn vss cap_cmim w=5u l=5u
.ends bias_ref
