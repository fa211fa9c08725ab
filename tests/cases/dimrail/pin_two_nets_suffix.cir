* core inverter whose parent labels Y on the output and again on the input, which carries no other label
* The kit deck tells the two nets apart by a suffix, Y and Y$1.
.SUBCKT pin_two_nets_suffix VSS Y Y$1 VDD
M$1 VSS Y$1 Y VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.2675p AD=0.2675p PS=2.07u
+ PD=2.07u rfmode=0
M$2 VDD Y$1 Y VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u
+ PD=2.18u rfmode=0
.ENDS pin_two_nets_suffix
