* VDD discharge stack of two hv NMOS, on while OFF = 1
.SUBCKT supply_discharge OFF VDD VDDH VSS
MN_top MID OFF VDD VSS sg13_hv_nmos L=0.45u W=1u
MN_bottom VSS OFF MID VSS sg13_hv_nmos L=0.45u W=1u
.ENDS supply_discharge
