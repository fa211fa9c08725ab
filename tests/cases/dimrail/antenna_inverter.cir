* core inverter with antenna diodes on its input
.SUBCKT antenna_inverter A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
D_n VSS A dantenna A=0.6084p P=3.12u m=1
D_p A VDD dpantenna A=1.407p P=4.78u m=1
.ENDS antenna_inverter
