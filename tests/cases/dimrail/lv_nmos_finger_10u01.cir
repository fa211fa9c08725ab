* core inverter in CDL whose NMOS has two fingers of 10.01 um, wider than the greatest lv finger
.SUBCKT lv_nmos_finger_10u01 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=20.02u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
.ENDS
