* core buffer of two CDL inverter instances whose NMOS bodies sit on the global sub!, which only
* the parent's tap ties to vss
*.GLOBAL sub!
.SUBCKT cdl_global_inverter i o vdd vss
*.PININFO i:I o:O vdd:B vss:B
MN0 o i vss sub! sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 o i vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
.ENDS
.SUBCKT cdl_global_substrate a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
XI0 a net1 vdd vss / cdl_global_inverter
XI1 net1 y vdd vss / cdl_global_inverter
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
