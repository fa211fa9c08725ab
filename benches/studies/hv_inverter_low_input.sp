* hv inverter on VDDH driven from a 1.2 V output
* Run it with the kit's .spiceinit in the current folder: PDK=ihp-sg13g2 ngspice -b hv_inverter_low_input.sp
.lib cornerMOShv.lib mos_tt
.param vddh=3.3
vdh vddh 0 {vddh}
vin en 0 1.2
xp enb en vddh vddh sg13_hv_pmos w=0.5u l=0.45u
xn enb en 0 0 sg13_hv_nmos w=0.5u l=0.45u

.control
* Step the input levels
op
print -i(vdh) v(enb)
alter vin 3.3
op
print -i(vdh) v(enb)
alter vin 0
op
print -i(vdh) v(enb)
.endc
.end
