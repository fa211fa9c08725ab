* core inverter behind a series poly resistor, written as the kit's CDL writes it: a value, the
* substrate as $SUB=, the model as $[res_rppd] and a parameter on a continued line
*.GLOBAL sub!
.SUBCKT cdl_rppd_sub pad y vdd vss
*.PININFO pad:I y:O vdd:B vss:B
RR0 pad core 586.899 $SUB=sub! $[res_rppd] m=1 l=2u w=1u ps=180n trise=0.0
+ b=0
MN0 y core vss sub! sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y core vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
XR1 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
