* di_iso_latch_x1 keeper writes on the schematic at -40 C and 1.08 V, one process a run
* Run it once for each process from a folder that holds the kit's .spiceinit, with mos_tt in both
* .lib lines changed, for example with the project root in ROOT:
* for p in tt ss sf fs; do sed "s/mos_tt/mos_$p/" $ROOT/benches/studies/latch_write_processes.sp > write_$p.sp;
*   PDK=ihp-sg13g2 ngspice -b write_$p.sp; done
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-3 trtol=0.15
.temp -40
.param vdd=1.08

* Define the schematic latch
.subckt latch A ISO_N Y VDD VSS
XMN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_keep X XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP_keep X XB VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XMN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

vdd vdd 0 {vdd}
vss vss 0 0
viso iso_n 0 {vdd}

* Write 1 from sg13g2_nor4_1
vup up 0 pulse({vdd} 0 1n 50p 50p 21n 60n)
xnor a_up up up up up vdd vss sg13g2_nor4_1
xup a_up iso_n y_up vdd vss latch
cup y_up 0 10f

* Write 0 from sg13g2_nand4_1
vdown down 0 pulse(0 {vdd} 1n 50p 50p 21n 60n)
xnand a_down down down down down vdd vss sg13g2_nand4_1
xdown a_down iso_n y_down vdd vss latch
cdown y_down 0 10f

.control
tran 5p 22n

* Set thresholds from the rail
meas tran vdd_level find v(vdd) at=0.5n
let half = vdd_level / 2
let y_high = 0.9 * vdd_level
let y_low = 0.1 * vdd_level

* Judge outputs before and after
meas tran up_before find v(y_up) at=0.9n
meas tran down_before find v(y_down) at=0.9n
meas tran up_after find v(y_up) at=21n
meas tran down_after find v(y_down) at=21n
let write_ok = (up_before lt y_low) and (up_after gt y_high) and (down_before gt y_high) and (down_after lt y_low)
print write_ok

* Time the completed writes
if write_ok
  meas tran delay_up trig v(up) val=$&half fall=1 targ v(y_up) val=$&y_high rise=1
  meas tran delay_down trig v(down) val=$&half rise=1 targ v(y_down) val=$&y_low fall=1
  let write_rise_ns = delay_up * 1e9
  let write_fall_ns = delay_down * 1e9
  print write_rise_ns write_fall_ns
end
.endc

.end
