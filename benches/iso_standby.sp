* di_iso_lo_x1 and di_iso_hi_x1 standby leakage

.param vdd=1.2

* Count the input pins in the leakage, because with ISO_N low and A high the pass gate leaks
* from A through the clamp, which no VDD current shows

* Isolate lo, A at 0
vdd_a0_iso0_lo vdd_a0_iso0_lo 0 {vdd}
vss_a0_iso0_lo vss_a0_iso0_lo 0 0
va_a0_iso0_lo a_a0_iso0_lo 0 0
viso_a0_iso0_lo iso_n_a0_iso0_lo 0 0
xlo0 a_a0_iso0_lo iso_n_a0_iso0_lo y_a0_iso0_lo vdd_a0_iso0_lo vss_a0_iso0_lo di_iso_lo_x1

* Isolate lo, A at 1
vdd_a1_iso0_lo vdd_a1_iso0_lo 0 {vdd}
vss_a1_iso0_lo vss_a1_iso0_lo 0 0
va_a1_iso0_lo a_a1_iso0_lo 0 {vdd}
viso_a1_iso0_lo iso_n_a1_iso0_lo 0 0
xlo1 a_a1_iso0_lo iso_n_a1_iso0_lo y_a1_iso0_lo vdd_a1_iso0_lo vss_a1_iso0_lo di_iso_lo_x1

* Pass lo, A at 0
vdd_a0_iso1_lo vdd_a0_iso1_lo 0 {vdd}
vss_a0_iso1_lo vss_a0_iso1_lo 0 0
va_a0_iso1_lo a_a0_iso1_lo 0 0
viso_a0_iso1_lo iso_n_a0_iso1_lo 0 {vdd}
xlo2 a_a0_iso1_lo iso_n_a0_iso1_lo y_a0_iso1_lo vdd_a0_iso1_lo vss_a0_iso1_lo di_iso_lo_x1

* Pass lo, A at 1
vdd_a1_iso1_lo vdd_a1_iso1_lo 0 {vdd}
vss_a1_iso1_lo vss_a1_iso1_lo 0 0
va_a1_iso1_lo a_a1_iso1_lo 0 {vdd}
viso_a1_iso1_lo iso_n_a1_iso1_lo 0 {vdd}
xlo3 a_a1_iso1_lo iso_n_a1_iso1_lo y_a1_iso1_lo vdd_a1_iso1_lo vss_a1_iso1_lo di_iso_lo_x1

* Isolate lo, A floating
vdd_float_lo vdd_float_lo 0 {vdd}
vss_float_lo vss_float_lo 0 0
viso_float_lo iso_n_float_lo 0 0
xlo4 a_float_lo iso_n_float_lo y_float_lo vdd_float_lo vss_float_lo di_iso_lo_x1

* Isolate hi, A at 0
vdd_a0_iso0_hi vdd_a0_iso0_hi 0 {vdd}
vss_a0_iso0_hi vss_a0_iso0_hi 0 0
va_a0_iso0_hi a_a0_iso0_hi 0 0
viso_a0_iso0_hi iso_n_a0_iso0_hi 0 0
xhi0 a_a0_iso0_hi iso_n_a0_iso0_hi y_a0_iso0_hi vdd_a0_iso0_hi vss_a0_iso0_hi di_iso_hi_x1

* Isolate hi, A at 1
vdd_a1_iso0_hi vdd_a1_iso0_hi 0 {vdd}
vss_a1_iso0_hi vss_a1_iso0_hi 0 0
va_a1_iso0_hi a_a1_iso0_hi 0 {vdd}
viso_a1_iso0_hi iso_n_a1_iso0_hi 0 0
xhi1 a_a1_iso0_hi iso_n_a1_iso0_hi y_a1_iso0_hi vdd_a1_iso0_hi vss_a1_iso0_hi di_iso_hi_x1

* Pass hi, A at 0
vdd_a0_iso1_hi vdd_a0_iso1_hi 0 {vdd}
vss_a0_iso1_hi vss_a0_iso1_hi 0 0
va_a0_iso1_hi a_a0_iso1_hi 0 0
viso_a0_iso1_hi iso_n_a0_iso1_hi 0 {vdd}
xhi2 a_a0_iso1_hi iso_n_a0_iso1_hi y_a0_iso1_hi vdd_a0_iso1_hi vss_a0_iso1_hi di_iso_hi_x1

* Pass hi, A at 1
vdd_a1_iso1_hi vdd_a1_iso1_hi 0 {vdd}
vss_a1_iso1_hi vss_a1_iso1_hi 0 0
va_a1_iso1_hi a_a1_iso1_hi 0 {vdd}
viso_a1_iso1_hi iso_n_a1_iso1_hi 0 {vdd}
xhi3 a_a1_iso1_hi iso_n_a1_iso1_hi y_a1_iso1_hi vdd_a1_iso1_hi vss_a1_iso1_hi di_iso_hi_x1

* Isolate hi, A floating
vdd_float_hi vdd_float_hi 0 {vdd}
vss_float_hi vss_float_hi 0 0
viso_float_hi iso_n_float_hi 0 0
xhi4 a_float_hi iso_n_float_hi y_float_hi vdd_float_hi vss_float_hi di_iso_hi_x1

.control
op

* Sum every source's power
foreach state a0_iso0_lo a1_iso0_lo a0_iso1_lo a1_iso1_lo a0_iso0_hi a1_iso0_hi a0_iso1_hi a1_iso1_hi
  let pin_a_{$state} = -v(a_{$state}) * i(va_{$state}) * 1e12
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(iso_n_{$state}) * i(viso_{$state})) * 1e12 + pin_a_{$state}
end
foreach state float_lo float_hi
  let pin_a_{$state} = 0
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(iso_n_{$state}) * i(viso_{$state})) * 1e12
end

* Report di_iso_lo_x1
let leak_a0_iso0_lo_pw = leak_a0_iso0_lo
let leak_a1_iso0_lo_pw = leak_a1_iso0_lo
let leak_a0_iso1_lo_pw = leak_a0_iso1_lo
let leak_a1_iso1_lo_pw = leak_a1_iso1_lo
let leak_float_lo_pw = leak_float_lo
print leak_a0_iso0_lo_pw leak_a1_iso0_lo_pw leak_a0_iso1_lo_pw leak_a1_iso1_lo_pw leak_float_lo_pw
let leak_worst_lo_pw = leak_a0_iso0_lo
let worst_pin_a_lo = pin_a_a0_iso0_lo
foreach state a1_iso0_lo a0_iso1_lo a1_iso1_lo float_lo
  let candidate = leak_{$state}
  let candidate_pin_a = pin_a_{$state}
  if candidate > leak_worst_lo_pw
    let leak_worst_lo_pw = candidate
    let worst_pin_a_lo = candidate_pin_a
  end
end
let leak_worst_lo_pin_a_pct = 100 * worst_pin_a_lo / leak_worst_lo_pw
print leak_worst_lo_pw leak_worst_lo_pin_a_pct

* Report di_iso_hi_x1
let leak_a0_iso0_hi_pw = leak_a0_iso0_hi
let leak_a1_iso0_hi_pw = leak_a1_iso0_hi
let leak_a0_iso1_hi_pw = leak_a0_iso1_hi
let leak_a1_iso1_hi_pw = leak_a1_iso1_hi
let leak_float_hi_pw = leak_float_hi
print leak_a0_iso0_hi_pw leak_a1_iso0_hi_pw leak_a0_iso1_hi_pw leak_a1_iso1_hi_pw leak_float_hi_pw
let leak_worst_hi_pw = leak_a0_iso0_hi
let worst_pin_a_hi = pin_a_a0_iso0_hi
foreach state a1_iso0_hi a0_iso1_hi a1_iso1_hi float_hi
  let candidate = leak_{$state}
  let candidate_pin_a = pin_a_{$state}
  if candidate > leak_worst_hi_pw
    let leak_worst_hi_pw = candidate
    let worst_pin_a_hi = candidate_pin_a
  end
end
let leak_worst_hi_pin_a_pct = 100 * worst_pin_a_hi / leak_worst_hi_pw
print leak_worst_hi_pw leak_worst_hi_pin_a_pct

.endc

.end
