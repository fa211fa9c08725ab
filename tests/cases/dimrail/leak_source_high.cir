* hv PMOS from VDDH to VDD, on while EN = 0, source on VDDH
.SUBCKT leak_source_high EN VDD VDDH VSS
MP_leak VDD EN VDDH VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS leak_source_high
