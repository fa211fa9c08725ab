* di_lsdn_x2 with one input NMOS finger on Y instead of AN
.SUBCKT lsdn_x2_in_drain_y A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN_in0 AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN_in1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MP_in0 AN A VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP_in1 AN A VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MN_out0 Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_out1 Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_out0 Y AN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MP_out1 Y AN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS lsdn_x2_in_drain_y
