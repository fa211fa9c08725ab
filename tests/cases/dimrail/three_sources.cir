* VDDH, VDD and VSS all driving X at once
.SUBCKT three_sources VDDH VDD VSS X
MP_high X VSS VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MN_core X VDDH VDD VSS sg13_hv_nmos L=0.45u W=1u
MN_low X VDDH VSS VSS sg13_hv_nmos L=0.45u W=1u
.ENDS three_sources
