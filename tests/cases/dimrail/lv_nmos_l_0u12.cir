* core inverter whose NMOS is 0.01 um shorter than the least lv length
.SUBCKT lv_nmos_l_0u12 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.12u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS lv_nmos_l_0u12
