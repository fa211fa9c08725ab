* level-restorer half latch on VDDH with an hv pull-down driven from the core
.SUBCKT restorer A Y VDD VDDH VSS
MN_inv A_N A VSS VSS sg13_lv_nmos L=0.13u W=0.5u
MP_inv A_N A VDD VDD sg13_lv_pmos L=0.13u W=0.75u
MN_pd X A VSS VSS sg13_hv_nmos L=0.45u W=1.9u
MN_lat Z X VSS VSS sg13_hv_nmos L=0.9u W=0.3u
MP_lat Z X VDDH VDDH sg13_hv_pmos L=0.45u W=0.3u
MP_rst X Z VDDH VDDH sg13_hv_pmos L=0.9u W=0.3u
MN_reset Z A_N VSS VSS sg13_hv_nmos L=0.45u W=1.9u
MN_out Y Z VSS VSS sg13_hv_nmos L=0.45u W=1u
MP_out Y Z VDDH VDDH sg13_hv_pmos L=0.45u W=1.16u
.ENDS restorer
