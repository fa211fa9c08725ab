* core inverter behind a series rhigh resistor, its model written as $rhigh without brackets
.SUBCKT cdl_rhigh_sub pad y vdd vss
RR1 pad core 3.1583k $SUB=vss $rhigh w=0.5e-6 l=0.96e-6 b=0
MN0 y core vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y core vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
.ENDS
