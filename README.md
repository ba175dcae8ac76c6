# ticsense

ticsense is a 10-bit capacitance-to-digital readout channel for a barometric pressure sensor on
SKY130. It balances the charge of a MEMS sense capacitor against an on-chip reference on one
shared top plate, with 1 fF per LSB at the typical corner, at 50 kS/s from a 2 MHz clock. The
sensor's bottom plate and the reference capacitor are stepped by opposite 1.0 V edges onto the
top plate, and a successive-approximation search pulls plates of a bridged binary array from
vref to ground until the top plate is back at its reset level. The code therefore measures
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

## Results

Every figure below is on the schematic (first-cut transistors, estimated wire loads, the logic
through d_cosim), from one `signoff run signoff/ticsense.toml` of the configuration
`signoff/ticsense.toml` at the commit named, which ended SIGNOFF OPEN. None is from an extracted
layout or from the model, which do not exist yet. The raw codes at the three corners and the
trim points are in the conversion bench's output.

| row | limit | figure | bench, corner | commit |
|---|---|---|---|---|
| code_error_typ | 2 LSB at tt, extracted array | 0.50 LSB (schematic array) | conversion, tt | 8889946 |
| code_error | 3 LSB | 0.50 / 0.69 / 0.56 LSB at tt / ss / ff | conversion, tt ss ff | 8889946 |
| settle | 65 uV | 3 uV at -40 C and at 85 C | settle, ss 1.62 V | 8889946 |
| offset | sigma 0.3 mV | 0.093 mV, 30 samples | offset, tt under mismatch | 8889946 |
| resolve | 200 ns | 152.9 ns at -40 C, 152.9 ns at 85 C | resolve, ss 1.62 V | 8889946 |
| testmode_code | 256 +- 4 | 255 / 255 / 256 at tt / ss / ff | testmode, tt ss ff | 8889946 |
| supply_current | 120 uA | 48.0 uA | power, tt | 8889946 |
| cmfb_stability | at least 60 deg | 70.7 / 71.7 / 69.7 deg at tt / ss / ff | stability, tt ss ff | 8889946 |
| noise (stretch) | 0.3 fF | 0.32 / 0.26 / 0.40 fF at tt / ss / ff, missed at tt and ff | noise, tt ss ff | 8889946 |
| model_agreement | 1 LSB | not measured, no model yet | conversion | |
| inl (stretch) | 1 LSB | not measured, no model yet | linearity | |
| logic_bench, logic_reset | 0 | not measured, no logic bench yet | logic | |
| flow_routing, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not measured, no flow yet | flow | |

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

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
| code[9:0] | output | result of the last conversion |
| done | output | high for cycle 14 of every frame, when code is registered |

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
| 14, rising edge | bit 0 decided, code registered, done high, test_mode taken for the next frame |

After rst_n rises the frame starts at cycle 0, so the first conversion gets two cycles of reset.
rst_n must be held low for at least 1 us after power-up, so that the reset gates settle the
top plate (0.1 us time constant at ss, -40 C).

## Building and testing

The build needs ngspice 45 with its Icarus co-simulation library, xschem, Icarus Verilog 13,
Tcl 8.6 with tcllib, GNU make, the SKY130 kit in `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the logic for d_cosim and converts one sensor value (`SENSOR_FF`, default 831.4 fF) at tt, printing the code |
| `make test` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/ticsense.toml BENCH --corner tt` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs the Debian packages it uses, prints the pending list and
calls `make test`.

## Run time

One whole-channel conversion at tt (reset to cycle 15, 8 us of transient) costs 65.6 s of CPU
in ngspice, the mean over the ten conversions of `signoff sim signoff/ticsense.toml conversion
--corner tt` at commit d7b00b7 (figure cpu_seconds_per_conversion). The conversion bench runs
its ten conversions in turn on one core, so it takes about 11 minutes at each corner.

The whole `signoff run signoff/ticsense.toml` at commit 8889946 took 25 minutes on 6 cores
(134 minutes of CPU). The 30-sample offset run and the three conversion benches are most of it.
The whole CI run, `.ci/run` on a clean clone at commit c34a9f0, took 19 minutes on 8 cores
(125 minutes of CPU) and ended SIGNOFF OPEN with the same figures.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf schematics and the generators that write them |
| `spice/ticsense.spice` | top level: leaves, boundary buffers, logic through d_cosim, estimated wire loads |
| `rtl/sar_control.sv` | frame counter, successive-approximation register, test-mode synchroniser |
| `benches/` | ngspice decks and the Tcl conversion bench with its measurement code |
| `tests/` | unit tests and case files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
