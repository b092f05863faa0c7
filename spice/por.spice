* Power-on reset of vddd

.subckt por vddd gnd vddd_good

* current flows once vddd clears one PMOS and one NMOS threshold
XMPD stack stack vddd vddd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND stack stack gnd gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compare its copy with the pull-up current
* The second pull-up is cut once good, so vddd must fall further before the flag drops.
XMNM sense stack gnd gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPU1 vddd sense gnd rhigh w=0.5u l=110u  $ about 300 kohm
XRPU2 vddd hyst gnd rhigh w=0.5u l=440u  $ about 1.2 Mohm, some 20 mV of hysteresis
XMPH sense good hyst vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* square up and buffer
XMI1P good sense vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N good sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P good_n good vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N good_n good gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P vddd_good good_n vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N vddd_good good_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends por
