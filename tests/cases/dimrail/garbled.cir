* core inverter cut short in its first device line
.SUBCKT garbled A Y VDD VSS
MN Y A
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS garbled
