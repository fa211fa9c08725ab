* di_iso_lo_x1 with its pass NMOS gated by XB
* Kit deck extraction of di_iso_lo_x1 with the gate of M$3 (A to X) moved from ISO_N to XB
.SUBCKT iso_lo_pass_from_xb VSS VDD Y A ISO_N
M$1 Y \$7 VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.15455p PS=2.16u PD=1.195u rfmode=0
M$2 VSS ISO_N \$4 VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.15455p AD=0.17p PS=1.195u PD=1.68u rfmode=0
M$3 A \$7 \$6 VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.17p AD=0.095p PS=1.68u PD=0.88u rfmode=0
M$4 \$6 \$4 VSS VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.095p AD=0.11375p PS=0.88u PD=0.955u rfmode=0
M$5 VSS \$6 \$7 VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.11375p AD=0.17p PS=0.955u PD=1.68u rfmode=0
M$6 VDD ISO_N \$4 VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.213125p AD=0.255p PS=1.455u PD=2.18u rfmode=0
M$7 Y \$7 VDD VDD sg13_lv_pmos L=0.13u W=1u AS=0.34p AD=0.213125p PS=2.68u PD=1.455u rfmode=0
M$8 A \$4 \$6 VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u PD=2.18u rfmode=0
M$9 VDD \$6 \$7 VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u PD=2.18u rfmode=0
.ENDS iso_lo_pass_from_xb
