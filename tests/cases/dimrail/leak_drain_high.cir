* hv PMOS from VDDH to VDD, on while EN = 0, drain on VDDH
.SUBCKT leak_drain_high EN VDD VDDH VSS
MP_leak VDDH EN VDD VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS leak_drain_high
