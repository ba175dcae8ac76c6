ticsense input-referred noise estimate from preamplifier .noise

* An estimate, since ngspice has no periodic noise analysis. Reset kT/C of the
* top plate and hold is stored and cancels, so only the preamplifier and the
* latch count. The preamplifier noise is sampled twice, once on Cos when the
* store switches open (store closed until then) and again at each strobe
* (store open), each integrated over its own output band from 30 kHz, since
* storage 1.25 to 5.75 us before a strobe removes the flicker noise below it.
* The latch adds 10 uV at the top plate (5 mV class latch noise over the gain).
* input_ff = vn_rms * top-plate total / 1.0 V, with the total read from an array copy at
* this corner with the largest supported sensor.
.param cs=1193f
.csparam latch_noise=10u

vsupply vdd 0 {vdd}
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1
ibias vdd ibias 5u
xbias ibias 0 0 vbn vbp vcasp vdd 0 bias_mirror

* controls through kit buffers
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50
xeq low 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
xdec low 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
xstore_open low 0 0 vdd vdd store_open sky130_fd_sc_hd__buf_2
xstore_closed high 0 0 vdd vdd store_closed sky130_fd_sc_hd__buf_2

* The 1 Tohm bias resistors put their noise below 1 Hz, out of the band.
vtop_open drive_open 0 dc 0 ac 1
cdrive_open drive_open top_open 1
rtop_open vref top_open 1t
rhold_open vref hold_open 1t
chold_open hold_open 0 0.5p
xopen top_open hold_open latp_open latn_open eq dec store_open vref vbn vbp vcasp vdd 0 preamp
clatp_open latp_open 0 20f
clatn_open latn_open 0 20f

vtop_closed drive_closed 0 dc 0 ac 1
cdrive_closed drive_closed top_closed 1
rtop_closed vref top_closed 1t
rhold_closed vref hold_closed 1t
chold_closed hold_closed 0 0.5p
xclosed top_closed hold_closed latp_closed latn_closed eq dec store_closed vref vbn vbp vcasp vdd 0 preamp
clatp_closed latp_closed 0 20f
clatn_closed latn_closed 0 20f

* top-plate total: array, sensor with its leads, preamplifier input
.subckt plate_load top vdd
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1
ibias vdd ibias 5u
xbias ibias 0 0 vbn vbp vcasp vdd 0 bias_mirror
vlow low 0 0
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd low low vdd low top hold sense_bot vref vdd 0
+ balance_array
rtop vref top 1t
rhold vref hold 1t
xpreamp top hold latp latn low low low vref vbn vbp vcasp vdd 0 preamp
clatp latp 0 20f
clatn latn 0 20f
rsense_top top sensor_top 200
csensor sensor_top sensor_bottom {cs}
rsense_bottom sensor_bottom sense_bot 200
csensor_top sensor_top 0 100f
csensor_bottom sensor_bottom 0 300f
.ends
xload load_top vdd plate_load
iload 0 load_top dc 0 ac 1u

* lone load resistor: its .noise must match 4kTR
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 L=280 mult=1 m=1
vpoly poly_source 0 dc 1 ac 1
rpoly poly_source poly 1t
ipoly 0 poly 1n
* plain 1 Mohm reference gives 4kT at the run temperature
rplain plain 0 1meg
vplain plain_source 0 dc 0 ac 1
rplain_source plain_source plain 1t

.control
op
let poly_ohm = v(poly) / 1n

ac dec 20 10k 1g
let gain_open = mag(v(xopen.outp) - v(xopen.outn))
let gain_closed = mag(v(xclosed.outp) - v(xclosed.outn))
let gain_open_db = db(gain_open)
let gain_closed_db = db(gain_closed)
let corner_open = gain_open_db[0] - 3
let corner_closed = gain_closed_db[0] - 3
let band_open = -1
let band_closed = -1
let load_ohm = -1
meas ac band_open when gain_open_db=corner_open
meas ac band_closed when gain_closed_db=corner_closed
meas ac load_ohm find vm(load_top) at=1meg

noise v(xopen.outp,xopen.outn) vtop_open dec 20 30k 10g
noise v(xclosed.outp,xclosed.outn) vtop_closed dec 20 30k 10g
noise v(poly) vpoly dec 5 1k 100k
noise v(plain) vplain dec 5 1k 100k

let vn_open = noise2.onoise_total / ac1.gain_open[0]
let vn_closed = noise4.onoise_total / ac1.gain_closed[0]
let vn_total = sqrt(vn_open^2 + vn_closed^2 + latch_noise^2)
let poly_ratio = noise5.onoise_spectrum[0] / (noise7.onoise_spectrum[0] * sqrt(op1.poly_ohm / 1meg))

let top_farad = 1u / (2 * pi * 1meg * ac1.load_ohm)
if poly_ratio > 0.9 & poly_ratio < 1.1 & ac1.band_open > 0 & ac1.band_closed > 0 & ac1.load_ohm > 0
  let gain = ac1.gain_open[0]
  let top_ff = top_farad * 1e15
  let tau_open_ns = 1e9 / (2 * pi * ac1.band_open)
  let tau_closed_ns = 1e9 / (2 * pi * ac1.band_closed)
  let vn_open_uv = vn_open * 1e6
  let vn_closed_uv = vn_closed * 1e6
  let input_ff = vn_total * top_farad / 1.0 * 1e15
  echo "top_ff = $&top_ff"
  echo "gain = $&gain"
  echo "tau_open_ns = $&tau_open_ns"
  echo "tau_closed_ns = $&tau_closed_ns"
  echo "vn_open_uv = $&vn_open_uv"
  echo "vn_closed_uv = $&vn_closed_uv"
  echo "poly_ratio = $&poly_ratio"
  echo "input_ff = $&input_ff"
  echo "latch_noise_v = $&latch_noise"
else
  echo "noise: the poly resistor gives $&poly_ratio of 4kTR, or an output band or the top-plate load was not found"
end
.endc
.end
