* PMOS in the VDD well with its drain pulled to VDDH
.SUBCKT body_drain_high X VDD VDDH VSS
MP_up X VSS VDDH VDDH sg13_hv_pmos L=0.45u W=1u
MP_core X VDDH VDD VDD sg13_hv_pmos L=0.45u W=1u
.ENDS body_drain_high
