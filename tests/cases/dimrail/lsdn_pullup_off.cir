* di_lsdn_x1 with its output PMOS held off by VDD
* Kit deck extraction of di_lsdn_x1 with the gate of the lv PMOS from VDD to Y moved onto VDD
.SUBCKT lsdn_pullup_off VSS VDD Y A
M$1 VSS \$4 Y VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u PD=2.16u rfmode=0
M$2 VSS A \$4 VSS sg13_hv_nmos L=0.45u W=0.5u AS=0.17p AD=0.17p PS=1.68u PD=1.68u rfmode=0
M$3 VDD VDD Y VDD sg13_lv_pmos L=0.13u W=1u AS=0.34p AD=0.34p PS=2.68u PD=2.68u rfmode=0
M$4 VDD A \$4 VDD sg13_hv_pmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u PD=2.68u rfmode=0
.ENDS lsdn_pullup_off
