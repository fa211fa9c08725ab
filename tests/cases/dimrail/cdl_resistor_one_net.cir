* core inverter behind a series rppd resistor whose second net is missing
.SUBCKT cdl_resistor_one_net pad y vdd vss
MN0 y core vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y core vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
RR0 pad $SUB=vss $[res_rppd] m=1 l=2u w=1u
.ENDS
