* core inverter whose output drives an npn13g2 emitter follower, with the model written as $[npn13g2]
*.GLOBAL sub!
.SUBCKT cdl_npn a y vdd vss
MN0 net1 a vss vss sg13_lv_nmos m=1 w=500.0n l=130.00n ng=1
MP0 net1 a vdd vdd sg13_lv_pmos m=1 w=750.0n l=130.00n ng=1
Q0 vdd net1 y sub! $[npn13g2] we=0.07u le=0.9u m=1
.ENDS
