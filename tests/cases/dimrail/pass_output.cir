* NMOS pass gate straight to the output pin
.SUBCKT pass_output A EN Y VDD VSS
MN_pass Y EN A VSS sg13_lv_nmos L=0.13u W=0.5u
.ENDS pass_output
