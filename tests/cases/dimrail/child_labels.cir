* two inverters from one input, extracted flat from a parent whose child cells carry the labels i and o
* The pgate inverter has lost its PMOS, so pgate floats while core is 0.
.SUBCKT child_labels vdd ngate|o o|pgate core|i vss
M$1 ngate|o core|i vss vss sg13_lv_nmos L=0.13u W=0.5u
M$2 ngate|o core|i vdd vdd sg13_lv_pmos L=0.13u W=0.75u
M$3 o|pgate core|i vss vss sg13_lv_nmos L=0.13u W=0.5u
.ENDS child_labels
