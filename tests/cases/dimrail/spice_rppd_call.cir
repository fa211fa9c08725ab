* core inverter behind a series rppd resistor, the resistor written as a subcircuit call with its substrate
.SUBCKT spice_rppd_call pad y vdd vss
XR pad core vss rppd l=2.0um w=1.0um
Xnmos vss core y vss sg13_lv_nmos l=0.13um w=0.5um
Xpmos vdd core y vdd sg13_lv_pmos l=0.13um w=0.75um
.ENDS
