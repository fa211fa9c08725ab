* core inverter whose output reaches y through an lvsres net breaker, written with no value
.SUBCKT cdl_lvsres a y vdd vss
MN0 net1 a vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 net1 a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
R1 net1 y lvsres w=2.6e-07 l=6e-07
.ENDS
