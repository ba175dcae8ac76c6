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
2^osr consecutive codes (osr 0 to 6) into a 16-bit result with six fractional bits. The
preamplifier's bias sleeps outside the 14 cycles of a frame that convert, and the logic's wide
registers see the clock only on the edges that load them. A standby mode, set by the enable
pin, parks the channel after the frame in progress and turns its bias and its own clock off.

The IP is two parts that a chip team places: the analog core, ticsense_core, one drawn cell with
its LEF, and the logic, sar_control with its decimator, as synthesisable SystemVerilog that the
OpenROAD flow places and routes for this project.

```
                 vref   ibias   sense_top   sense_bot            (north edge)
 ┌─ ticsense_core ─┼──────┼─────────┼───────────┼───────────────────────────────┐
 │                 │      │         │           │                               │
 │  bias_mirror ◄──┼──────┘         │           │                               │
 │     │ vbn vbp vcasp              │           │                               │
 │  preamp (folded cascode, resistive CMFB, equalize, Cos) ──latp latn──►       │
 │     ▲ inp      ▲ inn                      strongarm_latch ──► decision ──────┼─┐
 │     │ top      │ hold  (a pair of equal length over a grounded plane)        │ │
 │  balance_array │                                                             │ │
 │  MSB 16/8/4/2/1 Cu, Cb 1 Cu, LSB 16/8/4/2/1 Cu, Cref 12 Cu, Ctest 20 Cu      │ │
 │  hold 16 Cu, reset gates to vref, 13 bottom switches                         │ │
 │     ▲ plate[12:0]                                                            │ │
 │  19 buf_2 boundary buffers ◄── reset eq store strobe pd sleep                │ │
 └─────┼────────────────────────────────────────────────────────────────────────┘ │
       │ plate[12:0] reset eq store strobe pd sleep    decision  (south edge)     │
 ┌─ logic ──────────────────────────────────────────────────────────────────────┐ │
 │ clk, rst_n, test_mode, enable, osr[2:0] ──► sar_control ◄── decision ◄───────┼─┘
 │                                             ├──► code[9:0], done, pd         │
 │                                             └──► decimator ──► result, ready │
 └──────────────────────────────────────────────────────────────────────────────┘
```

## Layout

![analog core layout](doc/plots/ticsense_core_layout.png)

Every analog block is drawn, each by one Magic Tcl script that places the kit's device
generators and draws the wires between them. The analog core's script, layout/ticsense_core.tcl,
places the four blocks and 19 kit buf_2 boundary buffers as subcells, draws the wiring between
them on fixed tracks and writes the LEF. The buffer row faces the array's switch row, the
preamplifier sits above the array's left columns, top and hold rise as a pair of equal length
(192.8 um) over a grounded plane, and latp and latn run as a twisted pair. No switching wire
crosses top, hold, latp or latn, except strobe along the latch's axis. The logic's pins are on
the south edge and the analog pins (vref, ibias, sense_top, sense_bot) on the north edge. Every
whole-channel bench simulates Magic's flat extraction of the core (capacitance only), so no
estimated wire load is left. The datasheet describes each block's drawing, its matching and
the core's pins.

| cell | script | area | extracted wiring | matching |
|---|---|---|---|---|
| balance_array | layout/balance_array.tcl, with layout/bottom_switch.tcl | 20377 um2 | 1343 fF | common-centroid top-plate group, hold behind dummies and a grounded floor |
| preamp | layout/preamp.tcl | 7596 um2 | 404 fF | common-centroid input quad with dummies, interdigitated sources, segmented loads side by side, one MIM row with dummies |
| strongarm_latch | layout/strongarm_latch.tcl | 290 um2 | 49 fF | mirror-symmetric about the vertical axis, strobe on the axis |
| bias_mirror | layout/bias_mirror.tcl | 469 um2 | 56.5 fF | reference unit in the middle of the mirror row, with dummies |
| vbe_source | layout/vbe_source.tcl | 45 um2 | 1.1 fF | one pnp, signed off on its own and not yet placed in the core |
| ticsense_core | layout/ticsense_core.tcl | 52899 um2 (233.5 by 226.5 um) | 2237.4 fF | the four blocks and the boundary buffers; top's wire adds 19.5 fF and hold's 17.7 fF, latp and latn carry 23.13 and 23.10 fF |

The areas and wiring capacitances are signoff's figures in the CI run of commit 339654e, and
vbe_source's in that of commit b2a885b. top's
and hold's wires and latp and latn are those of the CI run of commit 2b494b8, whose core script
drew them as now.

signoff/ticsense.toml lists ticsense_core with its layout and parasitics "c", so every
whole-channel row is judged on the core's extraction. It keeps the four leaves' layout keys as
well. The model's block runs (the weights .ac, the trip-point staircase, the noise deck and the
hold .ac) each instantiate one block by name and need that block's own extraction, and a
listed parent's extraction holds its children only where the parent is instantiated. The
whole-channel decks instantiate only ticsense_core. The noise bench is built from block decks
too (an array copy and the preamplifier's .noise), so it leaves out top's 19.5 fF of wire, about
0.5% of the 3.7 pF top plate at cap high: 0.248 fF at ff would read about 0.249 fF.

## Results

Every figure below is from the CI run of commit 339654e (`.ci/run` on a clean clone, which ran
`signoff run` on all six configurations with the shared lock beside it). balance_array, preamp,
strongarm_latch, bias_mirror, ticsense_core and ticsense all ended SIGNOFF PASS. In every
whole-channel row the analog core is Magic's flat extraction of ticsense_core (capacitance
only). The settle, offset, resolve, wakeup, stability and noise benches simulate the blocks
they need, each from its own extraction. signoff still labels a whole-channel row "schematic", because the kit's buffer cells are
simulated from the kit's SPICE netlist. Each block's own configuration simulates its rows with
the other drawn blocks extracted. The model rows use the real-number model with its parameters
from block simulations of the extracted blocks at the same corner. Rows marked (project) are
the project's own, with the limits of the plan's "Beyond the specification"; rows marked (plan)
are the plan's figures of the run itself, which no configuration checks.

| row | limit | figure | bench, corner | netlist |
|---|---|---|---|---|
| code_error_typ | 2 LSB at tt | 0.60 LSB | conversion, tt | extracted core |
| code_error | 3 LSB | 0.60 / 0.79 / 0.72 LSB at tt / ss / ff | conversion, tt ss ff | extracted core |
| settle (ticsense) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted blocks |
| settle (balance_array) | 65 uV | 3 uV at -40 C, 2 uV at 85 C | settle, ss 1.62 V | extracted array alone |
| unit_capacitance (balance_array, project) | 31.68 to 32.32 fF at tt | 32.00 fF | weights, tt | extracted array alone |
| carry_error at the bridge carry, code 31 to 32 (balance_array, project) | within 0.5 LSB | -0.09 to +0.06 LSB over tt, ss and ff | weights, tt ss ff | extracted array alone |
| hold_coupling (balance_array, project) | 30 aF | 16.4 to 16.5 aF over tt, ss and ff | coupling, tt ss ff | extracted array alone |
| offset | sigma 0.3 mV | 0.111 mV, 30 samples | offset, tt under mismatch | extracted blocks |
| resolve | 200 ns | 153.4 ns at -40 C, 153.3 ns at 85 C | resolve, ss 1.62 V | extracted blocks |
| resolve_margin (project) | 170 ns | 153.4 ns at -40 C, 153.3 ns at 85 C | resolve, ss 1.62 V | extracted blocks |
| resolve (strongarm_latch and bias_mirror) | 200 ns | 153.36 to 153.42 ns at -40 and 85 C | resolve, ss 1.62 V | extracted blocks |
| testmode_code | 256 +- 4 | 255 / 255 / 255 at tt / ss / ff | testmode, tt ss ff | extracted core |
| testmode_code (ticsense_core) | 256 +- 4 at tt | 255 | testmode, tt | extracted core, its own configuration |
| lef (ticsense_core) | the LEF true of its layout: size, pins on their own nets, all metal covered | pass | ticsense_core | build/layout/ticsense_core.lef |
| supply_current | 120 uA | 30.2 uA, and 34.2 uA with the logic's 7.24 uW at 1.8 V | power, tt; flow | extracted core; routed logic |
| supply_margin (project) | 90 uA at tt | 30.2 uA | power, tt | extracted core |
| supply_current_duty (project) | 32 uA at tt | 30.2 uA, averaged over a frame that wakes from a sleep | power, tt | extracted core |
| cmfb_stability (ticsense and preamp) | at least 60 deg | 66.7 / 66.9 / 66.3 deg at tt / ss / ff | stability, tt ss ff | extracted preamplifier and bias mirror |
| model_agreement | 1 LSB | 1 / 0 / 1 LSB at tt / ss / ff | conversion, tt ss ff | model against extracted core |
| inl (stretch) | 1 LSB | 0.47 LSB, worst of 30 samples (0.16 to 0.47) | linearity, tt under mismatch | model, weights and hold coupling of the extracted array |
| noise (stretch) | 0.3 fF | 0.234 / 0.229 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted blocks |
| noise_margin (project) | 0.27 fF | 0.234 / 0.229 / 0.248 fF at tt / ss / ff | noise, tt ss ff | extracted blocks |
| store_time_constant (project) | 60 ns at ss, -40 C | 57.5 ns | noise, ss | extracted blocks |
| standby_current (project) | 0.1 uA at tt | 0.0063 uA | standby, tt | extracted core |
| standby_current_corners (project) | 1 uA at ss and ff | 0.0027 / 0.69 uA at ss / ff | standby, ss ff | extracted core |
| wakeup_code (project) | 0 or 1 LSB | 0 / 0 / 0 LSB at tt / ss / ff | standby, tt ss ff | extracted core |
| wakeup (project) | 6.5 us | 0.120 us at -40 C, 0.114 us at 85 C, pd falling with sleep low | wakeup, ss 1.62 V | extracted bias mirror and preamplifier |
| frame_wakeup (project) | 0.5 us | 0.105 us at -40 C, 0.106 us at 85 C, sleep falling | wakeup, ss 1.62 V | extracted bias mirror and preamplifier |
| logic_parked_power (project) | 0.15 uW | 0.106 uW | flow, tt library | routed logic, 100 us of a park |
| logic_active_power (project) | 10 uW | 7.24 uW | flow, tt library | routed logic, five frames at osr 1 |
| decimated_noise (project) | 0.1 fF at tt | 0.053 fF | decimation, tt | model, parameters from the extracted blocks |
| decimated_error (project) | 0.25 LSB at tt | 0.204 LSB | decimation, tt | model, parameters from the extracted blocks |
| drc, lvs (each block and the core) | zero errors, match | no error in KLayout or Magic, LVS match, for the four blocks and ticsense_core | each cell's configuration | layout |
| logic_bench | 0 failures | 0 over 1006 cases | logic | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow | routed sar_control |
| flow_setup_slack | at least 0 ns | 39.76 ns | flow | routed sar_control |
| flow_hold_slack | at least 0 ns | 0.122 ns | flow | routed sar_control |
| conversion_cpu (plan) | 120 s of CPU a conversion | 65.5 / 67.9 / 64.2 s at tt / ss / ff | conversion, tt ss ff (cpu_seconds_per_conversion) | extracted core |
| ci_time (plan) | 30 minutes on 8 cores | 13.5 minutes | the clean-clone CI run | all |

The model's parameters at tt are Cu 32.00 fF, Cref 384.0 fF, 2105.0 fF on the top plate
besides the sensor and 130.3 fF of preamplifier input on top and on hold, a residual offset of
0.026 mV at the top plate, read by the trip-point run from a preamplifier that wakes 1.0 us
before reset opens as in a frame, hold's coupling to the switched plates (0.73 to 16.4 aF for
bits 0 to 4), and noise samples of 49.0 uV rms at each strobe and 44.7 uV at the store. The
transients carry no device noise, so the conversion bench also converts every
test value with the model without its noise (the quiet codes). The quiet model read the
transistors' code at 23 of the 24 test values over tt, ss and ff: every value at ss and ff,
and at tt all but 456.0 fF, which reads 71 on the transistors and 72 in the model, 0.048 LSB
above the model's transition, which the design notes leave open. With its noise at seed 1 the
model reads the transistors' code at 6 of the 8 values at tt, the other two (456.0 and
1193.0 fF) one code apart, and model_agreement reads 1, 0 and 1 LSB at tt, ss and ff. At tt
the 640.7, 831.4 and 895.3 fF cases read 256, 447 and 511. The extreme raw codes sat 71, 8
and 149 codes above 0 and 215, 380 and 13 codes below 1023 at tt, ss and ff.

The preamplifier's noise was cut by doubling the input pair's current (a 60 uA tail, seven
source units a side) at the same 20 um2 of pair area, with a 120 fF band capacitor and two load
units in series across the outputs, which halve the differential load and keep the gain near
50. Once drawn, the band capacitor became two 4.85 um halves in anti-parallel, because the
drawn outputs carry about 20 fF more and the store-phase time constant had read 62.9 ns at ss.
A pmos equalize switch brings clipped outputs back within the equalize window at ss, -40 C,
where the nmos switches hardly conduct. doc/design_notes.rst gives the steps and the figures
before and after.

The bias sleeps for cycles 14 to 39 of each frame, so the vdd current is 76.7 uA while the
channel converts and 5.1 uA while it sleeps, almost all of it ibias through the mirror's
reference (power bench at tt). Over a whole frame that is 30.2 uA. The logic draws nothing in d_cosim, so its power
comes from the routed netlist with the typical library and the activity of gate-level
simulations: five frames at osr 1 converting (7.24 uW), and 100 us of a park with clk running
(0.106 uW, almost all of it the two clock gates that see clk). A conversion step then costs
(30.2 uA x 1.8 V + 7.24 uW) / (50 kS/s x 1024) = 1.20 pJ, against 3.0 pJ (76.6 uA and
16.1 uW) in the CI run of commit 2b494b8, before the frame sleep and the register clock gates.

In standby the vdd current at ff (0.69 uA) is mostly leakage of the latch, the array's switch
drivers and reset gates, and the preamplifier. With the analog 0.0063 uA at tt and the logic's
0.106 uW at 1.8 V (0.059 uA), the parked channel draws 0.065 uA with clk running, under the
0.1 uA of standby_current. The noise estimate refers the preamplifier's
noise to the top plate through the total that an array copy at the bench's corner carries with
the largest supported sensor.

All ten planted faults are caught. The pnp's base left on its own well fails LVS of
vbe_source. sleep released at the rising edge of cycle 2 instead of
cycle 0 fails the logic bench (13151 failures). Two plate drives crossed between the buffer row and the
array in the core's script fail LVS of ticsense_core. One unit of bit 9 drawn on the bit 8 plate
fails LVS of balance_array. The bridge capacitor drawn as two units in the schematic and the
layout alike still passes LVS and fails carry_error (-29.4 LSB). The preamplifier drawn and
netlisted without its lead capacitors still passes LVS and misses cmfb_stability in the preamp
configuration (59.36 to 59.58 deg, under 1 deg from the limit). test_mode taken straight into
the plate select, without its synchroniser, fails the logic bench (570 failures). The
decimator's partial sum kept across a change of the taken test_mode fails it too (480
failures). The bias mirror's pmos pull-ups driven by pd instead of its complement, in the
schematic and the layout alike, leave the wakeup bench with no figure. The mirror's
drain-to-gate strap drawn on the branch unit instead of the reference fails LVS of
bias_mirror.

The four crossings of supply, temperature and passives and the whole conversion over 8
mismatch samples are recorded in doc/crossings.rst for commit 8fedae5, on the extracted core
before latp and latn were twisted (commit 42d9ce2), and were not rerun after it: all 24
crossing rows were met, and the worst code error over the mismatch samples was 0.949 LSB
(sample 5), none over 2 LSB.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI
prints. It holds the conversion in temperature mode, with its model and its logic cases, which
are not built yet.

The temperature mode's source, vbe_source, is drawn and has a configuration of its own. Its
sweep bench runs a .dc sweep of the extracted pnp at 5 uA from -40 to 85 C at each corner's
process and supply, and reads code_T = 640 x VBE / vref against the typical corner's
second-order curve, which the datasheet gives with its trim (CI run of commit b2a885b):

| row (vbe_source, project) | limit | figure | bench, corner | netlist |
|---|---|---|---|---|
| temperature_sensitivity | at least 1.0 code/K | 1.129 / 1.122 / 1.138 code/K at tt / ss / ff | sweep, tt ss ff | extracted vbe_source |
| temperature_trim_error | 0.5 K | 0.049 / 0.073 / 0.118 K at tt / ss / ff, after a one-point trim at 27 C | sweep, tt ss ff | extracted vbe_source |
| drc, lvs (vbe_source) | zero errors, match | no error in KLayout or Magic, LVS match | vbe_source | layout |

The one-point trim scales the code about the curve's 0 K code, because a shift of the pnp moves
VBE in proportion to absolute temperature; an offset trim left 0.52 K at ss and ff.

The decimation bench builds the model's parameters from the block runs of the extracted blocks
at tt (weights, trip staircase, noise deck and hold .ac) and runs the model with its noise at 8
sensor values spread evenly over the charge equation's code at 831.4 fF (831.14 to 831.98 fF),
16 averages at each osr from 0 to 6, each value with a seed of its own. At osr 6 the worst rms
of result is 0.053 fF and the worst error of its mean 0.204 LSB, the model's offset and hold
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
| test_mode | input | steps the test capacitor in place of the sensor; synchronised by two flops and taken at cycle 14 for the next frame, and on the edge that leaves a park. The test_mode synchroniser resets to 0, so the first conversion after rst_n converts the sensor whatever test_mode is, and a tester reads the test code at the second done |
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
| 14, rising edge | bit 0 decided, code registered, done high; result registered and ready high when the frame completes an average; test_mode and enable taken for the next frame; sleep rises |
| 0, rising edge | sleep falls, and the preamplifier's bias returns 1.0 us before reset opens |

sleep is an internal line from the logic to the analog core. While it is high the bias mirror
holds the preamplifier's bias lines off (vbn at vss, vbp and vcasp at vdd) and opens its
branch, while its reference unit keeps sinking ibias, so the chip's bias generator sees the
same 5 uA in every cycle of a frame. The latch needs no bias, and its set-reset output holds
bit 0's decision on the edge that raises sleep.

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
opens the ibias path, so no DC path is left in the mirror or the preamplifier, and sleep stays
high. The latch is precharged and the switches and buffers are static CMOS. After the edge that
lowers done and ready, the logic gates its own clock with the kit's clock-gate cell
(sky130_fd_sc_hd__dlclkp_1), and the enable synchroniser's clock is gated too while the enable
pin and both of its flops are low, so only the two clock gates see clk. A rising enable pin
opens the enable synchroniser's gate, and the main gate opens from its first flop, so the
test_mode and osr synchronisers see two edges, and the counter runs on from cycle 15 on the
fourth rising edge after enable rises. pd falls on that edge, and test_mode and osr are taken
there, so ibias returns 12.5 us before cycle 0, and the preamplifier wakes at cycle 0 as in
every frame. A frame in progress always finishes with the bias on, and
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
| `make` | netlists the xschem leaves, compiles the logic for d_cosim, builds the four blocks' and the core's GDS with Magic, extracts them, and converts one sensor value (`SENSOR_FF`, default 831.4 fF) at tt on the extracted core, printing the code beside the charge equation's code from the extracted array's weights |
| `make layout` | runs each block's script in layout/ in Magic and writes build/layout/BLOCK.gds for balance_array (whose script sources layout/bottom_switch.tcl), preamp, strongarm_latch and bias_mirror, then the core's script, which reads those four and writes build/layout/ticsense_core.gds and its LEF, build/layout/ticsense_core.lef |
| `make test` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, the configurations at the same time |
| `make crossings` | the shortest bench of each block at four crossings of supply, temperature and passives, written into doc/crossings.rst (outside CI, 5.5 minutes with six runs at once at commit 8fedae5) |
| `make mismatch` | the conversion bench over 8 fixed-seed mismatch samples at tt, two samples at a time with three workers each, written into doc/crossings.rst (outside CI, 28.7 minutes at commit 8fedae5) |
| `signoff sim signoff/ticsense.toml BENCH --corner tt` | one bench at one corner, while designing |
| `signoff extract signoff/BLOCK.toml BLOCK` | extraction and LVS of one drawn block in seconds, into build/extracted |
| `make plots` | the datasheet's plots from the last `signoff run` of ticsense and of vbe_source (gnuplot, Debian's gnuplot-nox, which CI does not need), and the six layout pictures from the built GDS (`$PYTHON_EXE` with the klayout module) |

CI runs `.ci/run`, which installs the Debian packages it uses, prints the pending list and
calls `make test`.

## Run time

The figures below are from a machine with 8 cores of one thread each. The clean-clone CI run
of commit 339654e (`.ci/run` with an empty HOME and the shared lock beside it) took 13.5
minutes (88.2 minutes of user and system CPU) and ended with all six configurations at
SIGNOFF PASS, against the specification's 30 minutes on 8 cores. The six configurations run
at the same time, and every ngspice run has one thread. The conversion bench runs its ten
conversions on four workers, each ngspice in a folder of its own, after the weights .ac and
beside the trip-point run, the noise deck and the hold .ac. A conversion (reset to cycle 15,
8 us of transient on the extracted core) cost 65.5, 67.9 and 64.2 s of CPU at tt, ss and ff
in that run, the mean over the ten conversions of each corner (figure
cpu_seconds_per_conversion), against the plan's 120 s. The CI run of commit 2b494b8, before the
frame sleep, took 17.5 minutes (117.3 CPU-minutes), with conversions of 93.3, 98.9 and 92.2 s.
A conversion's circuit differs between the two trees only by the mirror's sleep switches, so
most of that difference is the state of the machine. The CI run of commit b2a885b, which adds vbe_source's
configuration and changes no circuit of the channel, took 18.0 minutes (118.8 CPU-minutes),
all seven configurations at SIGNOFF PASS and every figure of the channel the same as in the
run of 339654e, with conversions of 90.0, 96.0 and 90.0 s. Alone on the machine the conversions of
commit 2b494b8 cost 43.6 and 45.9 s at tt, 51.6 s at ss, and 50.0 and 56.3 s at ff (two runs
at tt and ff, one at ss), so a conversion's CPU grows by a third to a half or more when every
core is busy.

Each bench's CPU alone on the tree of commit 2b494b8, and in the CI runs of commits 2b494b8 and
339654e. "Alone" is one
`signoff sim signoff/CONFIG.toml BENCH --corner C` under `/usr/bin/time` (user and system CPU
of every process it started, its model compilations and Icarus runs among them) with nothing
else running. "In CI" is the CPU of the processes that ran in the bench's folders, over every
corner that the bench runs in CI, sampled from /proc every half second by benches/census.tcl,
run beside the CI run. A process that ends between two samples, such as most of the model's
Icarus runs, is missed, so that column counts mostly ngspice.

| bench | configuration | alone: corners | alone: CPU | alone: wall | in CI: corners | in CI: CPU, 2b494b8 | in CI: CPU, 339654e |
|---|---|---|---|---|---|---|---|
| conversion | ticsense | tt / ss / ff | 469 / 552 / 529 s | 141 / 171 / 161 s | tt, ss, ff | 2957 s | 2067 s |
| offset | ticsense | tt, 30 samples | 424 s | 64 s | tt, 30 samples | 737 s | 568 s |
| linearity | ticsense | tt, 30 samples | 669 s | 96 s | tt, 30 samples | 185 s | 152 s |
| testmode | ticsense | tt / ss | 111 / 105 s | 110 / 104 s | tt, ss, ff | 505 s | 350 s |
| standby | ticsense | tt | 125 s | 125 s | tt, ss, ff | 415 s | 367 s |
| power | ticsense | tt | 71 s | 71 s | tt | 102 s | 122 s |
| settle | ticsense | ss at -40 and 85 C | 109 s | 56 s | ss at -40 and 85 C | 178 s | 126 s |
| resolve | ticsense | ss at -40 and 85 C | 59 s | 31 s | ss at -40 and 85 C | 80 s | 68 s |
| decimation | ticsense | tt | 40 s | 30 s | tt | 29 s | 26 s |
| noise | ticsense | tt | 15 s | 14 s | tt, ss, ff | 22 s | 17 s |
| wakeup | ticsense | ss at -40 and 85 C | 6.7 s | 4.1 s | ss at -40 and 85 C | 4.6 s | 6.1 s |
| stability | ticsense | tt | 5.1 s | 4.4 s | tt, ss, ff | 7.0 s | 5.5 s |
| testmode | ticsense_core | tt | 100 s | 99 s | tt | 196 s | 143 s |

In the CI run of commit 2b494b8 the settle bench of balance_array took 200 s, the resolve
benches of strongarm_latch and bias_mirror 86 and 88 s, the coupling bench 33 s and the weights
bench 9 s, and in that of commit 339654e 135, 63, 65, 25 and 7 s. The power bench of commit
339654e simulates two frames and averages the second, which wakes from a sleep. Neither census
gave a figure for the flow or the logic bench.

The cuts measured before they were kept, each run side by side with the tree before it on the
same machine under the same load, so only the ratio holds:

| lever | measured | before | after | ratio |
|---|---|---|---|---|
| linearity samples without the model's noise samples, and hold's coupling one .ac of the bench instead of one a sample | 4 linearity samples | 143.4 s | 111.3 s | 0.78 |
| the output buffers leave every transient | one conversion at tt | 87.4 s | 70.7 s | 0.81 |
| offset staircase of fewer, finer steps near the trip point only | 4 offset samples | 163.0 s | 85.3 s | 0.52 |
| power bench over one whole frame instead of several | the power bench at tt | 428.9 s | 192.3 s | 0.45 |
| power bench printing every 10 ns | the power bench at tt | 248.0 s | 154.3 s | 0.62 |
| standby bench parking after its first frame (enable falls in cycle 6) | the standby bench at tt | 247.6 s | 158.4 s | 0.64 |

The testmode bench already converts one frame after its reset, which its figure needs, and no
cut of it was found. The conversion bench at tt took 440.6 s of wall time on three workers and
305.8 s on four, so it keeps four. The lever runs were made on the trees of commits bcf53ff to
2b494b8, and the figures in seconds of different rows were made under different loads.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `layout/balance_array.tcl` | the Magic script that draws the balance array with its reset gates and places the switch cells |
| `layout/bottom_switch.tcl` | the Magic script that draws the bottom-switch cell |
| `layout/preamp.tcl`, `layout/strongarm_latch.tcl`, `layout/bias_mirror.tcl` | the Magic scripts that draw the preamplifier, the latch and the bias mirror |
| `layout/vbe_source.tcl` | the Magic script that draws the temperature mode's pnp |
| `layout/ticsense_core.tcl` | the Magic script that places the four blocks and the boundary buffers as the analog core, wires them and writes its LEF |
| `spice/ticsense_core.spice` | the analog core: the four blocks and the boundary buffers |
| `spice/ticsense.spice` | top level: the logic through d_cosim and its bridges, and the analog core |
| `rtl/sar_control.sv` | frame counter with its park and the bias sleep, successive-approximation register, reset, test-mode and enable synchronisers, and the kit's clock-gate cells for the common clock, the enable synchroniser and the wide registers |
| `rtl/decimator.sv` | osr synchroniser and the average of 2^osr codes into result and ready |
| `rtl/sar_control_cosim.sv` | the logic's ports packed for d_cosim into one input and two output vectors of at most 32 bits |
| `model/` | the channel's real-number model around sar_control, with its noise samples and hold's coupling to the plates, and its conversion and decimation testbenches |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for sar_control |
| `benches/` | ngspice decks, the Tcl conversion, decimation, offset, linearity, logic, flow and temperature-sweep benches (with the typical temperature curve, benches/vbe_curve.txt, which the sweep bench generates) with their measurement code and the workers that run ngspice side by side, the logic's testbenches, the crossings and mismatch runs with their configurations, and the CPU census of a sign-off run |
| `tests/` | unit tests, case files and the planted faults |
| `signoff/` | the seven sign-off configurations (ticsense, the core and one for each drawn block), their limits (locked for all but vbe_source) and the pending list |
| `doc/` | datasheet, design review table, design notes, crossings and mismatch record, and the plots with their scripts |
