* core inverter whose substrate net is tied to VSS by a tap written with no value, as the kit deck writes it
.SUBCKT tap_no_value A Y VDD VSS
M$1 Y A VSS \$1 sg13_lv_nmos L=0.13u W=0.5u
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
R$3 VSS \$1 ptap1 A=1p P=4u
.ENDS tap_no_value
