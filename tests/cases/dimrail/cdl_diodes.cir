* core inverter with antenna diodes on its input, written as the kit's CDL writes them, with m=, w= and l=
*.GLOBAL sub!
.SUBCKT cdl_diodes a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
MN0 y a vss sub! sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
DD0 sub! a dantenna m=1 w=780n l=780n a=608.4f p=3.12u
DD1 a vdd dpantenna m=1 w=1.05u l=1.34u a=1.407p p=4.78u
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
