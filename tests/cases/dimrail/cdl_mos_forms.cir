* core buffer in the CDL form of the kit's libraries: option lines, a global substrate, MOS lines
* with m=, ng=, nrd= and nrs=, a bus-indexed instance name, a continued line and a tap call
*.BIPOLAR
*.RESI = 2000
*.SCALE METER
*.MEGA
.PARAM

*.GLOBAL sub!
*.PIN sub!

.SUBCKT cdl_mos_forms a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
MN0<0> net1 a vss sub! sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0<0> net1 a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1 nrd=0 nrs=0
MN1 y net1 vss sub! sg13_lv_nmos m=2 w=740.00n l=130.00n ng=2
MP1 y net1 vdd vdd sg13_lv_pmos m=2 w=1.0u l=130.00n ng=2
+ nrd=0 nrs=0
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
