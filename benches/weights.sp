weights: bit weights, reference and test capacitors and the bridge node of the balance array

* The top plate is driven and every plate is held by a source of its own, so by
* reciprocity each plate's source carries the charge that the plate puts on top when it
* steps by 1 V. The bridge floats, as it does in a conversion.

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference_source vref_source vref_pin 10
creference_pin vref_pin 0 100n
rreference_block vref_pin vref 1

* static controls: array and reference plates at vref, sensor and test plates at vss,
* reset open
vhigh high 0 {vdd}
vlow low 0 0
xarray high high high high high high high high high high low low high low top hold sense_bot
+ vref vdd vss balance_array

vtop top 0 dc {vref} ac 1
vhold hold 0 dc {vref}
vplate0 xarray.plate0 vref 0
vplate1 xarray.plate1 vref 0
vplate2 xarray.plate2 vref 0
vplate3 xarray.plate3 vref 0
vplate4 xarray.plate4 vref 0
vplate5 xarray.plate5 vref 0
vplate6 xarray.plate6 vref 0
vplate7 xarray.plate7 vref 0
vplate8 xarray.plate8 vref 0
vplate9 xarray.plate9 vref 0
vplate_ref xarray.plate_ref vref 0
vplate_test xarray.plate_test vss 0
vsense sense_bot vss 0

* known 10 fF from a held node, read back before any figure is printed
cknown known top 10f
vknown known 0 0

* bridge drive, open in the weights run: through 1 Tohm the bridge still floats at 1 MHz
rbridge_drive xarray.bridge bridge_drive 1e12
vbridge_drive bridge_drive 0 dc {vref} ac 0
cknown_bridge known_bridge bridge_drive 10f
vknown_bridge known_bridge 0 0

.control
let omega = 2 * pi * 1meg
let bridge_known = 0
let bridge_lsb_units = 0
let bridge_top = 0
let bridge_parasitic = 0

* bridge run: the bridge driven and every other node held, so its source carries the
* whole bridge node and the remainder after the LSB plates and top is the parasitic
alter rbridge_drive = 1m
alter vtop acmag = 0
alter vbridge_drive acmag = 1
ac lin 1 1meg 1meg
let bridge_known = imag(i(vknown_bridge)) / omega
let bridge_lsb_units = (imag(i(vplate0)) + imag(i(vplate1)) + imag(i(vplate2)) + imag(i(vplate3)) + imag(i(vplate4))) / omega
let bridge_top = imag(i(vtop)) / omega
let bridge_parasitic = -imag(i(vbridge_drive)) / omega - bridge_known - bridge_lsb_units - bridge_top

* weights run
alter rbridge_drive = 1e12
alter vtop acmag = 1
alter vbridge_drive acmag = 0
ac lin 1 1meg 1meg
let known = imag(i(vknown)) / omega
let w0 = imag(i(vplate0)) / omega
let w1 = imag(i(vplate1)) / omega
let w2 = imag(i(vplate2)) / omega
let w3 = imag(i(vplate3)) / omega
let w4 = imag(i(vplate4)) / omega
let w5 = imag(i(vplate5)) / omega
let w6 = imag(i(vplate6)) / omega
let w7 = imag(i(vplate7)) / omega
let w8 = imag(i(vplate8)) / omega
let w9 = imag(i(vplate9)) / omega
let reference = imag(i(vplate_ref)) / omega
let test = imag(i(vplate_test)) / omega
let sense = imag(i(vsense)) / omega
let total = -imag(i(vtop)) / omega - known

* unit from the top-plate group, LSB from the bridge ratio of 1/32
let unit = (w9 + w8 + w7 + w6 + w5) / 31
let lsb = unit / 32
let lsb_group = w4 + w3 + w2 + w1 + w0
let carry_error_lsb = (w5 - lsb_group) / lsb - 1
let full_scale_lsb = (w9 + w8 + w7 + w6 + w5 + lsb_group) / lsb
let test_step_lsb = (test - reference) / lsb

let known_ff = known * 1e15
let bridge_known_ff = bridge_known * 1e15
if abs(known_ff - 10) < 0.01 & abs(bridge_known_ff - 10) < 0.01 & unit > 0 & bridge_top > 0
  let cu_ff = unit * 1e15
  let cref_ff = reference * 1e15
  let ctest_ff = test * 1e15
  let sense_ff = sense * 1e15
  let top_ff = total * 1e15
  let lsb_ff = lsb * 1e15
  let cb_ff = bridge_top * 1e15
  let bridge_ff = bridge_parasitic * 1e15
  let cb_target_ff = cu_ff + bridge_ff / 31
  let bit0_lsb = w0 / lsb
  let bit1_lsb = w1 / lsb
  let bit2_lsb = w2 / lsb
  let bit3_lsb = w3 / lsb
  let bit4_lsb = w4 / lsb
  let bit5_lsb = w5 / lsb
  let bit6_lsb = w6 / lsb
  let bit7_lsb = w7 / lsb
  let bit8_lsb = w8 / lsb
  let bit9_lsb = w9 / lsb
  echo "known_ff = $&known_ff"
  echo "cu_ff = $&cu_ff"
  echo "lsb_ff = $&lsb_ff"
  echo "cref_ff = $&cref_ff"
  echo "ctest_ff = $&ctest_ff"
  echo "sense_ff = $&sense_ff"
  echo "top_ff = $&top_ff"
  echo "cb_ff = $&cb_ff"
  echo "bridge_ff = $&bridge_ff"
  echo "cb_target_ff = $&cb_target_ff"
  echo "bit0_lsb = $&bit0_lsb"
  echo "bit1_lsb = $&bit1_lsb"
  echo "bit2_lsb = $&bit2_lsb"
  echo "bit3_lsb = $&bit3_lsb"
  echo "bit4_lsb = $&bit4_lsb"
  echo "bit5_lsb = $&bit5_lsb"
  echo "bit6_lsb = $&bit6_lsb"
  echo "bit7_lsb = $&bit7_lsb"
  echo "bit8_lsb = $&bit8_lsb"
  echo "bit9_lsb = $&bit9_lsb"
  echo "full_scale_lsb = $&full_scale_lsb"
  echo "test_step_lsb = $&test_step_lsb"
  echo "carry_error_lsb = $&carry_error_lsb"
else
  echo "weights: the known 10 fF read back as $&known_ff fF and $&bridge_known_ff fF, so no figure is printed"
end
.endc
.end
