* core inverters on VDD and on a second supply VDDH
.SUBCKT second_supply_1v20 A B Y Z VDD VDDH VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_h Z B VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_h Z B VDDH VDDH sg13_lv_pmos L=0.13u W=0.75u
.ENDS second_supply_1v20
