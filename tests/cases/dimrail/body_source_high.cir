* PMOS in the VDD well with its source pulled to VDDH
.SUBCKT body_source_high X VDD VDDH VSS
MP_up X VSS VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MP_core VDD VDDH X VDD sg13_hv_pmos L=0.45u W=1u
.ENDS body_source_high
