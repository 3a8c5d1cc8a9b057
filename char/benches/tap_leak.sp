* sfg_tap_1 supply leakage at the corner's VDD
xtap vdd 0 sfg_tap_1
vsupply vdd 0 {vdd}
.control
op
let tap_leak_pw = abs(i(vsupply)) * v(vdd) * 1e12
print tap_leak_pw
.endc
