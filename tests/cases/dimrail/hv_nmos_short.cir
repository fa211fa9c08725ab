* VDDH inverter whose hv NMOS is drawn at the core length of 0.13 um, below the hv model range
.SUBCKT hv_nmos_short A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.13u W=1u
MP_h Y A VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS hv_nmos_short
