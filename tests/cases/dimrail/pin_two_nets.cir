* core inverter whose output label stands on two unjoined pieces of metal, one shared with a child label
.SUBCKT pin_two_nets A Y Y|O VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y|O A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS pin_two_nets
