* di_lsup_x1 as the kit deck extracts it, with its supplies named vdd, iovdd and vss as in sg13g2_io
.SUBCKT renamed_supplies vss iovdd a y vdd
M$1 \$4 a vss vss sg13_lv_nmos L=0.13u W=0.5u AS=0.17p AD=0.17p PS=1.68u PD=1.68u rfmode=0
M$2 vss a \$3 vss sg13_hv_nmos L=0.45u W=1.9u AS=0.646p AD=0.646p PS=4.48u PD=4.48u rfmode=0
M$3 \$6 \$4 vss vss sg13_hv_nmos L=0.45u W=1.9u AS=0.646p AD=0.646p PS=4.48u PD=4.48u rfmode=0
M$4 y \$3 vss vss sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u PD=2.68u rfmode=0
M$5 \$4 a vdd vdd sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u PD=2.18u rfmode=0
M$6 \$3 \$6 iovdd iovdd sg13_hv_pmos L=0.45u W=0.3u AS=0.102p AD=0.1091p PS=1.28u PD=0.99u rfmode=0
M$7 iovdd \$3 \$6 iovdd sg13_hv_pmos L=0.45u W=0.3u AS=0.1091p AD=0.102p PS=0.99u PD=1.28u rfmode=0
M$8 iovdd \$3 y iovdd sg13_hv_pmos L=0.45u W=1.16u AS=0.2193p AD=0.2193p PS=1.95u PD=1.95u rfmode=0
.ENDS renamed_supplies
