* core inverter as Magic extracts it, devices as subcircuit calls and wiring capacitance
.subckt magic_inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
Cw0 A VDD 1.4984e-16
Cw1 Y VSS 2.1298e-16
.ends magic_inverter
