* di_lsup_x1 with its output PMOS held off by VDDH
* Kit deck extraction of di_lsup_x1 with the gate of M$8 (the output PMOS from VDDH to Y) moved onto VDDH
.SUBCKT lsup_pullup_off VSS VDDH A Y VDD
M$1 \$4 A VSS VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.17p AD=0.17p PS=1.68u PD=1.68u rfmode=0
M$2 VSS A \$3 VSS sg13_hv_nmos L=0.45u W=1.9u AS=0.646p AD=0.646p PS=4.48u PD=4.48u rfmode=0
M$3 \$6 \$4 VSS VSS sg13_hv_nmos L=0.45u W=1.9u AS=0.646p AD=0.646p PS=4.48u PD=4.48u rfmode=0
M$4 Y \$3 VSS VSS sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u PD=2.68u rfmode=0
M$5 \$4 A VDD VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u PD=2.18u rfmode=0
M$6 \$3 \$6 VDDH VDDH sg13_hv_pmos L=0.45u W=0.3u AS=0.102p AD=0.1091p PS=1.28u PD=0.99u rfmode=0
M$7 VDDH \$3 \$6 VDDH sg13_hv_pmos L=0.45u W=0.3u AS=0.1091p AD=0.102p PS=0.99u PD=1.28u rfmode=0
M$8 VDDH VDDH Y VDDH sg13_hv_pmos L=0.45u W=1.16u AS=0.2193p AD=0.2193p PS=1.95u PD=1.95u rfmode=0
.ENDS lsup_pullup_off
