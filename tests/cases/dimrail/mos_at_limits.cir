* a core and a VDDH inverter of parallel devices, each class with one device at its least L and W
* and one at its greatest L and finger W; the hv PMOS sits at 0.40 um, where an hv NMOS would be refused
.SUBCKT mos_at_limits A Y B Z VDD VDDH VSS
MN_least Y A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN_most Y A VSS VSS sg13_lv_nmos m=1 w=10u l=10u ng=1
MP_least Y A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP_most Y A VDD VDD sg13_lv_pmos m=2 w=20u l=10u ng=2
MN_h_least Z B VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN_h_most Z B VSS VSS sg13_hv_nmos m=1 w=10u l=10u ng=1
MP_h_least Z B VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MP_h_most Z B VDDH VDDH sg13_hv_pmos m=1 w=30u l=10u ng=3
.ENDS mos_at_limits
