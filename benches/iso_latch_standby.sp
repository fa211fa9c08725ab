* di_iso_latch_x1 standby leakage

.param vdd=1.2

* Give every state its own cell and sources. In s0 and s1 A has no source and sits where the
* pass gate's leakage puts it, as an unpowered domain leaves it.

* Pass A at 0
vdd_a0 vdd_a0 0 {vdd}
vss_a0 vss_a0 0 0
va_a0 a_a0 0 0
viso_a0 iso_n_a0 0 {vdd}
xa0 a_a0 iso_n_a0 y_a0 vdd_a0 vss_a0 di_iso_latch_x1

* Pass A at 1
vdd_a1 vdd_a1 0 {vdd}
vss_a1 vss_a1 0 0
va_a1 a_a1 0 {vdd}
viso_a1 iso_n_a1 0 {vdd}
xa1 a_a1 iso_n_a1 y_a1 vdd_a1 vss_a1 di_iso_latch_x1

* Store 0, A floating
vdd_s0 vdd_s0 0 {vdd}
vss_s0 vss_s0 0 0
viso_s0 iso_n_s0 0 0
xs0 a_s0 iso_n_s0 y_s0 vdd_s0 vss_s0 di_iso_latch_x1
.nodeset v(xs0.x)=0 v(xs0.xb)={vdd} v(y_s0)=0

* Store 0, A at 0
vdd_s0_a0 vdd_s0_a0 0 {vdd}
vss_s0_a0 vss_s0_a0 0 0
va_s0_a0 a_s0_a0 0 0
viso_s0_a0 iso_n_s0_a0 0 0
xs0_a0 a_s0_a0 iso_n_s0_a0 y_s0_a0 vdd_s0_a0 vss_s0_a0 di_iso_latch_x1
.nodeset v(xs0_a0.x)=0 v(xs0_a0.xb)={vdd} v(y_s0_a0)=0

* Store 0, A at 1
vdd_s0_a1 vdd_s0_a1 0 {vdd}
vss_s0_a1 vss_s0_a1 0 0
va_s0_a1 a_s0_a1 0 {vdd}
viso_s0_a1 iso_n_s0_a1 0 0
xs0_a1 a_s0_a1 iso_n_s0_a1 y_s0_a1 vdd_s0_a1 vss_s0_a1 di_iso_latch_x1
.nodeset v(xs0_a1.x)=0 v(xs0_a1.xb)={vdd} v(y_s0_a1)=0

* Store 1, A floating
vdd_s1 vdd_s1 0 {vdd}
vss_s1 vss_s1 0 0
viso_s1 iso_n_s1 0 0
xs1 a_s1 iso_n_s1 y_s1 vdd_s1 vss_s1 di_iso_latch_x1
.nodeset v(xs1.x)={vdd} v(xs1.xb)=0 v(y_s1)={vdd}

* Store 1, A at 0
vdd_s1_a0 vdd_s1_a0 0 {vdd}
vss_s1_a0 vss_s1_a0 0 0
va_s1_a0 a_s1_a0 0 0
viso_s1_a0 iso_n_s1_a0 0 0
xs1_a0 a_s1_a0 iso_n_s1_a0 y_s1_a0 vdd_s1_a0 vss_s1_a0 di_iso_latch_x1
.nodeset v(xs1_a0.x)={vdd} v(xs1_a0.xb)=0 v(y_s1_a0)={vdd}

* Store 1, A at 1
vdd_s1_a1 vdd_s1_a1 0 {vdd}
vss_s1_a1 vss_s1_a1 0 0
va_s1_a1 a_s1_a1 0 {vdd}
viso_s1_a1 iso_n_s1_a1 0 0
xs1_a1 a_s1_a1 iso_n_s1_a1 y_s1_a1 vdd_s1_a1 vss_s1_a1 di_iso_latch_x1
.nodeset v(xs1_a1.x)={vdd} v(xs1_a1.xb)=0 v(y_s1_a1)={vdd}

.control
op

* Sum every source's power
foreach state a0 a1 s0 s0_a0 s0_a1 s1 s1_a0 s1_a1
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(iso_n_{$state}) * i(viso_{$state})) * 1e12
end
foreach state a0 a1 s0_a0 s0_a1 s1_a0 s1_a1
  let leak_{$state} = leak_{$state} - v(a_{$state}) * i(va_{$state}) * 1e12
end

* Check the held levels
let level = v(vdd_a0)
let held_ok = (v(y_a0) lt 0.1 * level) and (v(y_a1) gt 0.9 * level)
foreach state s0 s0_a0 s0_a1
  let held_ok = held_ok and (v(y_{$state}) lt 0.1 * level)
end
foreach state s1 s1_a0 s1_a1
  let held_ok = held_ok and (v(y_{$state}) gt 0.9 * level)
end
print held_ok

* Report states and the worst
let leak_a0_pw = leak_a0
let leak_a1_pw = leak_a1
let leak_s0_pw = leak_s0
let leak_s0_a0_pw = leak_s0_a0
let leak_s0_a1_pw = leak_s0_a1
let leak_s1_pw = leak_s1
let leak_s1_a0_pw = leak_s1_a0
let leak_s1_a1_pw = leak_s1_a1
print leak_a0_pw leak_a1_pw leak_s0_pw leak_s0_a0_pw leak_s0_a1_pw leak_s1_pw leak_s1_a0_pw leak_s1_a1_pw
let leak_worst_pw = leak_a0
foreach state a1 s0 s0_a0 s0_a1 s1 s1_a0 s1_a1
  let candidate = leak_{$state}
  if candidate > leak_worst_pw
    let leak_worst_pw = candidate
  end
end
print leak_worst_pw
.endc

.end
