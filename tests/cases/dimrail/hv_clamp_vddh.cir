* core inverter beside an off hv NMOS from VDDH to VSS
.SUBCKT hv_clamp_vddh A Y VDD VDDH VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_clamp VDDH VSS VSS VSS sg13_hv_nmos L=0.45u W=1u
.ENDS hv_clamp_vddh
