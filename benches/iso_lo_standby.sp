* di_iso_lo_x1 and di_iso_hi_x1 standby leakage

.param vdd=1.2

* Give each input state its own cell and sources. The suffix names the levels of A and ISO_N.
* Leakage is the power from every source, the input pins included, because with ISO_N low
* and A high the pass gate leaks from A through the clamp, which no VDD current shows.

* A = 0, ISO_N = 0
vdd_a0_iso0 vdd_a0_iso0 0 {vdd}
vss_a0_iso0 vss_a0_iso0 0 0
va_a0_iso0 a_a0_iso0 0 0
viso_a0_iso0 iso_n_a0_iso0 0 0
xiso0 a_a0_iso0 iso_n_a0_iso0 y_a0_iso0 vdd_a0_iso0 vss_a0_iso0 di_iso_lo_x1

* A = 1, ISO_N = 0
vdd_a1_iso0 vdd_a1_iso0 0 {vdd}
vss_a1_iso0 vss_a1_iso0 0 0
va_a1_iso0 a_a1_iso0 0 {vdd}
viso_a1_iso0 iso_n_a1_iso0 0 0
xiso1 a_a1_iso0 iso_n_a1_iso0 y_a1_iso0 vdd_a1_iso0 vss_a1_iso0 di_iso_lo_x1

* A = 0, ISO_N = 1
vdd_a0_iso1 vdd_a0_iso1 0 {vdd}
vss_a0_iso1 vss_a0_iso1 0 0
va_a0_iso1 a_a0_iso1 0 0
viso_a0_iso1 iso_n_a0_iso1 0 {vdd}
xiso2 a_a0_iso1 iso_n_a0_iso1 y_a0_iso1 vdd_a0_iso1 vss_a0_iso1 di_iso_lo_x1

* A = 1, ISO_N = 1
vdd_a1_iso1 vdd_a1_iso1 0 {vdd}
vss_a1_iso1 vss_a1_iso1 0 0
va_a1_iso1 a_a1_iso1 0 {vdd}
viso_a1_iso1 iso_n_a1_iso1 0 {vdd}
xiso3 a_a1_iso1 iso_n_a1_iso1 y_a1_iso1 vdd_a1_iso1 vss_a1_iso1 di_iso_lo_x1

* The same four states for di_iso_hi_x1
vdd_a0_iso0_hi vdd_a0_iso0_hi 0 {vdd}
vss_a0_iso0_hi vss_a0_iso0_hi 0 0
va_a0_iso0_hi a_a0_iso0_hi 0 0
viso_a0_iso0_hi iso_n_a0_iso0_hi 0 0
xhi0 a_a0_iso0_hi iso_n_a0_iso0_hi y_a0_iso0_hi vdd_a0_iso0_hi vss_a0_iso0_hi di_iso_hi_x1

vdd_a1_iso0_hi vdd_a1_iso0_hi 0 {vdd}
vss_a1_iso0_hi vss_a1_iso0_hi 0 0
va_a1_iso0_hi a_a1_iso0_hi 0 {vdd}
viso_a1_iso0_hi iso_n_a1_iso0_hi 0 0
xhi1 a_a1_iso0_hi iso_n_a1_iso0_hi y_a1_iso0_hi vdd_a1_iso0_hi vss_a1_iso0_hi di_iso_hi_x1

vdd_a0_iso1_hi vdd_a0_iso1_hi 0 {vdd}
vss_a0_iso1_hi vss_a0_iso1_hi 0 0
va_a0_iso1_hi a_a0_iso1_hi 0 0
viso_a0_iso1_hi iso_n_a0_iso1_hi 0 {vdd}
xhi2 a_a0_iso1_hi iso_n_a0_iso1_hi y_a0_iso1_hi vdd_a0_iso1_hi vss_a0_iso1_hi di_iso_hi_x1

vdd_a1_iso1_hi vdd_a1_iso1_hi 0 {vdd}
vss_a1_iso1_hi vss_a1_iso1_hi 0 0
va_a1_iso1_hi a_a1_iso1_hi 0 {vdd}
viso_a1_iso1_hi iso_n_a1_iso1_hi 0 {vdd}
xhi3 a_a1_iso1_hi iso_n_a1_iso1_hi y_a1_iso1_hi vdd_a1_iso1_hi vss_a1_iso1_hi di_iso_hi_x1

* Isolated with A left without a source, as its domain switched off leaves it
vdd_float_hi vdd_float_hi 0 {vdd}
vss_float_hi vss_float_hi 0 0
viso_float_hi iso_n_float_hi 0 0
xhi4 a_float_hi iso_n_float_hi y_float_hi vdd_float_hi vss_float_hi di_iso_hi_x1

.control
op

* Sum the power from every source
* A source's current is positive into its plus node, so the current into the cell is -i().
foreach state a0_iso0 a1_iso0 a0_iso1 a1_iso1 a0_iso0_hi a1_iso0_hi a0_iso1_hi a1_iso1_hi
  let pin_a_{$state} = -v(a_{$state}) * i(va_{$state}) * 1e12
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(iso_n_{$state}) * i(viso_{$state})) * 1e12 + pin_a_{$state}
end

* Report each state
let leak_a0_iso0_pw = leak_a0_iso0
let leak_a1_iso0_pw = leak_a1_iso0
let leak_a0_iso1_pw = leak_a0_iso1
let leak_a1_iso1_pw = leak_a1_iso1
print leak_a0_iso0_pw leak_a1_iso0_pw leak_a0_iso1_pw leak_a1_iso1_pw

* Find the worst state
let leak_worst_pw = leak_a0_iso0
let worst_pin_a = pin_a_a0_iso0
foreach state a1_iso0 a0_iso1 a1_iso1
  let candidate = leak_{$state}
  let candidate_pin_a = pin_a_{$state}
  if candidate > leak_worst_pw
    let leak_worst_pw = candidate
    let worst_pin_a = candidate_pin_a
  end
end
let leak_worst_pin_a_pct = 100 * worst_pin_a / leak_worst_pw
print leak_worst_pw leak_worst_pin_a_pct

* The same for di_iso_hi_x1, with the floating state
let leak_float_hi = -(v(vdd_float_hi) * i(vdd_float_hi) + v(vss_float_hi) * i(vss_float_hi) + v(iso_n_float_hi) * i(viso_float_hi)) * 1e12
let pin_a_float_hi = 0
let leak_float_hi_pw = leak_float_hi
let leak_a0_iso0_hi_pw = leak_a0_iso0_hi
let leak_a1_iso0_hi_pw = leak_a1_iso0_hi
let leak_a0_iso1_hi_pw = leak_a0_iso1_hi
let leak_a1_iso1_hi_pw = leak_a1_iso1_hi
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
