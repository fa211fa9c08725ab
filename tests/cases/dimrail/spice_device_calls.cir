* core inverter with antenna diodes as the kit's SPICE views write it: devices as subcircuit calls, sizes in um
.SUBCKT spice_device_calls a y vdd vss
Xnmos vss a y vss sg13_lv_nmos l=0.13um w=0.5um
Xpmos vdd a y vdd sg13_lv_pmos l=0.13um w=0.75um
XDN vss a dantenna l=0.78um w=0.78um
XDP a vdd dpantenna l=1.34um w=1.05um
.ENDS
