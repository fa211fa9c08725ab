* di_iso_hi_x1 with an NMOS clamp from X to VSS in place of the PMOS clamp to VDD
.SUBCKT iso_hi_nmos_clamp A ISO_N Y VDD VSS
*.PININFO A:I ISO_N:I Y:O VDD:B VSS:B
MN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
MP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
MN_clamp X ISO_N VSS VSS sg13_lv_nmos w=0.75u l=0.13u
MN_buf XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_buf XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS iso_hi_nmos_clamp
