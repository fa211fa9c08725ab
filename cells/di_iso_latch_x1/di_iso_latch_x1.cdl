* di_iso_latch_x1 schematic
* Y = A while ISO_N = 1, else the last A. A reaches only the pass-gate diffusion, so it may float while ISO_N = 0.
* The keeper is thick oxide, so its gates under VDD carry no tunnelling current in standby.

.SUBCKT di_iso_latch_x1 A ISO_N Y VDD VSS
*.PININFO A:I ISO_N:I Y:O VDD:B VSS:B
MN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
MP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
MN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN_keep X XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
MP_keep X XB VDD VDD sg13_hv_pmos w=0.3u l=0.45u
MN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
