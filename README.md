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
tester reads code 256 with no pressure applied, by ratio of units.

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
 clk, rst_n, test_mode ──► sar_control ──► plates, reset, eq, store, strobe, code[9:0], done
```

## Layout

The balance array and its switches are drawn (layout/balance_array.tcl), and every
whole-channel bench simulates its extraction. In the weights bench of the CI run of commit
ae4cdef, Cu is 33.8 fF and the LSB 1.057 fF at tt, where the specification asks for 1 fF,
because Magic extracts each unit about 1.8 fF above its 32 fF MIM value. The trim removes this
gain, and it stands in the pending list until the unit is resized. The supported sensor range
is 481 to 1255 fF. Its low end is the extracted Cref at cap high (470.6 fF at ss in the same
run) with 10 fF of margin. Its high end keeps the top plate under 4 pF at cap high, which also
leaves 18 fF below the extracted full scale at cap low (1273.5 fF at ff).

![balance array layout](doc/plots/balance_array_layout.png)

The array has 19 by 11 unit sites on a 7.6 by 6.0 um pitch (111 active units and 98 grounded
dummies). The top-plate group (bits 9 to 5, Cref, Ctest) fills 9 by 7 sites on the left in
common centroid, mirror-symmetric about both axes with bit 5 at its centre. Cb and the LSB
group sit to its right behind two dummy columns, and hold takes one row on the far side behind
a dummy row and a grounded metal4 floor. Cb is 3.89 um square, 0.64 fF over a unit at tt, to
make up for the 19 fF of parasitic on the bridge node over 31 (the carry error is in the
results below). The 20 bottom-switch units and the reset
gates form the row below.

## Results

Every figure below is from the CI run of commit ae4cdef (`.ci/run` on a clean clone, which
ran `signoff run` on both configurations). balance_array and ticsense both ended SIGNOFF
PASS. `signoff/pending` still holds the project's own row lsb-extracted, which no sign-off
check judges. In the whole-channel
rows the balance array is Magic's extraction of the drawn layout (capacitance only), and the
preamplifier, latch, bias mirror and the kit buffers are schematics with estimated loads on
the wiring between blocks. signoff labels such a row "schematic" because some of its blocks
are. The rows of balance_array simulate the extracted array alone. The model rows use the
real-number model with its parameters from block simulations at the same corner. The
datasheet, doc/datasheet.rst, gives the same figures as electrical characteristics.

| row | limit | figure | bench, corner | netlist |
|---|---|---|---|---|
| code_error_typ | 2 LSB at tt | 0.72 LSB | conversion, tt | extracted array |
| code_error | 3 LSB | 0.72 / 0.74 / 0.83 LSB at tt / ss / ff | conversion, tt ss ff | extracted array |
| settle (ticsense) | 65 uV | 3 uV at -40 C and at 85 C | settle, ss 1.62 V | extracted array |
| settle (balance_array) | 65 uV | 3 uV at -40 C and at 85 C | settle, ss 1.62 V | extracted array alone |
| carry_error (balance_array) | within 0.5 LSB | -0.04 / -0.10 / +0.04 LSB at tt / ss / ff | weights, tt ss ff | extracted array alone |
| hold_coupling (balance_array) | 30 aF | 16.4 / 16.5 / 16.4 aF at tt / ss / ff | coupling, tt ss ff | extracted array alone |
| drc, lvs (balance_array) | zero errors, match | no error in KLayout or Magic, LVS match | balance_array configuration | layout |
| offset | sigma 0.3 mV | 0.088 mV, 30 samples | offset, tt under mismatch | extracted array |
| resolve | 200 ns | 152.9 ns at -40 C, 152.8 ns at 85 C | resolve, ss 1.62 V | schematic |
| testmode_code | 256 +- 4 | 255 / 255 / 255 at tt / ss / ff | testmode, tt ss ff | extracted array |
| supply_current | 120 uA | 48.0 uA, and 52.9 uA with the logic's 8.73 uW at 1.8 V | power, tt; flow | extracted array; routed logic |
| cmfb_stability | at least 60 deg | 70.7 / 71.7 / 69.7 deg at tt / ss / ff | stability, tt ss ff | schematic |
| model_agreement | 1 LSB | 1 / 0 / 1 LSB at tt / ss / ff | conversion, tt ss ff | model against extracted array |
| inl (stretch) | 1 LSB | 0.38 LSB, worst of 30 samples (0.09 to 0.38) | linearity, tt under mismatch | model, weights of the extracted array |
| noise (stretch) | 0.3 fF | 0.36 / 0.31 / 0.41 fF at tt / ss / ff, missed at every corner | noise, tt ss ff | extracted array |
| logic_bench | 0 failures | 0 | logic | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow | routed sar_control |
| flow_setup_slack | at least 0 ns | 46.29 ns (slow library) | flow | routed sar_control |
| flow_hold_slack | at least 0 ns | 0.159 ns (fast library) | flow | routed sar_control |

The model's parameters at tt are Cu 33.82 fF, Cref 405.9 fF, Ctest 676.2 fF, a sensor-drive
coupling of 3e-5 fF, 2222.5 fF on the top plate besides the sensor, and a residual offset of
-0.010 mV at the top plate. It reads one code below the transistors at 1010.2 fF at tt and
one code above them at 1252.0 fF at ff, and agrees at every other value. The extreme raw codes
sat 71, 8 and 147 codes above 0 and 223, 386 and 25 codes below 1023 at tt, ss and ff.

The logic's power comes from the routed netlist with the typical library and the activity of a
gate-level simulation of five frames, because the logic draws no current in d_cosim. The noise
estimate refers the preamplifier's noise to the top plate through the total that an array
copy at the bench's corner carries with the largest supported sensor.

All four planted faults are caught: one unit of bit 9 drawn on the bit 8 plate fails LVS of
balance_array; the bridge capacitor drawn as two units in the schematic and the layout alike
still passes LVS and fails carry_error (-29.4 LSB at tt in a signoff sim of the weights
bench on the patched tree); the preamplifier without its lead
capacitors misses cmfb_stability; and test_mode taken straight into the plate select, without
its synchroniser, fails the logic bench.

The four crossings of supply, temperature and passives, and the whole conversion over 8
mismatch samples, are recorded in doc/crossings.rst. Every crossing row was met, and the
worst mismatch sample read 0.9 LSB of code error (schematic array).

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI
prints. The one row left there is lsb-extracted: the extracted LSB is 1.057 fF at tt, 5.7%
over the 1 fF of the specification, until the array unit is resized to about 3.74 um.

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
102.1, 101.5 and 95.8 s of CPU at tt, ss and ff in the CI run of commit ae4cdef, the mean over
the ten conversions of each corner (figure cpu_seconds_per_conversion), with all 8 cores busy.
The same bench at tt on a quieter machine read 68.3 s, on the tree that was then committed as
280b004. Each corner's ten conversions run in turn on one core, after the model's two block
runs (the weights .ac, about 5 s, and the offset run, 56 to 58 s under the same load).

CPU time of each bench at the corners its row runs, from one `signoff sim` of that bench under
`/usr/bin/time` (commit bc8875a for the older benches, ae4cdef for linearity and logic, and the
CI run of ae4cdef for the conversion and the flow):

| bench | configuration | corners | CPU |
|---|---|---|---|
| conversion | ticsense | tt, ss, ff | about 53 min (10 conversions and the model's block runs at each) |
| offset | ticsense | tt, 30 samples | about 78 min (155 s a sample, from 2 samples) |
| linearity | ticsense | tt, 30 samples | about 8 min (15 s a sample, from 2 samples) |
| testmode | ticsense | tt, ss, ff | 511 s |
| power | ticsense | tt | 307 s |
| flow | ticsense | none | 110 s of wall time on 3 cores |
| settle | ticsense | ss at -40 and 85 C | 136 s |
| settle | balance_array | ss at -40 and 85 C | 143 s |
| resolve | ticsense | ss at -40 and 85 C | 42 s |
| coupling | balance_array | tt, ss, ff | 33 s |
| noise | ticsense | tt, ss, ff | 24 s |
| weights | balance_array | tt, ss, ff | 10 s |
| stability | ticsense | tt, ss, ff | 3 s |
| logic | ticsense | none | 1.4 s |

The whole CI run, `.ci/run` on a clean clone of commit ae4cdef with an empty HOME, took 24.4
minutes on 8 cores (176 minutes of CPU) and ended with both configurations at SIGNOFF PASS.
The two configurations run at the same time. The longest bench is the conversion, whose chain
of ten conversions takes about 18 minutes at each corner, and the 30 offset samples carry the
most CPU. The four faults rerun only the stability row, the logic bench, the carry_error row
and the LVS of the array, in seconds.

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
