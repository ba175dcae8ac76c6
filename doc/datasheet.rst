ticsense datasheet
==================

ticsense is a 10-bit capacitance-to-digital readout channel for a MEMS barometric pressure
sensor on SKY130. It converts the difference between the sense capacitor and an on-chip
reference capacitor at 50 kS/s from a 2 MHz clock, with an LSB of about 1 fF at the typical
corner.

Operation
---------

The sensor's top plate is the summing node of a bridged binary capacitor array. During reset
the top plate, the bridge node and the preamplifier's reference input (hold) are tied to vref,
and the preamplifier's output offset is stored on its output capacitors together with the
charge that the reset switches inject. The sensor's bottom plate is then stepped from vss to
vref while the reference capacitor's bottom plate falls from vref to vss. A
successive-approximation search pulls array plates from vref to vss, most significant first,
until the top plate is back at its stored level. At that null

::

   code = floor((Cs - Cref) / LSB),   LSB = Cu / 32,   Cref = 12 Cu

whatever the parasitic capacitance of the top plate. The preamplifier is equalized before the
offset is stored and before every trial, so no trial carries memory of the one before.

In test mode the on-chip test capacitor (Cref + 8 Cu) is stepped in place of the sensor, so the
raw code is 256 by ratio of units, independent of the absolute value of the MIM capacitors. A
production tester reads it with no pressure applied.

::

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

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - block
     - contents
   * - balance_array
     - cap_mim_m3_1 units of 3.74 um (Cb 3.78 um) in a 19 by 11 common-centroid array with 98
       grounded dummies, 20 transmission-gate bottom-switch cells with non-overlap drivers, and
       reset gates for top, bridge and hold. Drawn in Magic.
   * - preamp
     - NMOS-input folded cascode with poly-resistor loads that also set the output common mode,
       equalize switch, 100 fF output storage capacitors and their store switches
   * - strongarm_latch
     - StrongARM latch with a NAND set-reset latch and output buffers
   * - bias_mirror
     - mirrors the 5 uA bench current into the preamplifier's tail, sources and cascodes, with
       power-down switches driven by pd
   * - sar_control
     - frame counter with its park, successive-approximation register, test-mode and enable
       synchronisers and control phases, in SystemVerilog

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground
   * - vref
     - input
     - 1.0 V reference for the bottom-plate drive, the reset level and the latch input level
   * - ibias
     - input
     - 5 uA bias current, sunk by the bias mirror
   * - clk
     - input
     - 2 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low. Hold it low for at least 1 us after power-up and
       release it away from a rising clock edge (the benches release it 148 ns before one),
       because it is not synchronised inside.
   * - test_mode
     - input
     - 1 steps the test capacitor in place of the sensor. It passes two flops and is taken at
       cycle 14 for the next frame, so a change never corrupts a conversion in progress.
   * - enable
     - input
     - 1 converts frame after frame, 0 parks the channel in standby after the frame in
       progress. It passes two flops that reset to 1 and is taken at cycle 14.
   * - pd
     - output
     - high while the channel is parked. The chip's bias generator that feeds ibias must
       follow pd.
   * - sense_top
     - analog
     - sensor top plate, the summing node
   * - sense_bot
     - analog output
     - sensor bottom-plate drive, vss during reset and vref from the step to cycle 13
   * - code[9:0]
     - output
     - result of the last conversion, registered at the start of cycle 14
   * - done
     - output
     - high for the cycle 14 that registers a code

Frame timing
------------

A frame is 40 clock cycles (20 us). Cycle n starts at rising edge n, and a conversion takes
cycles 0 to 13.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cycle
     - action
   * - 14 to 39, 0, 1
     - reset: top, bridge and hold at vref, equalize and store closed, sensor and test plates at
       vss, reference and array plates at vref
   * - 2, rising edge
     - reset and equalize open
   * - 2, falling edge
     - store opens and holds the preamplifier's output and the reset charge on Cos
   * - 3, rising edge
     - step: sensor plate (test plate in test mode) to vref, reference plate to vss
   * - 3, falling edge
     - equalize closes
   * - 4 to 13, rising edge
     - equalize opens, the previous decision is applied and the next trial bit is pulled to vss
   * - 4 to 13, falling edge
     - strobe; the decided latch closes equalize until the next rising edge
   * - 14, rising edge
     - bit 0 decided, code registered, done high, test_mode and enable taken for the next
       frame

After rst_n rises the frame starts at cycle 0, so the first conversion after a reset gets two
cycles of reset. The enable synchroniser resets to 1, so that conversion runs with the bias on
whatever enable is.

Standby
-------

When the taken enable is low, the counter stops at cycle 14 and pd rises. Reset stays closed,
so the top plate, the bridge and hold sit at vref. pd pulls the bias mirror's NMOS gates to vss
and its PMOS gates to vdd and opens the ibias path, so no DC path is left in the mirror or the
preamplifier. When the synchronised enable is high again, the counter runs on from cycle 15 and
pd falls on the same edge, so the bias has 27 cycles of reset (13.5 us) before the next
conversion, against a wake-up of 0.09 us at ss. test_mode is taken on that edge too. Every done
carries a whole conversion with the bias on.

.. figure:: plots/conversion.png

   One test-mode conversion at tt on the extracted array: the top plate against its reset level,
   with the strobe and the latch decision. The step puts the test capacitor's 256 fF over Cref on
   the top plate, and each trial halves the remainder. From the testmode bench of the CI run of
   commit 8744b98.

Electrical characteristics
--------------------------

Conditions unless stated: tt, 1.8 V, 27 C; ss is 1.62 V, -40 C with high resistors and
capacitors, and ff is 1.98 V, 85 C with low ones. vref is 1.0 V and ibias 5 uA. The source
column says which netlist made the figure. "Extracted" is Magic's capacitance extraction of the
drawn balance array with the preamplifier, latch, bias mirror and kit buffers as schematics,
"schematic" has no drawn block in its path, and "model" is the real-number model with
parameters from block simulations at the same corner. Every figure is from the CI run of commit
8744b98 (`.ci/run` on a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 8 22

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - resolution
     -
     -
     - 10
     -
     - bit
     -
   * - conversion rate
     - 2 MHz clock
     -
     - 50
     -
     - kS/s
     -
   * - LSB (Cu / 32)
     - ff / tt / ss
     - 0.855
     - 1.000
     - 1.161
     - fF
     - weights, extracted
   * - Cref
     - ff / tt / ss
     - 328.4
     - 384.0
     - 445.8
     - fF
     - weights, extracted
   * - supported sensor range
     - codes inside 0 to 1023 at every corner
     - 456
     -
     - 1193
     - fF
     - weights and conversion, extracted
   * - code error after two-point trim
     - 8 sensor values, tt
     -
     - 0.50
     - 2 (limit)
     - LSB
     - conversion, extracted
   * - code error after two-point trim
     - 8 sensor values, tt / ss / ff
     -
     -
     - 0.79
     - LSB
     - conversion, extracted
   * - raw code in test mode
     - tt / ss / ff
     - 255
     - 255
     - 255
     - LSB
     - testmode, extracted
   * - carry error at the major carry
     - tt / ss / ff
     - -0.09
     -
     - 0.06
     - LSB
     - weights, extracted array alone
   * - coupling of a switched plate to hold
     - tt / ss / ff
     -
     -
     - 16.5
     - aF
     - coupling, extracted array alone
   * - residual offset at the top plate, sigma
     - 30 mismatch samples, before trim
     -
     - 0.103
     - 0.3 (limit)
     - mV
     - offset, extracted
   * - top-plate settling 100 ns after an MSB switch
     - ss, 1.62 V, -40 C and 85 C
     -
     -
     - 3
     - uV
     - settle, extracted
   * - resolve time for a 0.1 mV step
     - ss, 1.62 V, -40 C and 85 C
     -
     -
     - 152.8
     - ns
     - resolve, schematic
   * - phase margin of the common-mode loop
     - tt / ss / ff
     - 70.3
     - 71.0
     -
     - deg
     - stability, schematic
   * - supply current, analog
     - tt, whole frames at 50 kS/s
     -
     - 76.5
     -
     - uA
     - power, extracted
   * - logic power
     - tt library, routed netlist, five frames
     -
     - 9.55
     -
     - uW
     - flow
   * - supply current with the logic
     - tt, analog current plus logic power / 1.8 V
     -
     - 81.8
     - 120 (limit)
     - uA
     - power and flow
   * - standby current, analog
     - parked with clk running, tt / ss / ff
     -
     - 0.006
     - 0.69
     - uA
     - standby, extracted. The logic's parked clock power is not included.
   * - wake-up of the bias
     - pd falling to the preamplifier current within 1%, ss, -40 C and 85 C
     -
     -
     - 0.09
     - us
     - wakeup, schematic
   * - input-referred noise, estimate
     - tt / ss / ff
     -
     - 0.231
     - 0.248
     - fF rms
     - noise, extracted
   * - INL over all codes, model
     - 30 mismatch samples of the extracted array
     -
     -
     - 0.43
     - LSB
     - linearity, model
   * - model agreement, raw codes
     - 8 sensor values, tt / ss / ff
     -
     -
     - 0
     - LSB
     - conversion, model and extracted

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench adds the preamplifier's .noise, sampled twice (when the
store opens and at each strobe), and the latch's noise over the gain, and refers the sum to the
top plate through the total capacitance that an array copy at the bench's corner carries with the
largest supported sensor. Reset kT/C is stored and cancels.

The logic draws no current in the transistor simulation, where it runs through d_cosim. Its
power comes from the routed netlist of the OpenROAD flow, with activity from a gate-level
simulation of five frames, and is added to the analog supply current at 1.8 V. Its clock power
while parked is not known yet, because the clock gate that stops its flops in standby is not
built.

.. figure:: plots/code_vs_sensor.png

   Raw code against sensor capacitance at tt, ss and ff: the transistor channel on the extracted
   array (points) and the real-number model with its parameters from the blocks at the same
   corner (lines). Conversion bench of the CI run of commit 8744b98.

.. figure:: plots/code_error.png

   Code error after the two-point trim at 470.4 and 1170.5 fF, on the transistor channel with the
   extracted array. Conversion bench of the CI run of commit 8744b98.

The three plots are drawn by doc/plots/plots.tcl (``make plots``) from the outputs that signoff
leaves in build/signoff/ticsense.

Trim
----

The channel is trimmed at two sensor values. With raw codes c1 and c2 at Cs1 and Cs2, the gain
is (Cs2 - Cs1) / (c2 - c1) fF per code and a code c reads gain (c - c1) + Cs1 - 384 fF above the
nominal reference. The trim points of the benches are 470.4 and 1170.5 fF, at code centres at tt
and away from a 32-code carry. The two trim points carry their own quantisation, so the error
after trim reaches 0.5 LSB at tt and about 1 LSB at the other corners from quantisation alone.

Layout
------

.. figure:: plots/balance_array_layout.png

   The balance array with its switch row, as drawn by layout/balance_array.tcl.

The array has 19 by 11 unit sites on a 7.6 by 6.0 um pitch. The top-plate group (bits 9 to 5,
Cref and Ctest) fills 9 by 7 sites in common centroid, mirror-symmetric about both axes, with
bit 5 at its centre. Cb and the LSB group sit to its right behind two dummy columns, with Cb on
the group's edge facing the top-plate group, and hold takes one row on the far side behind a
dummy row and a grounded metal4 floor. The 20 bottom-switch cells and the reset gates form the
row below. The block passes KLayout's and Magic's DRC with no error and matches its schematic
in LVS.

Logic implementation
--------------------

sar_control is synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd
(flow/config.mk), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries
with a 5% derate and a 500 ns clock. strobe and eq are the inverted clock gated by registered
windows, and are constrained as generated clocks on their ports. The flow makes no
clock-gating check on those two gates, so their glitch freedom rests on the windows changing
only at a rising edge, 250 ns before the low phase that they gate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - limit
     - value
     - source
   * - routing violations
     - 0
     - 0
     - flow
   * - worst setup slack, slow and fast
     - at least 0 ns
     - 47.08 ns
     - flow
   * - worst hold slack, slow and fast
     - at least 0 ns
     - 0.157 ns
     - flow
   * - failed checks of the logic bench
     - 0
     - 0
     - logic, RTL and model
   * - outputs unknown after reset
     - 0
     - 0
     - logic, RTL
