* core inverter and VDDH inverter, with the core PMOS placed in the VDDH well
.SUBCKT shared_well A B Y Z VDD VDDH VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDDH sg13_lv_pmos L=0.13u W=0.75u
MN_h Z B VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h Z B VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS shared_well
