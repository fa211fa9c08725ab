* core inverter extracted flat from a parent that places a child cell whose own label A sits on the Y net
* The kit deck joins the two labels on that net as A|Y, while the parent's A label names the input alone.
.SUBCKT child_label_reuses_pin_reversed VSS A|Y A VDD
M$1 VSS A A|Y VSS sg13_lv_nmos L=0.13u W=0.5u AS=0.2675p AD=0.2675p PS=2.07u
+ PD=2.07u rfmode=0
M$2 VDD A A|Y VDD sg13_lv_pmos L=0.13u W=0.75u AS=0.255p AD=0.255p PS=2.18u
+ PD=2.18u rfmode=0
.ENDS child_label_reuses_pin_reversed
