* node between an NMOS to VSS and a PMOS to VDD with separate gates
.SUBCKT dead_node B C Y VDD VSS
MN X B VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP X C VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_out Y X VSS VSS sg13_hv_nmos L=0.45u W=1u
.ENDS dead_node
