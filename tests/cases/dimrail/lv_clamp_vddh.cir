* core inverter beside an off lv NMOS from VDDH to VSS
.SUBCKT lv_clamp_vddh A Y VDD VDDH VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_clamp VDDH VSS VSS VSS sg13_lv_nmos L=0.13u W=0.5u
.ENDS lv_clamp_vddh
