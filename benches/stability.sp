ticsense preamplifier common-mode feedback loop gain

* The sense resistors tie the output common mode straight to the sink gates,
* so the loop has no series element to open. Each copy below cancels the two
* load resistors with replica currents and puts replicas back from the outputs
* to a return node, which leaves cm as the forward side and return as the
* return side of a clean break. Middlebrook's double injection (a voltage
* copy and a current copy) then gives the loop gain with both sides loaded.
* Each load of the preamp is ten segments of rload_l in series, and every
* copy of a load below is built the same way.
.param rload_l=27.52

.subckt load_copy a b
xsegment1 a tap1 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment2 tap1 tap2 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment3 tap2 tap3 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment4 tap3 tap4 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment5 tap4 tap5 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment6 tap5 tap6 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment7 tap6 tap7 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment8 tap7 tap8 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment9 tap8 tap9 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
xsegment10 tap9 b 0 sky130_fd_pr__res_high_po_0p35 L={rload_l} mult=1 m=1
.ends

vsupply vdd 0 {vdd}

.subckt copy latp latn vdd store_level=0 drive=0
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1
ibias vdd ibias 5u
xbias ibias 0 0 vbn vbp vcasp vdd 0 bias_mirror
xpreamp top hold latp latn eq dec store vref vbn vbp vcasp vdd 0 preamp

* controls held through kit buffers
vlow low_source 0 0
rlow low_source low 50
xeq low 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
xdec low 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
vstore store_source 0 {store_level}
rstore store_source store_in 50
xstore store_in 0 0 vdd vdd store sky130_fd_sc_hd__buf_2

* top plate, hold and latch inputs
ctop top 0 3.3p
rtop vref top 1t
vdrive drive_source 0 dc 0 ac {drive}
cdrive drive_source top 1
chold hold 0 0.5p
rhold vref hold 1t
clatp latp 0 20f
clatn latn 0 20f
.ends

.subckt opened outp outn cm return
ecancel_p cancel_p 0 outp cm 1
xcancel_p cancel_p cancel_p_end load_copy
vcancel_p cancel_p_end 0 0
fcancel_p cm outp vcancel_p 1
ecancel_n cancel_n 0 outn cm 1
xcancel_n cancel_n cancel_n_end load_copy
vcancel_n cancel_n_end 0 0
fcancel_n cm outn vcancel_n 1
ereturn_p return_p 0 outp return 1
xreturn_p return_p return_p_end load_copy
vreturn_p return_p_end 0 0
freturn_p outp return vreturn_p 1
ereturn_n return_n 0 outn return 1
xreturn_n return_n return_n_end load_copy
vreturn_n return_n_end 0 0
freturn_n outn return vreturn_n 1
.ends

* store open (trials): voltage and current injection
xtrial_v lp1 ln1 vdd copy
xopen_tv xtrial_v.xpreamp.outp xtrial_v.xpreamp.outn xtrial_v.xpreamp.cm return_tv opened
vinject_tv xtrial_v.xpreamp.cm return_tv dc 0 ac 1
xtrial_i lp2 ln2 vdd copy
xopen_ti xtrial_i.xpreamp.outp xtrial_i.xpreamp.outn xtrial_i.xpreamp.cm return_ti opened
vjoin_ti return_ti xtrial_i.xpreamp.cm 0
iinject_ti 0 xtrial_i.xpreamp.cm dc 0 ac 1

* store closed (offset storage)
xstore_v lp3 ln3 vdd copy store_level={vdd}
xopen_sv xstore_v.xpreamp.outp xstore_v.xpreamp.outn xstore_v.xpreamp.cm return_sv opened
vinject_sv xstore_v.xpreamp.cm return_sv dc 0 ac 1
xstore_i lp4 ln4 vdd copy store_level={vdd}
xopen_si xstore_i.xpreamp.outp xstore_i.xpreamp.outn xstore_i.xpreamp.cm return_si opened
vjoin_si return_si xstore_i.xpreamp.cm 0
iinject_si 0 xstore_i.xpreamp.cm dc 0 ac 1

* replica check: 100 nA into cm of an intact copy drops across both loads in
* parallel, and 50 nA through a lone replica gives the same drop
xmeasure lp5 ln5 vdd copy
imeasure 0 xmeasure.xpreamp.cm 100n
xreplica replica 0 load_copy
ireplica 0 replica 50n

.control
op
let load_p = (v(xmeasure.xpreamp.cm) - v(xmeasure.xpreamp.outp)) / 50n
let load_n = (v(xmeasure.xpreamp.cm) - v(xmeasure.xpreamp.outn)) / 50n
let replica_ohm = v(replica) / 50n
let replica_error = max(abs(load_p / replica_ohm - 1), abs(load_n / replica_ohm - 1))

ac dec 40 10k 10g

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), phase margin 180 deg plus its phase at |T| = 1
let tv_trial = -v(return_tv) / v(xtrial_v.xpreamp.cm)
let ti_trial = -i(vjoin_ti) / (1 + i(vjoin_ti))
let t_trial = (tv_trial * ti_trial - 1) / (tv_trial + ti_trial + 2)
let tv_store = -v(return_sv) / v(xstore_v.xpreamp.cm)
let ti_store = -i(vjoin_si) / (1 + i(vjoin_si))
let t_store = (tv_store * ti_store - 1) / (tv_store + ti_store + 2)
let trial_db = db(t_trial)
let store_db = db(t_store)
let trial_phase = 180 + 180 / pi * cph(t_trial)
let store_phase = 180 + 180 / pi * cph(t_store)

let crossing_trial = -1
let crossing_store = -1
meas ac crossing_trial when trial_db=0 fall=1
meas ac crossing_store when store_db=0 fall=1

* every test is written so that an unreadable vector prints no figure
if op1.replica_error < 2e-3
  if crossing_trial > 0 & crossing_store > 0
    meas ac margin_trial find trial_phase at=crossing_trial
    meas ac margin_store find store_phase at=crossing_store
    let phase_margin_deg = min(margin_trial, margin_store)
    let loop_gain_db = min(trial_db[0], store_db[0])
    let crossover_mhz = max(crossing_trial, crossing_store) / 1e6
    echo "loop_gain_db = $&loop_gain_db"
    echo "crossover_mhz = $&crossover_mhz"
    echo "phase_margin_deg = $&phase_margin_deg"
  else
    echo "stability: the common-mode loop gain never falls through 1, so there is no phase margin to give"
  end
else
  echo "stability: load replicas differ from the preamp loads, check rload_l"
end
.endc
.end
