* core inverter loaded by MIM capacitors in the forms that the kit's reader takes: the value before
* $[cap_cmim], the value as C= after cap_cmim, and a three-terminal rfcmim
*.GLOBAL sub!
.SUBCKT cdl_capacitors a y vdd vss
MN0 y a vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 y a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
C0 y vss 74.620f $[cap_cmim] w=6.99u l=6.99u m=1
C1 y vdd cap_cmim w=6.99u l=6.99u m=1 C=74.620f
C2 y mid sub! rfcmim w=7u l=7u wfeed=3u m=1 C=74.823f
.ENDS
