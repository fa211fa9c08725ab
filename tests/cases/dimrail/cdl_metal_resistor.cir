* core inverter whose output reaches y through a Metal1 resistor, written with its value before $[res_metal1]
.SUBCKT cdl_metal_resistor a y vdd vss
MN0 net1 a vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 net1 a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
Rm1 net1 y 20m $[res_metal1] l=1u w=5u
.ENDS
