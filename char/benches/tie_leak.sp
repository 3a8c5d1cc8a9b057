* supply leakage of the cells with no logic, each on its own supply
xtap vtap 0 sfg_tap_1
xfill1 vfill1 0 sfg_fill_1
xfill2 vfill2 0 sfg_fill_2
vtap vtap 0 {vdd}
vfill1 vfill1 0 {vdd}
vfill2 vfill2 0 {vdd}
.control
op
let tap_leak_pw = abs(i(vtap)) * v(vtap) * 1e12
let fill_1_leak_pw = abs(i(vfill1)) * v(vfill1) * 1e12
let fill_2_leak_pw = abs(i(vfill2)) * v(vfill2) * 1e12
print tap_leak_pw fill_1_leak_pw fill_2_leak_pw
.endc
