* core inverter in the schematic form of sg13g2_io, with pin names in lower case
.SUBCKT lowercase_pins i o vdd vss
*.PININFO i:I o:O vdd:B vss:B
MN0 o i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 o i vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
