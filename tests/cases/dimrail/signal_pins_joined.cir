* NAND2 whose two input labels sit on one net
.SUBCKT signal_pins_joined A|B Y VDD VSS
MN_a Y A|B MID VSS sg13_lv_nmos L=0.13u W=0.5u
MN_b MID A|B VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_a Y A|B VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MP_b Y A|B VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS signal_pins_joined
