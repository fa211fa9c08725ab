* di_lsup_x1 and di_lsup_x2 standby leakage

.param vdd=1.2 vddh=3.3

* Build one cell per state

* Hold x1 A low
vdd_a0 vdd_a0 0 {vdd}
vddh_a0 vddh_a0 0 {vddh}
vss_a0 vss_a0 0 0
va_a0 a_a0 0 0
xlow a_a0 y_a0 vdd_a0 vddh_a0 vss_a0 di_lsup_x1

* Raise x1 A to VDD
vdd_a1 vdd_a1 0 {vdd}
vddh_a1 vddh_a1 0 {vddh}
vss_a1 vss_a1 0 0
va_a1 a_a1 0 {vdd}
xhigh a_a1 y_a1 vdd_a1 vddh_a1 vss_a1 di_lsup_x1

* Hold x2 A low
vdd_x2_a0 vdd_x2_a0 0 {vdd}
vddh_x2_a0 vddh_x2_a0 0 {vddh}
vss_x2_a0 vss_x2_a0 0 0
va_x2_a0 a_x2_a0 0 0
xlow2 a_x2_a0 y_x2_a0 vdd_x2_a0 vddh_x2_a0 vss_x2_a0 di_lsup_x2

* Raise x2 A to VDD
vdd_x2_a1 vdd_x2_a1 0 {vdd}
vddh_x2_a1 vddh_x2_a1 0 {vddh}
vss_x2_a1 vss_x2_a1 0 0
va_x2_a1 a_x2_a1 0 {vdd}
xhigh2 a_x2_a1 y_x2_a1 vdd_x2_a1 vddh_x2_a1 vss_x2_a1 di_lsup_x2

.control
op

* Sum every source's power
foreach state a0 a1 x2_a0 x2_a1
  let leak_{$state} = -(v(vdd_{$state}) * i(vdd_{$state}) + v(vddh_{$state}) * i(vddh_{$state}) + v(vss_{$state}) * i(vss_{$state}) + v(a_{$state}) * i(va_{$state})) * 1e12
end
let leak_a0_pw = leak_a0
let leak_a1_pw = leak_a1
let leak_x2_a0_pw = leak_x2_a0
let leak_x2_a1_pw = leak_x2_a1
print leak_a0_pw leak_a1_pw leak_x2_a0_pw leak_x2_a1_pw

* Find the worst states
let leak_worst_pw = leak_a0
if leak_a1 > leak_worst_pw
  let leak_worst_pw = leak_a1
end
let leak_worst_x2_pw = leak_x2_a0
if leak_x2_a1 > leak_worst_x2_pw
  let leak_worst_x2_pw = leak_x2_a1
end
print leak_worst_pw leak_worst_x2_pw
.endc

.end
