* mim_units: eight cap_mim_m3_1 array units, each read from its ac current at 1 MHz

xunit0 node0 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit1 node1 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit2 node2 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit3 node3 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit4 node4 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit5 node5 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit6 node6 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
xunit7 node7 0 sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74 MF=1
vunit0 node0 0 dc 0 ac 1
vunit1 node1 0 dc 0 ac 1
vunit2 node2 0 dc 0 ac 1
vunit3 node3 0 dc 0 ac 1
vunit4 node4 0 dc 0 ac 1
vunit5 node5 0 dc 0 ac 1
vunit6 node6 0 dc 0 ac 1
vunit7 node7 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
let units = vector(8)
let units[0] = abs(imag(i(vunit0))) / omega
let units[1] = abs(imag(i(vunit1))) / omega
let units[2] = abs(imag(i(vunit2))) / omega
let units[3] = abs(imag(i(vunit3))) / omega
let units[4] = abs(imag(i(vunit4))) / omega
let units[5] = abs(imag(i(vunit5))) / omega
let units[6] = abs(imag(i(vunit6))) / omega
let units[7] = abs(imag(i(vunit7))) / omega
let mean = mean(units)
let spread = vecmax(units) - vecmin(units)
let first_ff = units[0] * 1e15
let last_ff = units[7] * 1e15
let mean_ff = mean * 1e15
let spread_af = spread * 1e18
let spread_ppm = spread / mean * 1e6
echo "unit_first_ff = $&first_ff"
echo "unit_last_ff = $&last_ff"
echo "unit_mean_ff = $&mean_ff"
echo "unit_spread_af = $&spread_af"
echo "unit_spread_ppm = $&spread_ppm"
if spread_ppm < 1
  echo "mim_units: the eight units drew the same value, so this run has no MIM mismatch"
end
.endc
.end
