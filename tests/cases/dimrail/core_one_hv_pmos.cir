* core inverter driving an hv inverter on VDDH
.SUBCKT core_one_hv_pmos A Y VDD VDDH VSS
MN X A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP X A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_h Y X VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h Y X VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS core_one_hv_pmos
