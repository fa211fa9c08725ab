* isolation latch: X follows A while ISO_N = 1 and keeps its value while ISO_N = 0
.SUBCKT iso_latch A ISO_N Y VDD VSS
MN_iso ISO ISO_N VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_iso ISO ISO_N VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_pass X ISO_N A VSS sg13_lv_nmos L=0.13u W=0.5u
MP_pass X ISO A VDD sg13_lv_pmos L=0.13u W=0.75u
MN_fwd XB X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_fwd XB X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_fb X XB VSS VSS sg13_lv_nmos L=1u W=0.15u
MP_fb X XB VDD VDD sg13_lv_pmos L=0.5u W=0.3u
MN_out Y XB VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_out Y XB VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS iso_latch
