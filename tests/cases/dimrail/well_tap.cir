* core inverter whose PMOS well NW reaches VDD through a well tap
.SUBCKT well_tap A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP Y A VDD NW sg13_lv_pmos L=0.13u W=0.75u
R_tap NW VDD ntap1 A=1p P=4u r=1
.ENDS well_tap
