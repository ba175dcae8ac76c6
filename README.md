# ticsense

ticsense is a 10-bit capacitance-to-digital readout channel for a barometric pressure sensor on
SKY130. It balances the charge of a MEMS sense capacitor against an on-chip reference on one
shared top plate, with an LSB of about 1 fF at the typical corner, at 50 kS/s from a 2 MHz
clock. The sensor's bottom plate and the reference capacitor are stepped by opposite 1.0 V
edges onto the top plate, and a successive-approximation search pulls plates of a bridged
binary array from vref to ground until the top plate is back at its reset level. The code therefore measures
Cs - Cref whatever the parasitic capacitance of the top plate:

    code = floor((Cs - Cref) / LSB),   LSB = Cu / 32,   Cref = 12 Cu

A test mode steps an on-chip capacitor of Cref + 8 Cu in place of the sensor, so a production
tester reads code 256 with no pressure applied, by ratio of units. A standby mode, set by the
enable pin, parks the channel after the frame in progress and turns its bias off.

```
 vref ──┬───────────────────────────────────────────────────────────────┐
        │  balance_array                                                │
        │  13 bottom switches (10 bits, sensor, test, reference)        │
 sense_bot ◄── sensor plate switch                                      │
        │  MSB 16/8/4/2/1 Cu ─┐   Cb 1 Cu   LSB 16/8/4/2/1 Cu (bridge)  │
        │  Cref 12 Cu ────────┼── top ══════════════════════════════════╪══► preamp inp
        │  Ctest 20 Cu ───────┘   hold 16 Cu ═══════════════════════════╪══► preamp inn
        │  reset gates: top, bridge, hold to vref                       │
 sense_top ═ top                                                        │
 ibias ──► bias_mirror ──► preamp (folded cascode, resistive CMFB, equalize, Cos)
                             └──► strongarm_latch ──► decision, decided
 clk, rst_n, test_mode, enable ──► sar_control ──► plates, reset, eq, store, strobe, code[9:0], done, pd
```

## Layout

The balance array and its switches are drawn (layout/balance_array.tcl, with the switch cell
from layout/bottom_switch.tcl), and every whole-channel bench simulates its extraction. Magic
extracts each cap_mim_m3_1 unit about 1.8 fF above its MIM value, so the units are 3.74 um
square, and the extracted Cu is 32.00 fF at tt (LSB 1.000 fF) in the weights bench of the CI
run of commit 8744b98. The supported sensor range is 456 to 1193 fF. Its low end is the
extracted Cref at cap high (445.8 fF at ss) with 10 fF of margin. Its high end leaves 10 fF
below the extracted full scale at cap low (1203.4 fF at ff), and the top plate then carries
3.73 pF at cap high, under 4 pF.

![balance array layout](doc/plots/balance_array_layout.png)

The array has 19 by 11 unit sites on a 7.6 by 6.0 um pitch (111 active units and 98 grounded
dummies), kept from the 3.85 um unit so that every spacing and shield stays as it was. The
top-plate group (bits 9 to 5, Cref, Ctest) fills 9 by 7 sites on the left in common centroid,
mirror-symmetric about both axes with bit 5 at its centre. Cb and the LSB group sit to its right
behind two dummy columns, and hold takes one row on the far side behind a dummy row and a
grounded metal4 floor. Cb is 3.78 um square, 0.57 fF over a unit at tt, to make up for the
17.1 fF of parasitic on the bridge node over 31, which the weights bench measures with a second
.ac that drives the bridge. The 20 bottom-switch units and the reset gates form the row below.

## Results

Every figure below is from the CI run of commit 8744b98 (`.ci/run` on a clean clone, which ran
`signoff run` on both configurations). balance_array and ticsense both ended SIGNOFF PASS. In
the whole-channel rows the balance array is Magic's extraction of the drawn layout
(capacitance only), and the preamplifier, latch, bias mirror and the kit buffers are schematics
with estimated loads on the wiring between blocks. signoff labels such a row "schematic"
because some of its blocks are. The rows of balance_array simulate the extracted array alone.
The model rows use the real-number model with its parameters from block simulations at the
same corner. Rows marked (project) are the project's own, with the limits of the plan's
"Beyond the specification".

| row | limit | figure | bench, corner | netlist |
|---|---|---|---|---|
| code_error_typ | 2 LSB at tt | 0.50 LSB | conversion, tt | extracted array |
| code_error | 3 LSB | 0.50 / 0.79 / 0.72 LSB at tt / ss / ff | conversion, tt ss ff | extracted array |
| settle (ticsense) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted array |
| settle (balance_array) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted array alone |
| unit_capacitance (balance_array, project) | 31.68 to 32.32 fF at tt | 32.00 fF | weights, tt | extracted array alone |
| carry_error (balance_array, project) | within 0.5 LSB | -0.02 / -0.09 / +0.06 LSB at tt / ss / ff | weights, tt ss ff | extracted array alone |
| hold_coupling (balance_array, project) | 30 aF | 16.4 / 16.5 / 16.4 aF at tt / ss / ff | coupling, tt ss ff | extracted array alone |
| drc, lvs (balance_array) | zero errors, match | no error in KLayout or Magic, LVS match | balance_array configuration | layout |
| offset | sigma 0.3 mV | 0.103 mV, 30 samples | offset, tt under mismatch | extracted array |
| resolve | 200 ns | 152.8 ns at -40 C and at 85 C | resolve, ss 1.62 V | schematic |
| resolve_margin (project) | 170 ns | 152.8 ns at -40 C and at 85 C | resolve, ss 1.62 V | schematic |
| testmode_code | 256 +- 4 | 255 / 255 / 255 at tt / ss / ff | testmode, tt ss ff | extracted array |
| supply_current | 120 uA | 76.5 uA, and 81.8 uA with the logic's 9.55 uW at 1.8 V | power, tt; flow | extracted array; routed logic |
| supply_margin (project) | 90 uA at tt | 76.5 uA | power, tt | extracted array |
| cmfb_stability | at least 60 deg | 71.0 / 71.4 / 70.3 deg at tt / ss / ff | stability, tt ss ff | schematic |
| model_agreement | 1 LSB | 0 / 0 / 0 LSB at tt / ss / ff | conversion, tt ss ff | model against extracted array |
| inl (stretch) | 1 LSB | 0.43 LSB, worst of 30 samples (0.10 to 0.43) | linearity, tt under mismatch | model, weights of the extracted array |
| noise (stretch) | 0.3 fF | 0.231 / 0.224 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted array |
| noise_margin (project) | 0.27 fF | 0.231 / 0.224 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted array |
| store_time_constant (project) | 60 ns at ss, -40 C | 56.7 ns | noise, ss | schematic |
| standby_current (project) | 0.1 uA at tt | 0.0062 uA | standby, tt | extracted array |
| standby_current_corners (project) | 1 uA at ss and ff | 0.0026 / 0.69 uA at ss / ff | standby, ss ff | extracted array |
| wakeup_code (project) | 0 or 1 LSB | 0 / 0 / 0 LSB at tt / ss / ff | standby, tt ss ff | extracted array |
| wakeup (project) | 6.5 us | 0.090 us at -40 C and at 85 C | wakeup, ss 1.62 V | schematic |
| logic_bench | 0 failures | 0 | logic | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow | routed sar_control |
| flow_setup_slack | at least 0 ns | 47.08 ns | flow | routed sar_control |
| flow_hold_slack | at least 0 ns | 0.157 ns | flow | routed sar_control |

The model's parameters at tt are Cu 32.00 fF, Cref 384.0 fF, 2105.0 fF on the top plate
besides the sensor, and a residual offset of -0.010 mV at the top plate, and the model reads
the transistors' code at every test value of every corner. At tt the 640.7, 831.4 and 895.3 fF
cases read 256, 447 and 511. The extreme raw codes sat 72, 8 and 149 codes above 0 and 214, 380
and 13 codes below 1023 at tt, ss and ff.

The preamplifier's noise was cut by doubling the input pair's current (a 60 uA tail, seven
source units a side) at the same 20 um2 of pair area, with a 120 fF band capacitor and two load
units in series across the outputs, which halve the differential load and keep the gain near
50. A pmos equalize switch brings clipped outputs back within the equalize window at ss,
-40 C, where the nmos switches hardly conduct. doc/design_notes.rst gives the steps and the
figures before and after.

In standby the vdd current at ff (0.69 uA) is mostly leakage of the latch, the array's switch
drivers and reset gates, and the preamplifier. The standby figures do not hold the logic's
clock power while parked, which d_cosim does not simulate; that row stands in the pending list
until the clock gate is built. The logic's active power comes from the routed netlist with the
typical library and the activity of a gate-level simulation of five frames. The noise estimate
refers the preamplifier's noise to the top plate through the total that an array copy at the
bench's corner carries with the largest supported sensor.

All five planted faults are caught: one unit of bit 9 drawn on the bit 8 plate fails LVS of
balance_array; the bridge capacitor drawn as two units in the schematic and the layout alike
still passes LVS and fails carry_error; the preamplifier without its lead capacitors misses
cmfb_stability; test_mode taken straight into the plate select, without its synchroniser,
fails the logic bench; and the bias mirror's pmos pull-ups driven by pd instead of its
complement, which pulls the bias off in normal operation, leaves the wakeup bench with no
figure.

The four crossings of supply, temperature and passives are recorded in doc/crossings.rst for
commit d8a2420, with the wakeup bench added: every crossing row was met. The whole conversion
over 8 mismatch samples there is from commit 946aa5d on the schematic array and was not rerun
after the array and the preamplifier changed.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI
prints. It holds the layouts of the preamplifier, the latch and the bias mirror, which are not
drawn yet, and logic_parked_power.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| vref | input | 1.0 V reference: bottom-plate drive, reset level, latch input level |
| ibias | input | 5 uA bias current, sunk by the bias mirror |
| clk | input | 2 MHz clock |
| rst_n | input | asynchronous reset, active low |
| test_mode | input | steps the test capacitor in place of the sensor; synchronised by two flops and taken at cycle 14 for the next frame |
| sense_top | analog | sensor top plate, the summing node |
| sense_bot | analog output | sensor bottom-plate drive |
| enable | input | 1 converts frame after frame, 0 parks the channel in standby after the frame in progress; synchronised by two flops that reset to 1, and taken at cycle 14 |
| pd | output | high while the channel is parked, with the bias mirror off; the chip's bias generator that feeds ibias must follow pd |
| code[9:0] | output | result of the last conversion |
| done | output | high for the cycle 14 that registers a code |

## Frame

A frame is 40 cycles (20 us). Cycle n starts at rising edge n.

| cycle | action |
|---|---|
| 14 to 39, 0, 1 | reset: top, bridge and hold at vref, equalize and store closed, sensor and test plates at vss, reference and array plates at vref |
| 2, rising edge | reset and equalize open |
| 2, falling edge | store opens, holding the preamplifier output and the reset charge on Cos |
| 3, rising edge | step: sensor plate (test plate in test mode) to vref, reference plate to vss |
| 3, falling edge | equalize closes |
| 4 to 13, rising edge | equalize opens, the previous decision is applied, the next trial bit is pulled to vss |
| 4 to 13, falling edge | strobe; the decided latch closes equalize until the next rising edge |
| 14, rising edge | bit 0 decided, code registered, done high, test_mode and enable taken for the next frame |

After rst_n rises the frame starts at cycle 0, so the first conversion gets two cycles of reset.
The enable synchroniser resets to 1, so that conversion runs with the bias on even when enable
is low, and the channel parks after it.

## Standby

When the taken enable is low, the counter stops at cycle 14 and pd rises. Reset stays closed,
so top, bridge and hold sit at vref, the sensor and test plates at vss, and the reference and
array plates at vref. pd pulls the bias mirror's NMOS gates to vss and its PMOS gates to vdd and
opens the ibias path, so no DC path is left in the mirror or the preamplifier. The latch is
precharged and the switches and buffers are static CMOS. When the synchronised enable is high
again, the counter runs on from cycle 15 and pd falls on the same edge, so the bias has the rest
of reset (27 cycles, 13.5 us) before the store at cycle 2. test_mode is taken on that edge too.
A frame in progress always finishes with the bias on, and every done carries a whole conversion.
rst_n must be held low for at least 1 us after power-up, so that the reset gates settle the
top plate (0.1 us time constant at ss, -40 C).

## Building and testing

The build needs ngspice 45 with its Icarus co-simulation library, xschem, Icarus Verilog 13,
Tcl 8.6 with tcllib, GNU make, Magic, Netgen and KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the logic for d_cosim, builds the array's GDS with Magic, extracts it, and converts one sensor value (`SENSOR_FF`, default 831.4 fF) at tt on the extracted array, printing the code beside the charge equation's code from the extracted weights |
| `make layout` | runs layout/balance_array.tcl in Magic, which sources layout/bottom_switch.tcl for the switch cell, and writes build/layout/balance_array.gds |
| `make test` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, the configurations at the same time |
| `make crossings` | the shortest bench of each block at four crossings of supply, temperature and passives, written into doc/crossings.rst (outside CI, 6.2 minutes on 4 cores at commit d8a2420) |
| `make mismatch` | the conversion bench over 8 fixed-seed mismatch samples at tt, two samples at a time with three workers each, written into doc/crossings.rst (outside CI) |
| `signoff sim signoff/ticsense.toml BENCH --corner tt` | one bench at one corner, while designing |
| `signoff extract signoff/balance_array.toml balance_array` | extraction and LVS of the array in seconds, into build/extracted |
| `make plots` | the datasheet's plots from the last `signoff run` of ticsense (gnuplot, Debian's gnuplot-nox, which CI does not need), and the layout picture from the built GDS (`$PYTHON_EXE` with the klayout module) |

CI runs `.ci/run`, which installs the Debian packages it uses, prints the pending list and
calls `make test`.

## Run time

One whole-channel conversion on the extracted array (reset to cycle 15, 8 us of transient) cost
85.4, 88.3 and 81.2 s of CPU at tt, ss and ff in the CI run of commit 8744b98, the mean over the
ten conversions of each corner (figure cpu_seconds_per_conversion), with all 8 cores busy. The
conversion bench runs the model's trip-point run and its ten conversions on three workers, each
ngspice with one thread in a folder of its own, after the weights .ac (about 5 s). The
trip-point run cost 43.1, 39.3 and 45.7 s in the same run.

CPU time of each bench at the corners its row runs, from one `signoff sim` of that bench under
`/usr/bin/time`, at the commit named:

| bench | configuration | corners | CPU | commit |
|---|---|---|---|---|
| conversion | ticsense | tt, ss, ff | about 15 min at each corner, 5.8 min of wall time at tt on three workers | d8a2420 |
| offset | ticsense | tt, 30 samples | about 17 min (30 to 37 s a sample, from 2 samples) | e156880 |
| standby | ticsense | tt, ss, ff | 255, 273 and 250 s | bd38039 |
| linearity | ticsense | tt, 30 samples | about 8 min (15 s a sample, from 2 samples) | ae4cdef |
| power | ticsense | tt | 308 s | 78ea9b3 |
| testmode | ticsense | tt | 132 s | e156880 |
| flow | ticsense | none | 105 s (73 s of wall time) | 3e5a3bd |
| settle | ticsense | ss at -40 and 85 C | 136 s | bc8875a |
| settle | balance_array | ss at -40 and 85 C | 115 s | 47db312 |
| resolve | ticsense | ss at -40 and 85 C | 35 s | 78ea9b3 |
| noise | ticsense | tt, ss, ff | 18 s | 78ea9b3 |
| coupling | balance_array | tt | 15 s | 47db312 |
| weights | balance_array | tt, ss, ff | 5 to 8 s a corner | 47db312 |
| wakeup | ticsense | ss at -40 and 85 C | 2.5 s each | bd38039 |
| stability | ticsense | tt, ss, ff | 3 s | 78ea9b3 |
| logic | ticsense | none | 1.8 s | 3e5a3bd |

The whole CI run, `.ci/run` on a clean clone of commit 8744b98 with an empty HOME, took 15.7
minutes on 8 cores (105.6 minutes of CPU) and ended with both configurations at SIGNOFF PASS.
The two configurations run at the same time. The longest bench is the conversion, whose
specification group took 937 s of wall time in ticsense, and the conversions carry the most CPU.
The five faults rerun only the stability row, the logic bench, the wakeup row, the carry_error
row and the LVS of the array, in seconds.
At commit 7cbef2b, whose only change to the benches is that the model's block runs go
through the same workers, `.ci/run` on a clean clone took 15.4 minutes (103.2 minutes of CPU)
and ended with both configurations at SIGNOFF PASS again.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf schematics and their symbols, each drawn by hand |
| `layout/balance_array.tcl` | the Magic script that draws the balance array with its reset gates and places the switch cells |
| `layout/bottom_switch.tcl` | the Magic script that draws the bottom-switch cell |
| `spice/ticsense.spice` | top level: leaves, boundary buffers, logic through d_cosim, estimated loads of the wiring between blocks |
| `rtl/sar_control.sv` | frame counter with its park, successive-approximation register, test-mode and enable synchronisers |
| `model/` | the channel's real-number model around sar_control, and its conversion testbench |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for sar_control |
| `benches/` | ngspice decks, the Tcl conversion, offset, linearity, logic and flow benches with their measurement code and the workers that run ngspice side by side, the logic's testbenches, and the crossings and mismatch runs with their configurations |
| `tests/` | unit tests, case files and the planted faults |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, crossings and mismatch record, and the plots with their scripts |
