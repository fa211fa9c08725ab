* di_iso_latch_x1 write through the pass gate against the keeper, from the weakest kit drivers

.param vdd=1.2
.option method=gear reltol=1e-3 trtol=0.15
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0
viso iso_n 0 {vdd}

* Write 1 from sg13g2_nor4_1
vup up 0 pulse({vdd} 0 1n 50p 50p 21n 60n)
xnor a_up up up up up vdd vss sg13g2_nor4_1
xup a_up iso_n y_up vdd vss di_iso_latch_x1
cup y_up 0 10f

* Write 0 from sg13g2_nand4_1
vdown down 0 pulse(0 {vdd} 1n 50p 50p 21n 60n)
xnand a_down down down down down vdd vss sg13g2_nand4_1
xdown a_down iso_n y_down vdd vss di_iso_latch_x1
cdown y_down 0 10f

.control
tran 5p 22n

* Read back the rail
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

* Time a write only once it has completed, because a stuck latch must give write_ok = 0 and
* no failed measure
if write_ok
  meas tran delay_up trig v(up) val=$&half fall=1 targ v(y_up) val=$&y_high rise=1
  meas tran delay_down trig v(down) val=$&half rise=1 targ v(y_down) val=$&y_low fall=1
  let write_rise_ns = delay_up * 1e9
  let write_fall_ns = delay_down * 1e9
  print write_rise_ns write_fall_ns
end
.endc

.end
