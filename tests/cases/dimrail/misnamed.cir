* core inverter under a name other than its intent's
.SUBCKT misnamed_x1 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS misnamed_x1
