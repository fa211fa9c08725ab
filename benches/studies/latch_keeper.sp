* di_iso_latch_x1 keeper options, standby leakage at tt from every source
* Run it through dimrail.ngspice with the cell's schematic in the run folder as di_iso_latch_x1.spice,
* written from its CDL by ngspice.subcircuit, as tests/test_latch_char.py does. ngspice cannot read the
* CDL itself, whose M lines call the kit's models, which are subcircuits.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2

* Include the drawn cell
.include di_iso_latch_x1.spice

* Define the first drawing's keeper
.subckt latch_first A ISO_N Y VDD VSS
XMN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_keep X XB VSS VSS sg13_lv_nmos w=0.3u l=2.0u
XMP_keep X XB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends

* Shorten its keeper NMOS
.subckt latch_short A ISO_N Y VDD VSS
XMN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_keep X XB VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XMP_keep X XB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends

* Clock a minimum keeper
.subckt latch_clocked A ISO_N Y VDD VSS
XMN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_keep X XB K1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_kclk K1 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP_keep X XB K2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMP_kclk K2 ISO_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends

* Drive a0 and a1, and leave A without a source in s0 and s1
vdd_first_a0 vdd_first_a0 0 {vdd}
viso_first_a0 iso_first_a0 0 {vdd}
va_first_a0 a_first_a0 0 0
x_first_a0 a_first_a0 iso_first_a0 y_first_a0 vdd_first_a0 0 latch_first

vdd_first_a1 vdd_first_a1 0 {vdd}
viso_first_a1 iso_first_a1 0 {vdd}
va_first_a1 a_first_a1 0 {vdd}
x_first_a1 a_first_a1 iso_first_a1 y_first_a1 vdd_first_a1 0 latch_first

vdd_first_s0 vdd_first_s0 0 {vdd}
viso_first_s0 iso_first_s0 0 0
x_first_s0 a_first_s0 iso_first_s0 y_first_s0 vdd_first_s0 0 latch_first
.nodeset v(x_first_s0.x)=0

vdd_first_s1 vdd_first_s1 0 {vdd}
viso_first_s1 iso_first_s1 0 0
x_first_s1 a_first_s1 iso_first_s1 y_first_s1 vdd_first_s1 0 latch_first
.nodeset v(x_first_s1.x)=1.2

vdd_short_a0 vdd_short_a0 0 {vdd}
viso_short_a0 iso_short_a0 0 {vdd}
va_short_a0 a_short_a0 0 0
x_short_a0 a_short_a0 iso_short_a0 y_short_a0 vdd_short_a0 0 latch_short

vdd_short_a1 vdd_short_a1 0 {vdd}
viso_short_a1 iso_short_a1 0 {vdd}
va_short_a1 a_short_a1 0 {vdd}
x_short_a1 a_short_a1 iso_short_a1 y_short_a1 vdd_short_a1 0 latch_short

vdd_short_s0 vdd_short_s0 0 {vdd}
viso_short_s0 iso_short_s0 0 0
x_short_s0 a_short_s0 iso_short_s0 y_short_s0 vdd_short_s0 0 latch_short
.nodeset v(x_short_s0.x)=0

vdd_short_s1 vdd_short_s1 0 {vdd}
viso_short_s1 iso_short_s1 0 0
x_short_s1 a_short_s1 iso_short_s1 y_short_s1 vdd_short_s1 0 latch_short
.nodeset v(x_short_s1.x)=1.2

vdd_drawn_a0 vdd_drawn_a0 0 {vdd}
viso_drawn_a0 iso_drawn_a0 0 {vdd}
va_drawn_a0 a_drawn_a0 0 0
x_drawn_a0 a_drawn_a0 iso_drawn_a0 y_drawn_a0 vdd_drawn_a0 0 di_iso_latch_x1

vdd_drawn_a1 vdd_drawn_a1 0 {vdd}
viso_drawn_a1 iso_drawn_a1 0 {vdd}
va_drawn_a1 a_drawn_a1 0 {vdd}
x_drawn_a1 a_drawn_a1 iso_drawn_a1 y_drawn_a1 vdd_drawn_a1 0 di_iso_latch_x1

vdd_drawn_s0 vdd_drawn_s0 0 {vdd}
viso_drawn_s0 iso_drawn_s0 0 0
x_drawn_s0 a_drawn_s0 iso_drawn_s0 y_drawn_s0 vdd_drawn_s0 0 di_iso_latch_x1
.nodeset v(x_drawn_s0.x)=0

vdd_drawn_s1 vdd_drawn_s1 0 {vdd}
viso_drawn_s1 iso_drawn_s1 0 0
x_drawn_s1 a_drawn_s1 iso_drawn_s1 y_drawn_s1 vdd_drawn_s1 0 di_iso_latch_x1
.nodeset v(x_drawn_s1.x)=1.2

vdd_clocked_a0 vdd_clocked_a0 0 {vdd}
viso_clocked_a0 iso_clocked_a0 0 {vdd}
va_clocked_a0 a_clocked_a0 0 0
x_clocked_a0 a_clocked_a0 iso_clocked_a0 y_clocked_a0 vdd_clocked_a0 0 latch_clocked

vdd_clocked_a1 vdd_clocked_a1 0 {vdd}
viso_clocked_a1 iso_clocked_a1 0 {vdd}
va_clocked_a1 a_clocked_a1 0 {vdd}
x_clocked_a1 a_clocked_a1 iso_clocked_a1 y_clocked_a1 vdd_clocked_a1 0 latch_clocked

vdd_clocked_s0 vdd_clocked_s0 0 {vdd}
viso_clocked_s0 iso_clocked_s0 0 0
x_clocked_s0 a_clocked_s0 iso_clocked_s0 y_clocked_s0 vdd_clocked_s0 0 latch_clocked
.nodeset v(x_clocked_s0.x)=0

vdd_clocked_s1 vdd_clocked_s1 0 {vdd}
viso_clocked_s1 iso_clocked_s1 0 0
x_clocked_s1 a_clocked_s1 iso_clocked_s1 y_clocked_s1 vdd_clocked_s1 0 latch_clocked
.nodeset v(x_clocked_s1.x)=1.2

.control
op

* Sum every source's power
let leak_first_a0_pw = -(v(vdd_first_a0) * i(vdd_first_a0) + v(iso_first_a0) * i(viso_first_a0) + v(a_first_a0) * i(va_first_a0)) * 1e12
let leak_first_a1_pw = -(v(vdd_first_a1) * i(vdd_first_a1) + v(iso_first_a1) * i(viso_first_a1) + v(a_first_a1) * i(va_first_a1)) * 1e12
let leak_first_s0_pw = -(v(vdd_first_s0) * i(vdd_first_s0) + v(iso_first_s0) * i(viso_first_s0)) * 1e12
let leak_first_s1_pw = -(v(vdd_first_s1) * i(vdd_first_s1) + v(iso_first_s1) * i(viso_first_s1)) * 1e12
let leak_short_a0_pw = -(v(vdd_short_a0) * i(vdd_short_a0) + v(iso_short_a0) * i(viso_short_a0) + v(a_short_a0) * i(va_short_a0)) * 1e12
let leak_short_a1_pw = -(v(vdd_short_a1) * i(vdd_short_a1) + v(iso_short_a1) * i(viso_short_a1) + v(a_short_a1) * i(va_short_a1)) * 1e12
let leak_short_s0_pw = -(v(vdd_short_s0) * i(vdd_short_s0) + v(iso_short_s0) * i(viso_short_s0)) * 1e12
let leak_short_s1_pw = -(v(vdd_short_s1) * i(vdd_short_s1) + v(iso_short_s1) * i(viso_short_s1)) * 1e12
let leak_drawn_a0_pw = -(v(vdd_drawn_a0) * i(vdd_drawn_a0) + v(iso_drawn_a0) * i(viso_drawn_a0) + v(a_drawn_a0) * i(va_drawn_a0)) * 1e12
let leak_drawn_a1_pw = -(v(vdd_drawn_a1) * i(vdd_drawn_a1) + v(iso_drawn_a1) * i(viso_drawn_a1) + v(a_drawn_a1) * i(va_drawn_a1)) * 1e12
let leak_drawn_s0_pw = -(v(vdd_drawn_s0) * i(vdd_drawn_s0) + v(iso_drawn_s0) * i(viso_drawn_s0)) * 1e12
let leak_drawn_s1_pw = -(v(vdd_drawn_s1) * i(vdd_drawn_s1) + v(iso_drawn_s1) * i(viso_drawn_s1)) * 1e12
let leak_clocked_a0_pw = -(v(vdd_clocked_a0) * i(vdd_clocked_a0) + v(iso_clocked_a0) * i(viso_clocked_a0) + v(a_clocked_a0) * i(va_clocked_a0)) * 1e12
let leak_clocked_a1_pw = -(v(vdd_clocked_a1) * i(vdd_clocked_a1) + v(iso_clocked_a1) * i(viso_clocked_a1) + v(a_clocked_a1) * i(va_clocked_a1)) * 1e12
let leak_clocked_s0_pw = -(v(vdd_clocked_s0) * i(vdd_clocked_s0) + v(iso_clocked_s0) * i(viso_clocked_s0)) * 1e12
let leak_clocked_s1_pw = -(v(vdd_clocked_s1) * i(vdd_clocked_s1) + v(iso_clocked_s1) * i(viso_clocked_s1)) * 1e12

* Report leakage and stored levels
print leak_first_a0_pw leak_first_a1_pw leak_first_s0_pw leak_first_s1_pw leak_short_a0_pw leak_short_a1_pw leak_short_s0_pw leak_short_s1_pw leak_drawn_a0_pw leak_drawn_a1_pw leak_drawn_s0_pw leak_drawn_s1_pw leak_clocked_a0_pw leak_clocked_a1_pw leak_clocked_s0_pw leak_clocked_s1_pw
print v(x_first_s0.x) v(x_first_s1.x) v(x_short_s0.x) v(x_short_s1.x) v(x_drawn_s0.x) v(x_drawn_s1.x) v(x_clocked_s0.x) v(x_clocked_s1.x)
.endc
.end
