* DCVSL up shifter with enable in the form of di_lsup_en_x1, whose Y is 0 while EN = 0
.SUBCKT lsup_en A EN Y VDD VDDH VSS
MN_inv A_N A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_inv A_N A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_eninv EN_N EN VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_eninv EN_N EN VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MN_x X A S VSS sg13_hv_nmos L=0.45u W=1.9u
MN_en S EN VSS VSS sg13_hv_nmos L=0.45u W=1.9u
MN_xb XB A_N VSS VSS sg13_hv_nmos L=0.45u W=1.9u
MN_clamp XB EN_N VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_x X XB VDDH VDDH sg13_hv_pmos L=0.45u W=0.3u
MP_xb XB X VDDH VDDH sg13_hv_pmos L=0.45u W=0.3u
MP_out Y X VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MN_out Y X VSS VSS sg13_hv_nmos L=0.45u W=1u
.ENDS lsup_en
