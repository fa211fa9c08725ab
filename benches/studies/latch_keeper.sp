* di_iso_latch_x1 keeper options, standby leakage at tt from every source
* Run it with the kit's .spiceinit in the current folder: PDK=ihp-sg13g2 ngspice -b benches/studies/latch_keeper.sp
* Each option is the schematic of di_iso_latch_x1 with its keeper replaced: drawn (the cell's keeper,
* 0.3/0.45 um hv devices), first (the lv keeper of the first drawing, a 0.3/2.0 um NMOS and a 0.6/0.5 um
* PMOS), short (the first with a 0.15/1.0 um NMOS) and clocked (minimum lv devices, each in series with
* a device that ISO or ISO_N turns off while the pass gate conducts). The states are a0 and a1
* (ISO_N high, A driven) and s0 and s1 (ISO_N low, A left without a source, X seeded at the stored level).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2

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

.subckt latch_drawn A ISO_N Y VDD VSS
XMN_iso ISO ISO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_iso ISO ISO_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_pass X ISO_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_pass X ISO A VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_fwd XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_fwd XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_out Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_out Y XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_keep X XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP_keep X XB VDD VDD sg13_hv_pmos w=0.3u l=0.45u
.ends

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
x_drawn_a0 a_drawn_a0 iso_drawn_a0 y_drawn_a0 vdd_drawn_a0 0 latch_drawn

vdd_drawn_a1 vdd_drawn_a1 0 {vdd}
viso_drawn_a1 iso_drawn_a1 0 {vdd}
va_drawn_a1 a_drawn_a1 0 {vdd}
x_drawn_a1 a_drawn_a1 iso_drawn_a1 y_drawn_a1 vdd_drawn_a1 0 latch_drawn

vdd_drawn_s0 vdd_drawn_s0 0 {vdd}
viso_drawn_s0 iso_drawn_s0 0 0
x_drawn_s0 a_drawn_s0 iso_drawn_s0 y_drawn_s0 vdd_drawn_s0 0 latch_drawn
.nodeset v(x_drawn_s0.x)=0

vdd_drawn_s1 vdd_drawn_s1 0 {vdd}
viso_drawn_s1 iso_drawn_s1 0 0
x_drawn_s1 a_drawn_s1 iso_drawn_s1 y_drawn_s1 vdd_drawn_s1 0 latch_drawn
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
print leak_first_a0_pw leak_first_a1_pw leak_first_s0_pw leak_first_s1_pw leak_short_a0_pw leak_short_a1_pw leak_short_s0_pw leak_short_s1_pw leak_drawn_a0_pw leak_drawn_a1_pw leak_drawn_s0_pw leak_drawn_s1_pw leak_clocked_a0_pw leak_clocked_a1_pw leak_clocked_s0_pw leak_clocked_s1_pw
print v(x_first_s0.x) v(x_first_s1.x) v(x_short_s0.x) v(x_short_s1.x) v(x_drawn_s0.x) v(x_drawn_s1.x) v(x_clocked_s0.x) v(x_clocked_s1.x)
.endc
.end
