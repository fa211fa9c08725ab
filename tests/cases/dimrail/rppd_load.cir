* NMOS with a poly resistor load, a device class Dimrail does not know
.SUBCKT rppd_load A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
R_load VDD Y rppd w=0.5u l=2u r=2.5k
.ENDS rppd_load
