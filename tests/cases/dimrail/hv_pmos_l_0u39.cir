* VDDH inverter whose hv PMOS is 0.01 um shorter than the least hv PMOS length
.SUBCKT hv_pmos_l_0u39 A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h Y A VDDH VDDH sg13_hv_pmos L=0.39u W=1u
.ENDS hv_pmos_l_0u39
