* down shifter: hv inverter on VDD takes A from VDDH, then a core inverter
.SUBCKT lsdn A Y VDD VDDH VSS
MN_in A_N A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_in A_N A VDD VDD sg13_hv_pmos L=0.45u W=1u
MN_out Y A_N VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_out Y A_N VDD VDD sg13_lv_pmos L=0.13u W=0.75u
.ENDS lsdn
