* hv inverter on VDDH feeding a core inverter
.SUBCKT hv_drives_lv A Y VDD VDDH VSS
MN_h X A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h X A VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MN Y X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS hv_drives_lv
