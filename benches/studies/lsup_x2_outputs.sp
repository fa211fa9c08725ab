* di_lsup_x2 output options on the schematic at tt
* Run from the project root with the kit's .spiceinit in the current folder:
* PDK=ihp-sg13g2 ngspice -b benches/studies/lsup_x2_outputs.sp
* The devices take the diffusion areas that the kit's model estimates when none are given, and no
* wiring, so the delays compare the options with each other and differ from the extracted cells'.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.option method=gear reltol=1e-3 trtol=0.15
.temp 25
.param vdd=1.2 vddh=3.3

* Define the stage fingers
.subckt core A X XB VDD VDDH VSS
XMN_inv A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_inv A_N A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_x X A VSS VSS sg13_hv_nmos w=1.9u l=0.45u
XMN_xb XB A_N VSS VSS sg13_hv_nmos w=1.9u l=0.45u
XMP_x X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
XMP_xb XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
.ends

.subckt output IN OUT VDDH VSS
XMP_out0 OUT IN VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
XMP_out1 OUT IN VDDH VDDH sg13_hv_pmos w=0.58u l=0.45u
XMN_out OUT IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ends

* Compare x1, out2 (twice the x1 output inverter, the first x2 candidate), x2, out4 (the x2 core
* with four x1 output inverters) and xb (the x2 core with X unloaded and an x1 output inverter on XB
* driving four more)
.subckt lsup_x1 A Y VDD VDDH VSS
xcore A X XB VDD VDDH VSS core
xout X Y VDDH VSS output
.ends

.subckt lsup_out2 A Y VDD VDDH VSS
xcore A X XB VDD VDDH VSS core
xout0 X Y VDDH VSS output
xout1 X Y VDDH VSS output
.ends

.subckt lsup_x2 A Y VDD VDDH VSS
xcore0 A X XB VDD VDDH VSS core
xcore1 A X XB VDD VDDH VSS core
xout0 X Y VDDH VSS output
xout1 X Y VDDH VSS output
.ends

.subckt lsup_out4 A Y VDD VDDH VSS
xcore0 A X XB VDD VDDH VSS core
xcore1 A X XB VDD VDDH VSS core
xout0 X Y VDDH VSS output
xout1 X Y VDDH VSS output
xout2 X Y VDDH VSS output
xout3 X Y VDDH VSS output
.ends

.subckt lsup_xb A Y VDD VDDH VSS
xcore0 A X XB VDD VDDH VSS core
xcore1 A X XB VDD VDDH VSS core
xfirst XB Y_N VDDH VSS output
xout0 Y_N Y VDDH VSS output
xout1 Y_N Y VDDH VSS output
xout2 Y_N Y VDDH VSS output
xout3 Y_N Y VDDH VSS output
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
va a 0 pulse(0 {vdd} 1n 80p 80p 10n 20n)

* Load every option
xx1 a y_x1 vdd vddh vss lsup_x1
cx1 y_x1 0 15f
xx1h a y_x1h vdd vddh vss lsup_x1
cx1h y_x1h 0 60f
xout2 a y_out2 vdd vddh vss lsup_out2
cout2 y_out2 0 60f
xx2 a y_x2 vdd vddh vss lsup_x2
cx2 y_x2 0 60f
xout4 a y_out4 vdd vddh vss lsup_out4
cout4 y_out4 0 60f
xxb a y_xb vdd vddh vss lsup_xb
cxb y_xb 0 60f

.control
tran 2p 22n

* Time both edges
let core_half = 0.6
let io_half = 1.65
foreach option x1 x1h out2 x2 out4 xb
  meas tran rise_$option trig v(a) val=$&core_half rise=1 targ v(y_$option) val=$&io_half rise=1
  meas tran fall_$option trig v(a) val=$&core_half fall=1 targ v(y_$option) val=$&io_half fall=1
end

* Print delays, drive and gain
foreach option x1 x1h out2 x2 out4 xb
  let rise_ps_$option = rise_$option * 1e12
  let fall_ps_$option = fall_$option * 1e12
  let drive_$option = rise_$option / rise_x1
  if fall_$option / fall_x1 > drive_$option
    let drive_$option = fall_$option / fall_x1
  end
  let gain_$option = rise_$option / rise_x1h
  if fall_$option / fall_x1h > gain_$option
    let gain_$option = fall_$option / fall_x1h
  end
  print rise_ps_$option fall_ps_$option drive_$option gain_$option
end
.endc

.end
