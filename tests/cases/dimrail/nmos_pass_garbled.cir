* NMOS-only pass device into a core inverter, cut short in its pass device line
.SUBCKT nmos_pass_garbled A Y VDD VSS
MN_pass X VDD
MN Y X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS nmos_pass_garbled
