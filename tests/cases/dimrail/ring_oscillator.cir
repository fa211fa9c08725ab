* three-inverter ring, which has no stable state
.SUBCKT ring_oscillator Y VDD VSS
MN1 N1 Y VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP1 N1 Y VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN2 N2 N1 VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP2 N2 N1 VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN3 Y N2 VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP3 Y N2 VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS ring_oscillator
