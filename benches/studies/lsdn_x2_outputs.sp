* di_lsdn_x2 inverter options on the schematic at tt
* Run from the project root with the kit's .spiceinit in the current folder:
* PDK=ihp-sg13g2 ngspice -b benches/studies/lsdn_x2_outputs.sp
* The devices take the diffusion areas that the kit's model estimates when none are given, and no
* wiring, so the delays compare the options with each other and differ from the extracted cells'.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.option method=gear reltol=1e-3 trtol=0.15
.temp 25
.param vdd=1.2 vddh=3.3

* Define the inverter fingers
.subckt input A AN VDD VSS
XMN_in AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP_in AN A VDD VDD sg13_hv_pmos w=1.0u l=0.45u
.ends

.subckt output AN Y VDD VSS
XMN_out Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y AN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

* Give option hNlM N fingers of the di_lsdn_x1 hv inverter and M of its lv inverter, so h1l1 is
* the di_lsdn_x1 schematic, h1l2 the first x2 candidate and h2l2 the di_lsdn_x2 schematic
.subckt h1l1 A Y VDD VSS
xin0 A AN VDD VSS input
xout0 AN Y VDD VSS output
.ends

.subckt h1l2 A Y VDD VSS
xin0 A AN VDD VSS input
xout0 AN Y VDD VSS output
xout1 AN Y VDD VSS output
.ends

.subckt h2l2 A Y VDD VSS
xin0 A AN VDD VSS input
xin1 A AN VDD VSS input
xout0 AN Y VDD VSS output
xout1 AN Y VDD VSS output
.ends

.subckt h2l4 A Y VDD VSS
xin0 A AN VDD VSS input
xin1 A AN VDD VSS input
xout0 AN Y VDD VSS output
xout1 AN Y VDD VSS output
xout2 AN Y VDD VSS output
xout3 AN Y VDD VSS output
.ends

.subckt h4l2 A Y VDD VSS
xin0 A AN VDD VSS input
xin1 A AN VDD VSS input
xin2 A AN VDD VSS input
xin3 A AN VDD VSS input
xout0 AN Y VDD VSS output
xout1 AN Y VDD VSS output
.ends

.subckt h4l4 A Y VDD VSS
xin0 A AN VDD VSS input
xin1 A AN VDD VSS input
xin2 A AN VDD VSS input
xin3 A AN VDD VSS input
xout0 AN Y VDD VSS output
xout1 AN Y VDD VSS output
xout2 AN Y VDD VSS output
xout3 AN Y VDD VSS output
.ends

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pulse(0 {vddh} 1n 80p 80p 10n 20n)

* Load every option
xh1l1 a y_h1l1 vdd vss h1l1
ch1l1 y_h1l1 0 15f
xh1l1h a y_h1l1h vdd vss h1l1
ch1l1h y_h1l1h 0 60f
xh1l2 a y_h1l2 vdd vss h1l2
ch1l2 y_h1l2 0 60f
xh2l2 a y_h2l2 vdd vss h2l2
ch2l2 y_h2l2 0 60f
xh2l4 a y_h2l4 vdd vss h2l4
ch2l4 y_h2l4 0 60f
xh4l2 a y_h4l2 vdd vss h4l2
ch4l2 y_h4l2 0 60f
xh4l4 a y_h4l4 vdd vss h4l4
ch4l4 y_h4l4 0 60f

.control
tran 2p 22n

* Time both edges
let io_half = 1.65
let core_half = 0.6
foreach option h1l1 h1l1h h1l2 h2l2 h2l4 h4l2 h4l4
  meas tran rise_$option trig v(a) val=$&io_half rise=1 targ v(y_$option) val=$&core_half rise=1
  meas tran fall_$option trig v(a) val=$&io_half fall=1 targ v(y_$option) val=$&core_half fall=1
end

* Print delays, drive and gain
foreach option h1l1 h1l1h h1l2 h2l2 h2l4 h4l2 h4l4
  let rise_ps_$option = rise_$option * 1e12
  let fall_ps_$option = fall_$option * 1e12
  let drive_$option = rise_$option / rise_h1l1
  if fall_$option / fall_h1l1 > drive_$option
    let drive_$option = fall_$option / fall_h1l1
  end
  let gain_$option = rise_$option / rise_h1l1h
  if fall_$option / fall_h1l1h > gain_$option
    let gain_$option = fall_$option / fall_h1l1h
  end
  print rise_ps_$option fall_ps_$option drive_$option gain_$option
end
.endc

.end
