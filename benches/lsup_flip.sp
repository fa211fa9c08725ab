* di_lsup_x1 and di_lsup_x2 flip with the pull-downs against the cross-coupled pair

.param vdd=1.2 vddh=3.3
.option method=gear reltol=1e-3 trtol=0.15

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
va a 0 pulse(0 {vdd} 1n 50p 50p 21n 60n)
xdut a y vdd vddh vss di_lsup_x1
cload y 0 10f

* Flip x2 too, because its output inverter loads X twice as much
xdut2 a y2 vdd vddh vss di_lsup_x2
cload2 y2 0 20f

.control
tran 5p 43n

* Read back the rails
meas tran vdd_level find v(vdd) at=1n
meas tran vddh_level find v(vddh) at=1n
let a_half = vdd_level / 2
let y_low = 0.1 * vddh_level
let y_high = 0.9 * vddh_level

* Judge Y after each edge
meas tran y_after_rise find v(y) at=21n
meas tran y_after_fall find v(y) at=42.05n
meas tran y2_after_rise find v(y2) at=21n
meas tran y2_after_fall find v(y2) at=42.05n
let flip_ok_x1 = (y_after_rise gt y_high) and (y_after_fall lt y_low)
let flip_ok_x2 = (y2_after_rise gt y_high) and (y2_after_fall lt y_low)
let flip_ok = flip_ok_x1 and flip_ok_x2
print flip_ok_x1 flip_ok_x2 flip_ok

* Time a flip only once it has completed, because a stuck cell must give flip_ok = 0 and no
* failed measure
if flip_ok
  meas tran delay_rise trig v(a) val=$&a_half rise=1 targ v(y) val=$&y_high rise=1
  meas tran delay_fall trig v(a) val=$&a_half fall=1 targ v(y) val=$&y_low fall=1
  meas tran delay_rise_x2 trig v(a) val=$&a_half rise=1 targ v(y2) val=$&y_high rise=1
  meas tran delay_fall_x2 trig v(a) val=$&a_half fall=1 targ v(y2) val=$&y_low fall=1
  let delay_rise_ns = delay_rise * 1e9
  let delay_fall_ns = delay_fall * 1e9
  let delay_rise_x2_ns = delay_rise_x2 * 1e9
  let delay_fall_x2_ns = delay_fall_x2 * 1e9
  print delay_rise_ns delay_fall_ns delay_rise_x2_ns delay_fall_x2_ns
end
.endc

.end
