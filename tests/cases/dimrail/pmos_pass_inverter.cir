* PMOS-only pass device, always on, into a core inverter
.SUBCKT pmos_pass_inverter A Y VDD VSS
MP_pass X VSS A VDD sg13_lv_pmos L=0.13u W=0.75u
MN Y X VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y X VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS pmos_pass_inverter
