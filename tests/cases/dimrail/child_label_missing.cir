* two inverters from one input, extracted flat from a parent whose child cells carry the labels i and o
* The parent has no label of its own on the second output, so that net is named o alone.
.SUBCKT child_label_missing vdd ngate|o o core|i vss
M$1 ngate|o core|i vss vss sg13_lv_nmos L=0.13u W=0.5u
M$2 ngate|o core|i vdd vdd sg13_lv_pmos L=0.13u W=0.75u
M$3 o core|i vss vss sg13_lv_nmos L=0.13u W=0.5u
M$4 o core|i vdd vdd sg13_lv_pmos L=0.13u W=0.75u
.ENDS child_label_missing
