coupling: worst coupling from a switched plate to hold, balance array

* Top and hold are held at vref by sources and the bridge floats. Each switched plate is
* driven in turn, and its coupling is the charge into the source that holds hold. Two
* known 30 aF probes, one on a rising and one on a falling node, test the reading.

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

vtop top 0 dc {vref}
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

cprobe_rise probe_rise hold 30a
vprobe_rise probe_rise 0 0
cprobe_fall probe_fall hold 30a
vprobe_fall 0 probe_fall 0

.control
let omega = 2 * pi * 1meg
let worst = 0
let plates = 0
let rise = 0
let fall = 0
foreach source vplate0 vplate1 vplate2 vplate3 vplate4 vplate5 vplate6 vplate7 vplate8 vplate9 vplate_ref vplate_test vsense
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let coupling = imag(i(vhold)) / omega * 1e18
  echo "plate source $source: $&coupling aF"
  if abs(coupling) > worst
    let worst = abs(coupling)
  end
  let plates = plates + 1
  alter $source acmag = 0
end

alter vprobe_rise acmag = 1
ac lin 1 1meg 1meg
let rise = imag(i(vhold)) / omega * 1e18
alter vprobe_rise acmag = 0
alter vprobe_fall acmag = 1
ac lin 1 1meg 1meg
let fall = imag(i(vhold)) / omega * 1e18
alter vprobe_fall acmag = 0

if abs(rise - 30) < 0.3 & abs(fall + 30) < 0.3 & plates = 13
  echo "probe_rise_af = $&rise"
  echo "probe_fall_af = $&fall"
  echo "hold_af = $&worst"
else
  echo "coupling: the 30 aF probes read $&rise and $&fall aF, so no figure is printed"
end
.endc
.end
