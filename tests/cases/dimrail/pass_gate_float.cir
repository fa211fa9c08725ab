* NMOS-only pass gate into an inverter, X undriven while EN = 0
.SUBCKT pass_gate_float A EN Y VDD VSS
MN_pass X EN A VSS sg13_lv_nmos L=0.13u W=0.5u
MN Y X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS pass_gate_float
