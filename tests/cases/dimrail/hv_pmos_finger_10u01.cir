* VDDH inverter in CDL whose hv PMOS has three fingers of 10.01 um, wider than the greatest hv finger
.SUBCKT hv_pmos_finger_10u01 A Y VDDH VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1u l=450.00n ng=1
MP0 Y A VDDH VDDH sg13_hv_pmos m=1 w=30.03u l=450.00n ng=3
.ENDS
