* core inverter whose PMOS is 0.01 um narrower than the least lv width
.SUBCKT lv_pmos_w_0u14 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.14u
.ENDS lv_pmos_w_0u14
