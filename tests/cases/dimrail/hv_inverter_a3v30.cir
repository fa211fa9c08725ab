* hv inverter on VDDH, A from a supply at 3.30 V
.SUBCKT hv_inverter_a3v30 A Y VDDH VSS
MN_h Y A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_h Y A VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS hv_inverter_a3v30
