* sg13g2_LevelUp switching from the kit's own netlist at tt
* Run from the project root with the kit's .spiceinit in the current folder:
* PDK=ihp-sg13g2 ngspice -b benches/studies/levelup_switching.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.temp 25
.param vdd=1.2 vddh=3.3

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
va a 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
xkit vdd vddh vss a y sg13g2_LevelUp
cload y 0 10f

.control
tran 5p 20n

* Measure delays and levels
meas tran delay_rise trig v(a) val=0.6 rise=1 targ v(y) val=1.65 rise=1
meas tran delay_fall trig v(a) val=0.6 fall=1 targ v(y) val=1.65 fall=1
meas tran y_high find v(y) at=4.5n
meas tran y_low find v(y) at=9.5n
.endc
.end
