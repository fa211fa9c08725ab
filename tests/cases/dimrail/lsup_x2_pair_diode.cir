* di_lsup_x2 with one finger of the X pair PMOS gated by X instead of XB
.SUBCKT lsup_x2_pair_diode A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN_inv0 A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN_inv1 A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_inv0 A_N A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP_inv1 A_N A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN_x0 X A VSS VSS sg13_hv_nmos w=1.9u l=0.45u
MN_x1 X A VSS VSS sg13_hv_nmos w=1.9u l=0.45u
MN_xb0 XB A_N VSS VSS sg13_hv_nmos w=1.9u l=0.45u
MN_xb1 XB A_N VSS VSS sg13_hv_nmos w=1.9u l=0.45u
MP_x0 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
MP_x1 X X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
MP_xb0 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
MP_xb1 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
MP_out0 Y X VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
MP_out1 Y X VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
MP_out2 Y X VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
MP_out3 Y X VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
MN_out0 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN_out1 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ENDS lsup_x2_pair_diode
