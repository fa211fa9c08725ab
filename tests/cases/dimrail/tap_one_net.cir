* tap written with one net
.SUBCKT tap_one_net A Y VDD VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
R$3 VSS ptap1 A=1p P=4u
.ENDS tap_one_net
