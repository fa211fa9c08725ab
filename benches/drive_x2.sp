* x2 shifters into four times the x1 load, against x1 into its own and into the same

.param vdd=1.2 vddh=3.3
.option method=gear reltol=1e-3 trtol=0.15

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* Drive the up shifters
vup up 0 pulse(0 {vdd} 1n 80p 80p 10n 20n)
xup1 up yup1 vdd vddh vss di_lsup_x1
cup1 yup1 0 15f
xup2 up yup2 vdd vddh vss di_lsup_x2
cup2 yup2 0 60f
xup1h up yup1h vdd vddh vss di_lsup_x1
cup1h yup1h 0 60f

* Drive the down shifters
vdown down 0 pulse(0 {vddh} 1n 80p 80p 10n 20n)
xdown1 down ydown1 vdd vss di_lsdn_x1
cdown1 ydown1 0 15f
xdown2 down ydown2 vdd vss di_lsdn_x2
cdown2 ydown2 0 60f
xdown1h down ydown1h vdd vss di_lsdn_x1
cdown1h ydown1h 0 60f

.control
tran 2p 22n

* Read back the rails
meas tran vdd_level find v(vdd) at=0.5n
meas tran vddh_level find v(vddh) at=0.5n
let core_half = vdd_level / 2
let io_half = vddh_level / 2

* Time edges at half swing
meas tran up1_rise trig v(up) val=$&core_half rise=1 targ v(yup1) val=$&io_half rise=1
meas tran up1_fall trig v(up) val=$&core_half fall=1 targ v(yup1) val=$&io_half fall=1
meas tran up2_rise trig v(up) val=$&core_half rise=1 targ v(yup2) val=$&io_half rise=1
meas tran up2_fall trig v(up) val=$&core_half fall=1 targ v(yup2) val=$&io_half fall=1
meas tran down1_rise trig v(down) val=$&io_half rise=1 targ v(ydown1) val=$&core_half rise=1
meas tran down1_fall trig v(down) val=$&io_half fall=1 targ v(ydown1) val=$&core_half fall=1
meas tran down2_rise trig v(down) val=$&io_half rise=1 targ v(ydown2) val=$&core_half rise=1
meas tran down2_fall trig v(down) val=$&io_half fall=1 targ v(ydown2) val=$&core_half fall=1
meas tran up1h_rise trig v(up) val=$&core_half rise=1 targ v(yup1h) val=$&io_half rise=1
meas tran up1h_fall trig v(up) val=$&core_half fall=1 targ v(yup1h) val=$&io_half fall=1
meas tran down1h_rise trig v(down) val=$&io_half rise=1 targ v(ydown1h) val=$&core_half rise=1
meas tran down1h_fall trig v(down) val=$&io_half fall=1 targ v(ydown1h) val=$&core_half fall=1

* Compare x2 with x1
let lsup_x2_drive = up2_rise / up1_rise
if up2_fall / up1_fall > lsup_x2_drive
  let lsup_x2_drive = up2_fall / up1_fall
end
let lsdn_x2_drive = down2_rise / down1_rise
if down2_fall / down1_fall > lsdn_x2_drive
  let lsdn_x2_drive = down2_fall / down1_fall
end

* Compare at equal load
let lsup_x2_gain = up2_rise / up1h_rise
if up2_fall / up1h_fall > lsup_x2_gain
  let lsup_x2_gain = up2_fall / up1h_fall
end
let lsdn_x2_gain = down2_rise / down1h_rise
if down2_fall / down1h_fall > lsdn_x2_gain
  let lsdn_x2_gain = down2_fall / down1h_fall
end

* Print the delays in ps
let up1_rise_ps = up1_rise * 1e12
let up1_fall_ps = up1_fall * 1e12
let up2_rise_ps = up2_rise * 1e12
let up2_fall_ps = up2_fall * 1e12
let down1_rise_ps = down1_rise * 1e12
let down1_fall_ps = down1_fall * 1e12
let down2_rise_ps = down2_rise * 1e12
let down2_fall_ps = down2_fall * 1e12
print up1_rise_ps up1_fall_ps up2_rise_ps up2_fall_ps down1_rise_ps down1_fall_ps down2_rise_ps down2_fall_ps
let up1h_rise_ps = up1h_rise * 1e12
let up1h_fall_ps = up1h_fall * 1e12
let down1h_rise_ps = down1h_rise * 1e12
let down1h_fall_ps = down1h_fall * 1e12
print up1h_rise_ps up1h_fall_ps down1h_rise_ps down1h_fall_ps
print lsup_x2_drive lsdn_x2_drive lsup_x2_gain lsdn_x2_gain
.endc

.end
