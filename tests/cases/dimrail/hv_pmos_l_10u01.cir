* VDDH inverter whose hv PMOS is 0.01 um longer than the greatest hv length
.SUBCKT hv_pmos_l_10u01 A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h Y A VDDH VDDH sg13_hv_pmos L=10.01u W=1u
.ENDS hv_pmos_l_10u01
