* pseudo-NMOS inverter, PMOS load always on
.SUBCKT pseudo_nmos_inverter A Y VDD VSS
MN_pd Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_load Y VSS VDD VDD sg13_lv_pmos L=0.13u W=0.3u
.ENDS pseudo_nmos_inverter
