* latch node written from a pin through a transmission gate against a keeper
.SUBCKT keeper D EN Y VDD VSS
MN_en EN_N EN VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_en EN_N EN VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_pass X EN D VSS sg13_lv_nmos L=0.13u W=0.5u
MP_pass X EN_N D VDD sg13_lv_pmos L=0.13u W=0.75u
MN_fwd XB X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_fwd XB X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_keep X XB VSS VSS sg13_lv_nmos L=0.5u W=0.3u
MP_keep X XB VDD VDD sg13_lv_pmos L=0.5u W=0.3u
MN_out Y XB VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_out Y XB VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS keeper
