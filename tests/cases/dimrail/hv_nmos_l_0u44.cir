* VDDH inverter whose hv NMOS is 0.01 um shorter than the least hv NMOS length
.SUBCKT hv_nmos_l_0u44 A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.44u W=1u
MP_h Y A VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS hv_nmos_l_0u44
