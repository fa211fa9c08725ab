* three_sources with its lines, pins and diffusion terminals in reverse order
.SUBCKT three_sources_reversed X VSS VDD VDDH
MN_low VSS VDDH X VSS sg13_hv_nmos L=0.45u W=1u
MN_core VDD VDDH X VSS sg13_hv_nmos L=0.45u W=1u
MP_high VDDH VSS X VDDH sg13_hv_pmos L=0.45u W=1u
.ENDS three_sources_reversed
