* core inverter whose NMOS line gives no W or L
.SUBCKT mos_no_size A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS mos_no_size
