* core inverter behind a series rsil resistor, its substrate written as a third net and its value as R=
.SUBCKT cdl_rsil_three_nets pad y vdd vss
Rs1 pad core vss rsil m=1 l=0.5u w=0.5u R=3.1583k
MN0 y core vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y core vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
.ENDS
