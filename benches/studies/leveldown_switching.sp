* sg13g2_LevelDown switching from the kit's own netlist at tt
* Run from the project root with the kit's .spiceinit in the current folder:
* PDK=ihp-sg13g2 ngspice -b benches/studies/leveldown_switching.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.global sub!
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.temp 25
.param vdd=1.2 vddh=3.3

vdd vdd 0 {vdd}
viovdd iovdd 0 {vddh}
vss vss 0 0

* Keep the kit cell's secondary ESD protection between pad and core, as the kit draws it, and tie
* the substrate node of its resistor, which the kit's netlist leaves open
vsub sub! 0 0
va a 0 pulse(0 {vddh} 1n 50p 50p 4n 10n)
xkit vdd vss iovdd vss a y sg13g2_LevelDown
cload y 0 10f

.control
* Stop at 5.7 ns, after Y has crossed half VDD on the falling edge, because a little later ngspice
* finds no time step in the protection's antenna diode (timestep too small)
tran 5p 5.7n

* Measure delays and high level
meas tran delay_rise trig v(a) val=1.65 rise=1 targ v(y) val=0.6 rise=1
meas tran delay_fall trig v(a) val=1.65 fall=1 targ v(y) val=0.6 fall=1
meas tran y_high find v(y) at=4.5n
.endc
.end
