* Magic-style device call with a terminal missing
.subckt magic_three_terminals A Y VDD VSS
X0 Y A VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ends magic_three_terminals
