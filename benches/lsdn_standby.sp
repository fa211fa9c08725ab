* di_lsdn_x1 and di_lsdn_x2 standby leakage

.param vdd=1.2 vddh=3.3

* Count A in the leakage, because it drives thick gates from VDDH

* Hold x1 A low
vdd_a0 vdd_a0 0 {vdd}
vss_a0 vss_a0 0 0
va_a0 a_a0 0 0
xlow a_a0 y_a0 vdd_a0 vss_a0 di_lsdn_x1

* Raise x1 A to VDDH
vdd_a1 vdd_a1 0 {vdd}
vss_a1 vss_a1 0 0
va_a1 a_a1 0 {vddh}
xhigh a_a1 y_a1 vdd_a1 vss_a1 di_lsdn_x1

* Repeat both for x2
vdd_x2_a0 vdd_x2_a0 0 {vdd}
vss_x2_a0 vss_x2_a0 0 0
va_x2_a0 a_x2_a0 0 0
xlow2 a_x2_a0 y_x2_a0 vdd_x2_a0 vss_x2_a0 di_lsdn_x2

vdd_x2_a1 vdd_x2_a1 0 {vdd}
vss_x2_a1 vss_x2_a1 0 0
va_x2_a1 a_x2_a1 0 {vddh}
xhigh2 a_x2_a1 y_x2_a1 vdd_x2_a1 vss_x2_a1 di_lsdn_x2

.control
op

* Sum every source's power
foreach state a0 a1 x2_a0 x2_a1
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(a_{$state}) * i(va_{$state})) * 1e12
end
let leak_a0_pw = leak_a0
let leak_a1_pw = leak_a1
print leak_a0_pw leak_a1_pw

* Find the worst states
let leak_worst_pw = leak_a0
if leak_a1 > leak_worst_pw
  let leak_worst_pw = leak_a1
end
print leak_worst_pw
let leak_x2_a0_pw = leak_x2_a0
let leak_x2_a1_pw = leak_x2_a1
let leak_worst_x2_pw = leak_x2_a0
if leak_x2_a1 > leak_worst_x2_pw
  let leak_worst_x2_pw = leak_x2_a1
end
print leak_x2_a0_pw leak_x2_a1_pw leak_worst_x2_pw
.endc

.end
