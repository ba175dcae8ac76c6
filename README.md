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
tester reads code 256 with no pressure applied, by ratio of units. An on-chip decimator averages
2^osr consecutive codes (osr 0 to 6) into a 16-bit result with six fractional bits. A standby
mode, set by the enable pin, parks the channel after the frame in progress and turns its bias
and its own clock off.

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
 clk, rst_n, test_mode, enable, osr[2:0] ──► sar_control ──► plates, reset, eq, store, strobe
                                                  ├──► code[9:0], done, pd
                                                  └──► decimator ──► result[15:0], ready
```

## Layout

Every analog block is drawn, each by one Magic Tcl script that places the kit's device
generators and draws the wires between them. The analog core, ticsense_core, places the four
blocks and 18 kit buf_2 boundary buffers as subcells and draws the wiring between them on fixed
tracks, so every whole-channel bench simulates Magic's flat extraction of the core
(capacitance only) and no estimated wire load is left. The buffer row faces the array's switch
row, the preamplifier sits above the array's left columns, and top and hold rise as a pair of
equal length over a grounded plane. The logic's pins are on the south edge and the analog pins
(vref, ibias, sense_top, sense_bot) on the north edge.

| block | script | area | extracted wiring | matching |
|---|---|---|---|---|
| balance_array | layout/balance_array.tcl, with layout/bottom_switch.tcl | 20377 um2 | 1343 fF | common-centroid top-plate group, hold behind dummies and a grounded floor |
| preamp | layout/preamp.tcl | 7596 um2 | 404 fF | common-centroid input quad with dummies, interdigitated sources, segmented loads side by side, one MIM row with dummies |
| strongarm_latch | layout/strongarm_latch.tcl | 290 um2 | 49 fF | mirror-symmetric about the vertical axis, strobe on the axis |
| bias_mirror | layout/bias_mirror.tcl | 469 um2 | 44 fF | reference unit in the middle of the mirror row, with dummies |
| ticsense_core | layout/ticsense_core.tcl | 52654 um2 (232.5 x 226.5 um) | 2198 fF | the four blocks and the boundary buffers; top's wire adds 19.5 fF and hold's 17.7 fF |

The areas and wiring capacitances are signoff's figures in the CI run of commit b26a9ec.

### Balance array

Magic extracts each cap_mim_m3_1 unit about 1.8 fF above its MIM value, so the units are
3.74 um square, and the extracted Cu is 32.00 fF at tt (LSB 1.000 fF) in the weights bench of
the CI run of commit b26a9ec. The supported sensor range is 456 to 1193 fF. Its low end is the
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

### Preamplifier

The preamplifier is drawn in rows, about 66 by 115 um. From the top, the PMOS source units
alternate between the two folds in n p p n order with dummies, and the two cascodes sit side by
side between dummies. The input pair is four 25 um halves in A B B A order with a dummy half at
each end. The twelve tail units and the two sinks follow, each row with dummies, then the two
degeneration strips between dummy strips. One resistor bank in its own guard ring holds
shunt_n, load_n, load_p and shunt_p side by side between dummy strips, each resistor ten
27.52 um segments in series, which together give the 280 um strip's resistance with the extra
contacts. The switch row has the store switches mirrored about the centre, the store inverter,
the equalize nor and the equalize switches. Both lead capacitors, the band capacitor as two
4.85 um halves in anti-parallel, and the two Cos form one MIM row with a dummy at each end,
symmetric about the centre. No store, store_b, eq, dec or equalize_b wire passes over either
Cos, and latp and latn run on the same tracks (11.7 fF each). cm, outp and outn are labelled in
the top cell for the stability and noise benches.

![preamplifier layout](doc/plots/preamp_layout.png)

Seven source units a side can't share one centroid in a single row, and the n p p n order leaves
the two folds a seventh of a pitch apart. The cascodes and sinks are one unit a side, placed side
by side. outn carries 1.9 fF more than outp (40.5 against 38.6 fF), from the switch row's outn
tracks that cross the centre devices.

### Latch

The latch is mirror-symmetric about the vertical axis, with strobe on metal3 along the axis.
From the bottom, the two tail halves, the input pair, the cross-coupled nmos pair and the
cross-coupled pmos pair each sit beside their partner across the axis, with the four precharge
devices outside. The hit inverters, the set and clear latch, the output buffers and the spare
pair form a row of mirrored columns above, with the nor on the axis. left_out and right_out
extract at 3.86 and 3.84 fF, the drains of the input pair at 1.558 fF each, and inp and inn at
1.057 fF each.

![latch layout](doc/plots/strongarm_latch_layout.png)

### Bias mirror

The mirror's nmos units are one row in the order dummy, branch, reference, dummy, dummy, every
unit W = 2 um, L = 1 um like the preamplifier's tail and source units, and the lvt pmos diode
sits between two dummies. clear_mirror and clear_vbn sit beside the nmos gates and the filter
resistor, and lift_vbp and lift_vcasp beside the pmos diode and the drop resistor, which is
three strips in series. With one branch unit the row is not common centroid, so a gradient
across it reaches the branch's current in full.

![bias mirror layout](doc/plots/bias_mirror_layout.png)

## Results

Every figure below is from the CI run of commit 8af9846 (`.ci/run` on a clean clone, which ran
`signoff run` on all five configurations). balance_array, preamp, strongarm_latch, bias_mirror
and ticsense all ended SIGNOFF PASS. In every whole-channel row the balance array, the
preamplifier, the latch and the bias mirror are Magic's extractions of their drawn layouts
(capacitance only), with estimated loads on the wiring between the blocks. signoff still labels
a whole-channel row "schematic", because the kit's buffer cells are simulated from the kit's
SPICE netlist. Each block's own configuration simulates its rows with the other drawn blocks
extracted too. The model rows use the real-number model with its parameters from block
simulations of the extracted blocks at the same corner. Rows marked (project) are the
project's own, with the limits of the plan's "Beyond the specification".

| row | limit | figure | bench, corner | netlist |
|---|---|---|---|---|
| code_error_typ | 2 LSB at tt | 0.60 LSB | conversion, tt | extracted blocks |
| code_error | 3 LSB | 0.60 / 0.79 / 0.72 LSB at tt / ss / ff | conversion, tt ss ff | extracted blocks |
| settle (ticsense) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted blocks |
| settle (balance_array) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted array alone |
| unit_capacitance (balance_array, project) | 31.68 to 32.32 fF at tt | 32.00 fF | weights, tt | extracted array alone |
| carry_error (balance_array, project) | within 0.5 LSB | -0.09 to +0.06 LSB over tt, ss and ff | weights, tt ss ff | extracted array alone |
| hold_coupling (balance_array, project) | 30 aF | 16.4 to 16.5 aF over tt, ss and ff | coupling, tt ss ff | extracted array alone |
| offset | sigma 0.3 mV | 0.124 mV, 30 samples | offset, tt under mismatch | extracted blocks |
| resolve | 200 ns | 153.4 ns at -40 C, 153.3 ns at 85 C | resolve, ss 1.62 V | extracted blocks |
| resolve_margin (project) | 170 ns | 153.4 ns at -40 C, 153.3 ns at 85 C | resolve, ss 1.62 V | extracted blocks |
| resolve (strongarm_latch) | 200 ns | 153.38 to 153.42 ns at -40 and 85 C | resolve, ss 1.62 V | extracted blocks |
| resolve (bias_mirror) | 200 ns | 153.38 to 153.42 ns at -40 and 85 C | resolve, ss 1.62 V | extracted blocks |
| testmode_code | 256 +- 4 | 255 / 255 / 255 at tt / ss / ff | testmode, tt ss ff | extracted blocks |
| supply_current | 120 uA | 76.6 uA, and 85.5 uA with the logic's 16.1 uW at 1.8 V | power, tt; flow | extracted blocks; routed logic |
| supply_margin (project) | 90 uA at tt | 76.6 uA | power, tt | extracted blocks |
| cmfb_stability (ticsense and preamp) | at least 60 deg | 66.6 / 66.9 / 66.3 deg at tt / ss / ff | stability, tt ss ff | extracted preamplifier and bias mirror |
| model_agreement | 1 LSB | 1 / 0 / 1 LSB at tt / ss / ff | conversion, tt ss ff | model against extracted blocks |
| inl (stretch) | 1 LSB | 0.47 LSB, worst of 30 samples (0.16 to 0.47) | linearity, tt under mismatch | model, weights and hold coupling of the extracted array |
| noise (stretch) | 0.3 fF | 0.233 / 0.228 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted blocks |
| noise_margin (project) | 0.27 fF | 0.233 / 0.228 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted blocks |
| store_time_constant (project) | 60 ns at ss, -40 C | 57.5 ns | noise, ss | extracted blocks |
| standby_current (project) | 0.1 uA at tt | 0.0064 uA | standby, tt | extracted blocks |
| standby_current_corners (project) | 1 uA at ss and ff | 0.0028 / 0.69 uA at ss / ff | standby, ss ff | extracted blocks |
| wakeup_code (project) | 0 or 1 LSB | 0 / 0 / 0 LSB at tt / ss / ff | standby, tt ss ff | extracted blocks |
| wakeup (project) | 6.5 us | 0.118 us at -40 C, 0.111 us at 85 C | wakeup, ss 1.62 V | extracted blocks |
| logic_parked_power (project) | 0.5 uW | 0.214 uW | flow, tt library | routed logic, 100 us of a park |
| decimated_noise (project) | 0.1 fF at tt | 0.054 fF | decimation, tt | model, parameters from the extracted blocks |
| decimated_error (project) | 0.25 LSB at tt | 0.214 LSB | decimation, tt | model, parameters from the extracted blocks |
| drc, lvs (each block) | zero errors, match | no error in KLayout or Magic, LVS match, for all four blocks | each block's configuration | layout |
| logic_bench | 0 failures | 0 | logic | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow | routed sar_control |
| flow_setup_slack | at least 0 ns | 39.32 ns | flow | routed sar_control |
| flow_hold_slack | at least 0 ns | 0.106 ns | flow | routed sar_control |

The model's parameters at tt are Cu 32.00 fF, Cref 384.0 fF, 2105.0 fF on the top plate
besides the sensor and 120.5 fF of preamplifier input on top and on hold, a residual offset of
0.028 mV at the top plate, hold's coupling to the switched plates (0.73 to 16.4 aF for bits 0
to 4), and noise samples of 48.9 uV rms at each strobe and 44.6 uV at the store. With its noise
at seed 1 the model reads the transistors' code at every test value but one at tt and ss, and
all but three at ff, each one code apart and within 0.2 LSB of a transition of the model without
noise (model_transition_distance_N). At tt the 456.0 fF case reads 71 on the transistors and
72 in the model, 0.042 LSB above the model's transition, which the design notes leave open.
Without its noise the model reads every transistor code at ss and ff. At tt the 640.7, 831.4 and
895.3 fF cases read 256, 447 and 511. The extreme raw codes sat 71, 8 and 149 codes above 0
and 215, 380 and 13 codes below 1023 at tt, ss and ff.

The preamplifier's noise was cut by doubling the input pair's current (a 60 uA tail, seven
source units a side) at the same 20 um2 of pair area, with a 120 fF band capacitor and two load
units in series across the outputs, which halve the differential load and keep the gain near
50. Once drawn, the band capacitor became two 4.85 um halves in anti-parallel, because the
drawn outputs carry about 20 fF more and the store-phase time constant had read 62.9 ns at ss.
A pmos equalize switch brings clipped outputs back within the equalize window at ss, -40 C,
where the nmos switches hardly conduct. doc/design_notes.rst gives the steps and the figures
before and after.

In standby the vdd current at ff (0.69 uA) is mostly leakage of the latch, the array's switch
drivers and reset gates, and the preamplifier. The logic draws nothing in d_cosim, so its power
comes from the routed netlist with the typical library and the activity of gate-level
simulations: five frames at osr 1 converting (16.1 uW), and 100 us of a park with clk running
(0.214 uW, the clock power of the two enable flops and the clock gate). With the analog 0.0065
uA at tt, the parked channel draws 0.125 uA with clk running, over the 0.1 uA of
standby_current, which counts the analog current. That total stands in the pending list. With
clk stopped while parked the logic leaks 2.9 nW. The noise estimate
refers the preamplifier's noise to the top plate through the total that an array copy at the
bench's corner carries with the largest supported sensor.

All seven planted faults are caught. One unit of bit 9 drawn on the bit 8 plate fails LVS of
balance_array. The bridge capacitor drawn as two units in the schematic and the layout alike
still passes LVS and fails carry_error (-29.4 LSB). The preamplifier drawn and netlisted without
its lead capacitors still passes LVS and misses cmfb_stability in the preamp configuration
(59.35 to 59.57 deg, under 1 deg from the limit). test_mode taken straight into the plate select,
without its synchroniser, fails the logic bench (570 failures). The decimator's partial sum kept
across a change of the taken test_mode fails it too (480 failures). The bias mirror's pmos pull-ups
driven by pd instead of its complement, in the schematic and the layout alike, leave the wakeup
bench with no figure. The mirror's drain-to-gate strap drawn on the branch unit instead of the
reference fails LVS of bias_mirror.

The four crossings of supply, temperature and passives are recorded in doc/crossings.rst for
commit d8a2420, on the schematic comparator, with the wakeup bench added: every crossing row was
met. The whole conversion over 8 mismatch samples there is from commit 946aa5d on the schematic
array and was not rerun after the array and the preamplifier changed.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI
prints. It holds the CPU time of one whole-channel conversion, the length of the CI run, and
the standby current with the logic's parked power added.

The decimation bench builds the model's parameters from the block runs of the extracted blocks
at tt (weights, trip staircase, noise deck and hold .ac) and runs the model with its noise at 8
sensor values spread evenly over the charge equation's code at 831.4 fF (831.14 to 831.98 fF),
16 averages at each osr from 0 to 6, each value with a seed of its own. At osr 6 the worst rms
of result is 0.054 fF and the worst error of its mean 0.214 LSB, the model's offset and hold
term by which the codes sit above the charge equation. The datasheet plots the noise against
osr.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| vref | input | 1.0 V reference: bottom-plate drive, reset level, latch input level |
| ibias | input | 5 uA bias current, sunk by the bias mirror |
| clk | input | 2 MHz clock |
| rst_n | input | reset, active low, asserted asynchronously and released inside on the second rising edge of clk after it rises |
| test_mode | input | steps the test capacitor in place of the sensor; synchronised by two flops and taken at cycle 14 for the next frame, and on the edge that leaves a park |
| sense_top | analog | sensor top plate, the summing node |
| sense_bot | analog output | sensor bottom-plate drive |
| enable | input | 1 converts frame after frame, 0 parks the channel in standby after the frame in progress; synchronised by two flops that reset to 1, and taken at cycle 14 |
| osr[2:0] | input | the decimator averages 2^osr codes (osr 0 to 6, and 7 acts as 6); synchronised by two flops and taken when an average starts and on the edge that leaves a park |
| pd | output | high while the channel is parked, with the bias mirror off; the chip's bias generator that feeds ibias must follow pd |
| code[9:0] | output | result of the last conversion |
| done | output | high for the cycle 14 that registers a code |
| result[15:0] | output | mean of the last whole average of 2^osr codes with six fractional bits (the sum shifted left by 6 - osr), held until the next |
| ready | output | high for the cycle 14 that completes an average, beside that frame's done |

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
| 14, rising edge | bit 0 decided, code registered, done high; result registered and ready high when the frame completes an average; test_mode and enable taken for the next frame |

The reset synchroniser releases the logic on the second rising edge of clk after rst_n rises,
and that edge starts cycle 0, so the first conversion gets two cycles of reset. The enable
synchroniser resets to 1, so that conversion runs with the bias on even when enable is low,
and the channel parks after it.

## Decimation

The decimator sums the codes of 2^osr consecutive frames and registers their mean as result,
with ready high for the cycle 14 that completes the average. Every code of an average comes
from frames converted with one test_mode and one osr, with no park and no reset between them,
so a change of the taken osr or test_mode, a park or rst_n discards a partial sum, and ready
never marks one. An average that the event's own cycle 14 completes is kept. After rst_n the
average takes osr 0, the synchroniser's reset value, so with another osr on the pin the first
frame is discarded and the first ready comes 2^osr frames after the first done. The datasheet
gives the timing of each event.

## Standby

When the taken enable is low, the counter stops at cycle 14 and pd rises. Reset stays closed,
so top, bridge and hold sit at vref, the sensor and test plates at vss, and the reference and
array plates at vref. pd pulls the bias mirror's NMOS gates to vss and its PMOS gates to vdd and
opens the ibias path, so no DC path is left in the mirror or the preamplifier. The latch is
precharged and the switches and buffers are static CMOS. After the edge that lowers done and
ready, the logic gates its own clock with the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1),
so only the two enable flops and the gate see clk. When enable rises, the gate opens from the
enable synchroniser's first flop, so the test_mode and osr synchronisers see two edges, and the
counter runs on from cycle 15 on the fourth rising edge after enable rises. pd falls on that
edge, and test_mode and osr are taken there, so the bias has the rest of reset (27 cycles,
13.5 us) before the store at cycle 2. A frame in progress always finishes with the bias on, and
every done carries a whole conversion. rst_n must be held low from power-up until clk runs, and
the reset gates then stay closed until cycle 2, at least 1.5 us after rst_n rises, which
settles the top plate (0.1 us time constant at ss, -40 C).

## Building and testing

The build needs ngspice 45 with its Icarus co-simulation library, xschem, Icarus Verilog 13,
Tcl 8.6 with tcllib, GNU make, Magic, Netgen and KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the logic for d_cosim, builds the four blocks' GDS with Magic, extracts them, and converts one sensor value (`SENSOR_FF`, default 831.4 fF) at tt on the extracted blocks, printing the code beside the charge equation's code from the extracted weights |
| `make layout` | runs each block's script in layout/ in Magic and writes build/layout/BLOCK.gds for balance_array (whose script sources layout/bottom_switch.tcl), preamp, strongarm_latch and bias_mirror |
| `make test` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, the configurations at the same time |
| `make crossings` | the shortest bench of each block at four crossings of supply, temperature and passives, written into doc/crossings.rst (outside CI, 6.2 minutes on 4 cores at commit d8a2420) |
| `make mismatch` | the conversion bench over 8 fixed-seed mismatch samples at tt, two samples at a time with three workers each, written into doc/crossings.rst (outside CI) |
| `signoff sim signoff/ticsense.toml BENCH --corner tt` | one bench at one corner, while designing |
| `signoff extract signoff/BLOCK.toml BLOCK` | extraction and LVS of one drawn block in seconds, into build/extracted |
| `make plots` | the datasheet's plots from the last `signoff run` of ticsense (gnuplot, Debian's gnuplot-nox, which CI does not need), and the four layout pictures from the built GDS (`$PYTHON_EXE` with the klayout module) |

CI runs `.ci/run`, which installs the Debian packages it uses, prints the pending list and
calls `make test`.

## Run time

One whole-channel conversion on the extracted blocks (reset to cycle 15, 8 us of transient)
cost 180.8, 185.2 and 172.1 s of CPU at tt, ss and ff in the CI run of commit 8af9846, the mean
over the ten conversions of each corner (figure cpu_seconds_per_conversion), with all 8 cores
busy. That is over the plan's 120 s, and the row stands in the pending list. The conversion
bench runs the model's trip-point run, the noise deck, the hold .ac and its ten conversions on
three workers, each ngspice with one thread in a folder of its own (the transients with the KLU
solver), after the weights .ac (about 5 s). The trip-point run cost 110.0, 105.7 and 106.4 s
in the same run. The extracted comparator itself adds about 1%: run side by side at the same
load, the 456.0 fF deck took 129.4 s with the extractions and 128.1 s with the comparator's
schematics of commit b41be21. The same conversion cost 85.4 s in the CI run of commit 8744b98
on an earlier machine, and its CPU here grows with the number of ngspice runs beside it (110 s
with one, 184 s with three). Alone on the machine, `make` converted 831.4 fF on the four
extracted blocks to code 447 (the charge equation's code too) in 84.0 s of CPU at commit
9445194, whose Makefile extracts every block for it.

CPU time of each bench at the corners given, from one `signoff sim` of that bench under
`/usr/bin/time` at commit b26a9ec, three benches at a time, except where the row names another
run:

| bench | configuration | corners | CPU | wall |
|---|---|---|---|---|
| conversion | ticsense | tt, ss, ff | about 2000 s at each corner (trip run, noise deck, hold .ac and ten conversions), in the CI run of commit 8af9846 | in the CI run |
| offset | ticsense | tt, 30 samples | 2870 s (95.7 s a sample), in the CI run | in the CI run |
| linearity | ticsense | tt, 30 samples | 2664 s, alone on the tree of commit 8af9846 (weights, noise deck and hold .ac in each sample) | 383 s |
| power | ticsense | tt | 593 s | 597 s |
| standby | ticsense | tt | 535 s | 539 s |
| settle | ticsense | ss at -40 and 85 C | 327 s | 167 s |
| settle | balance_array | ss at -40 and 85 C | 328 s | 235 s |
| testmode | ticsense | tt | 296 s | 298 s |
| flow | ticsense | none | 245 s | 210 s |
| resolve | ticsense, strongarm_latch and bias_mirror alike | ss at -40 and 85 C | 159 s | 84 s |
| decimation | ticsense | tt | 162 s at commit bee1164, beside one flow and one unit-test run (block runs and eight model runs) | 128 s |
| coupling | balance_array | tt | 40 s | 51 s |
| noise | ticsense | tt | 31 s | 31 s |
| logic | ticsense | none | 23.3 s at commit 085ed45 | 23.0 s |
| wakeup | ticsense | ss at -40 and 85 C | 18 s | 12 s |
| weights | balance_array | tt | 14 s | 14 s |
| stability | ticsense and preamp alike | tt | 9.5 s | 9.6 s |

The whole CI run, `.ci/run` on a clean clone of commit 8af9846 with an empty HOME and the shared
lock beside it, took 39.9 minutes on 8 cores (261.4 minutes of user CPU) and ended with all five
configurations at SIGNOFF PASS, the lock check passing in each. That is over the plan's 30
minutes, and the row stands in the pending list. The five configurations run at the same time.
The longest part is the specification group of ticsense (2248 s of wall time), where the
conversions, the 30 offset samples, the 30 linearity samples and the standby bench carry the
most CPU. The seven faults rerun only the stability row, the logic bench (twice), the wakeup
row, the carry_error row and the LVS of the array and of the bias mirror, in seconds. The CI
run of commit b26a9ec, before the decimator, the model's noise and hold terms and the linearity
bench's hold term, took 36.2 minutes (242.6 minutes of user CPU).
At commit 22037bd, whose changes since 8af9846 are the documents, the plot generator, the
pending list's wording and the parked-interval test inputs, `.ci/run` on a clean clone with the
shared lock beside it took 39.9 minutes on 8 cores (261.5 minutes of user CPU) and ended with all
five configurations at SIGNOFF PASS, every row's figure the same as in the run of 8af9846. Its
conversions cost 174.0, 184.5 and 174.1 s of CPU at tt, ss and ff.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `layout/balance_array.tcl` | the Magic script that draws the balance array with its reset gates and places the switch cells |
| `layout/bottom_switch.tcl` | the Magic script that draws the bottom-switch cell |
| `layout/preamp.tcl`, `layout/strongarm_latch.tcl`, `layout/bias_mirror.tcl` | the Magic scripts that draw the preamplifier, the latch and the bias mirror |
| `layout/ticsense_core.tcl` | the Magic script that places the four blocks and the boundary buffers as the analog core, wires them and writes its LEF |
| `spice/ticsense_core.spice` | the analog core: the four blocks and the boundary buffers |
| `spice/ticsense.spice` | top level: the logic through d_cosim and its bridges, and the analog core |
| `rtl/sar_control.sv` | frame counter with its park, successive-approximation register, reset, test-mode and enable synchronisers, and the kit's clock-gate cell |
| `rtl/decimator.sv` | osr synchroniser and the average of 2^osr codes into result and ready |
| `rtl/sar_control_cosim.sv` | the logic's ports packed for d_cosim into one input and two output vectors of at most 32 bits |
| `model/` | the channel's real-number model around sar_control, with its noise samples and hold's coupling to the plates, and its conversion and decimation testbenches |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for sar_control |
| `benches/` | ngspice decks, the Tcl conversion, decimation, offset, linearity, logic and flow benches with their measurement code and the workers that run ngspice side by side, the logic's testbenches, and the crossings and mismatch runs with their configurations |
| `tests/` | unit tests, case files and the planted faults |
| `signoff/` | the six sign-off configurations (ticsense, the core and one for each drawn block), their locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, crossings and mismatch record, and the plots with their scripts |
