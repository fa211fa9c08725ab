* VDDH inverter whose hv NMOS is 0.01 um narrower than the least hv width
.SUBCKT hv_nmos_w_0u29 A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.45u W=0.29u
MP_h Y A VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS hv_nmos_w_0u29
