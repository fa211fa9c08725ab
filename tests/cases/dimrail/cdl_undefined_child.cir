* buffer whose second instance calls a subcircuit that the file does not define
.SUBCKT cdl_inverter i o vdd vss
*.PININFO i:I o:O vdd:B vss:B
MN0 o i vss sub! sg13_lv_nmos m=2 w=0.5u l=130.00n ng=1
MP0 o i vdd vdd sg13_lv_pmos m=1 w=0.75u l=130.00n ng=1
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
.SUBCKT cdl_undefined_child A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XI0 A net1 VDD VSS / cdl_inverter
XI1 net1 Y VDD VSS / cdl_absent
.ENDS
