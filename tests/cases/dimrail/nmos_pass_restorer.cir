* NMOS-only pass device into a core inverter, with a PMOS restorer from VDD to X
.SUBCKT nmos_pass_restorer A Y VDD VSS
MN_pass X VDD A VSS sg13_lv_nmos L=0.13u W=0.5u
MN Y X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MP_restore X Y VDD VDD sg13_lv_pmos L=0.5u W=0.3u
.ENDS nmos_pass_restorer
