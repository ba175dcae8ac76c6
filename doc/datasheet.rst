ticsense datasheet
==================

ticsense is a 10-bit capacitance-to-digital readout channel for a MEMS barometric pressure
sensor on SKY130. It converts the difference between the sense capacitor and an on-chip
reference capacitor at 50 kS/s from a 2 MHz clock, with an LSB of about 1 fF at the typical
corner. An on-chip decimator averages 1 to 64 consecutive codes into a 16-bit result with six
fractional bits, and a standby mode parks the channel with its bias and its own clock off.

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
    clk, rst_n, test_mode, enable, osr[2:0] ──► sar_control ──► plates, reset, eq, store, strobe
                                                     ├──► code[9:0], done, pd
                                                     └──► decimator ──► result[15:0], ready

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
       equalize switches, 100 fF output storage capacitors and their store switches. Drawn in
       Magic, with a common-centroid input quad and segmented loads side by side.
   * - strongarm_latch
     - StrongARM latch with a NAND set-reset latch and output buffers. Drawn in Magic,
       mirror-symmetric about the strobe line.
   * - bias_mirror
     - mirrors the 5 uA bias current into the preamplifier's tail, sources and cascodes, with
       power-down switches driven by pd. Drawn in Magic.
   * - sar_control
     - frame counter with its park, successive-approximation register, reset, test-mode,
       enable and osr synchronisers, the kit's clock-gate cell and the decimator, in
       SystemVerilog, placed and routed by the OpenROAD flow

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
     - reset, active low. Asserted asynchronously, and released inside on the second rising
       edge of clk after it rises.
   * - test_mode
     - input
     - 1 steps the test capacitor in place of the sensor. Synchronised by two flops and taken
       at cycle 14 for the next frame, and on the edge that leaves a park. The test_mode
       synchroniser resets to 0, so the first conversion after rst_n converts the sensor
       whatever test_mode is, and a tester reads the test code at the second done.
   * - enable
     - input
     - 1 converts frame after frame, 0 parks the channel in standby after the frame in
       progress. Synchronised by two flops that reset to 1, and taken at cycle 14.
   * - osr[2:0]
     - input
     - the decimator averages 2^osr codes (osr 0 to 6; 7 acts as 6). Synchronised by two flops
       and taken when an average starts and on the edge that leaves a park.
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
   * - result[15:0]
     - output
     - mean of the last whole average of 2^osr codes, with six fractional bits (the sum
       shifted left by 6 - osr), registered with ready and held until the next one
   * - ready
     - output
     - high for the cycle 14 that completes an average, in the same cycle as that frame's done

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
     - bit 0 decided, code registered, done high; result registered and ready high when the
       frame completes an average; test_mode and enable taken for the next frame; sleep rises
   * - 0, rising edge
     - sleep falls, and the preamplifier's bias returns 1.0 us before reset opens

The preamplifier is needed from before reset opens to the last strobe, so its bias sleeps for
cycles 14 to 39. sleep, an internal line from the logic to the analog core, holds the bias
mirror's distribution lines off (vbn at vss, vbp and vcasp at vdd) and opens its branch, while
the mirror's reference unit keeps sinking ibias. The tail current is back within 1% of its
value 0.105 us after sleep falls at ss (frame_wakeup), against 1.0 us to reset opening and
1.25 us to the store. The latch needs no bias, and its set-reset output holds bit 0's decision
on the edge that raises sleep, where the code register takes it.

Modes
-----

Reset
~~~~~

rst_n low clears the logic at once: reset is closed, the plates sit at their reset levels, and
code, done, result and ready are 0. The reset synchroniser releases the logic on the second
rising edge of clk after rst_n rises, and that edge starts cycle 0, so the first conversion
gets two cycles of reset. The reset gates stay closed from rst_n low until cycle 2, at least
1.5 us after rst_n rises, which settles the top plate (0.1 us time constant at ss, -40 C).
rst_n must be held low from power-up until clk runs. A release close to a clock edge moves the
frames by at most one cycle. The enable synchroniser resets to 1, so the first conversion runs
with the bias on whatever enable is, and the channel parks after it if enable is low. The
test_mode synchroniser resets to 0, so the first conversion after rst_n converts the sensor
whatever test_mode is, and a tester reads the test code at the second done.

Conversion and test mode
~~~~~~~~~~~~~~~~~~~~~~~~

With enable high the channel converts every 20 us. done marks each new code for one cycle,
and code holds until the next cycle 14. test_mode passes two flops and is taken at cycle 14,
so a change up to cycle 11 sets the next frame, a later one the frame after, and a change
never corrupts a conversion in progress.

Decimation
~~~~~~~~~~

The decimator sums the codes of 2^osr consecutive frames and registers the mean as result
with six fractional bits. A result is ready every 2^osr frames, at 50 kS/s / 2^osr (781 S/s at
osr 6). Every code of an average comes from frames converted with one test_mode and one osr,
with no park and no reset between them, and ready never marks a partial sum.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - event
     - effect on the average
   * - the synchronised osr differs from the taken one at a cycle 14 (pin changed up to cycle
       11 of that frame)
     - the partial sum is discarded with no ready, and the new osr is taken for the next frame
   * - the synchronised osr changes on the cycle 14 edge that completes an average (pin changed
       in cycle 12 or 13)
     - the average completes with the old osr, and the next one is discarded at its first cycle
       14, where the new osr is taken
   * - osr changes and changes back within an average
     - the average is discarded
   * - test_mode is taken with a new level
     - an average that completes on that edge is kept, since its codes were converted in the old
       mode; otherwise the partial sum is discarded, and a new average starts with the frame in
       the new mode
   * - the channel parks
     - an average that completes on the parking edge is kept; a partial sum is discarded, and
       the next average starts on the edge that leaves the park, with osr taken there
   * - rst_n
     - result and ready go to 0 at once, and the first average after the release takes osr 0,
       the synchroniser's reset value

After rst_n with another osr on the pin, the first frame is discarded, so the first ready comes
2^osr frames after the first done. At osr 0 result is the code shifted left by 6, with ready
beside every done.

Standby and wake-up
~~~~~~~~~~~~~~~~~~~

When the taken enable is low, the counter stops at cycle 14 and pd rises. Reset stays closed,
so the top plate, the bridge and hold sit at vref. pd pulls the bias mirror's NMOS gates to vss
and its PMOS gates to vdd and opens the ibias path, so no DC path is left in the mirror or the
preamplifier, and sleep stays high. The logic then gates its own clock with the kit's
clock-gate cell, after the edge that lowers done and ready, and gates the enable
synchroniser's clock too while the enable pin and both of its flops are low, so only the two
clock gates see clk. clk may also be stopped while parked.

A rising enable pin opens the enable synchroniser's gate, and the main gate opens from its
first flop, so the test_mode and osr synchronisers see two edges before the counter leaves the
park on the fourth rising edge after enable rises. pd falls on that edge, and test_mode and osr
are taken there, so a change made while parked sets the first frame after the wake. ibias
returns there, 12.5 us before cycle 0, and the mirror's reference settles with it (0.12 us from
pd falling to the tail current within 1% at ss, with sleep low). The preamplifier wakes at
cycle 0 as in every frame. A frame in progress always finishes with the bias on, and every
done carries a whole conversion.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - standby current, parked with clk running
     - tt
     - ss
     - ff
     - source
   * - analog (vdd and vref)
     - 0.0063 uA
     - 0.0027 uA
     - 0.69 uA
     - standby, extracted core
   * - logic, 0.106 uW at 1.8 V
     - 0.059 uA
     -
     -
     - flow, routed logic, tt library
   * - total
     - 0.065 uA
     -
     -
     -

With clk running the logic's parked power is almost all the clock power of the two clock gates
that see clk (0.103 of the 0.106 uW), so the parked channel with its logic draws 0.065 uA at
tt, under the 0.1 uA of the standby row. With clk stopped while parked, the logic draws only
its leakage.

.. figure:: plots/conversion.png

   One test-mode conversion at ss, -40 C, on the extracted core: the top plate against its reset
   level, with the strobe and the latch decision. The step puts the test capacitor's 8 Cu (256 LSB) over
   Cref on the top plate, and each trial halves the remainder. The frame wakes from a sleep at
   20.75 us, 1.0 us before reset opens, and sleep rises on the edge that registers bit 0's
   decision, which the latch holds. From the testmode bench at ss of the CI run of commit
   339654e.

Supply and bias current
~~~~~~~~~~~~~~~~~~~~~~~

The analog supply is 76.7 uA while the channel converts (cycles 0 to 13) and 5.1 uA while the
bias sleeps (cycles 14 to 39), almost all of it ibias through the mirror's reference, so a
frame averages 30.2 uA at tt. With the routed logic's 7.24 uW the channel draws 34.2 uA, and a
conversion step costs (30.2 uA x 1.8 V + 7.24 uW) / (50 kS/s x 1024) = 1.20 pJ. Before the
frame sleep and the register clock gates it cost 3.0 pJ (76.6 uA and 16.1 uW in the CI run of
commit 2b494b8).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - state
     - ibias
     - mirror
   * - cycles 0 to 13, converting
     - 5 uA
     - reference and branch on, vbn, vbp and vcasp biased
   * - cycles 14 to 39, asleep
     - 5 uA
     - reference on, branch open, vbn at vss, vbp and vcasp at vdd
   * - parked (pd high)
     - 0
     - ibias path open, every gate pulled off

The chip's bias generator therefore sees the same 5 uA in every cycle of a frame, and the
ibias pin stays at 0.724 V (0.7239 V awake and 0.7245 V asleep, the means over the second
frame of the power bench at tt in the CI run of commit 339654e). Only pd cuts ibias.

.. figure:: plots/supply_current.png

   vdd current over the second frame after rst_n at tt, which wakes from a sleep as every later
   frame does, with sleep and the ibias pin. The spikes of the switching edges are clipped.
   From the power bench of the CI run of commit 339654e.

Electrical characteristics
--------------------------

Conditions unless stated: tt, 1.8 V, 27 C; ss is 1.62 V, -40 C with high resistors and
capacitors, and ff is 1.98 V, 85 C with low ones. vref is 1.0 V and ibias 5 uA. The source
column says which netlist made the figure. "Extracted" is Magic's flat capacitance extraction
of the drawn analog core, ticsense_core (the balance array, the preamplifier, the latch, the
bias mirror, the kit's boundary buffers and the wires between them), except where it says
"array alone"; "model" is the real-number model with parameters from block simulations of the
extracted blocks at the same corner, and "flow" is the routed logic. Every figure is from the
CI run of commit 339654e (`.ci/run` on a clean clone).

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
     - 0.60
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
   * - carry error at the bridge carry (code 31 to 32)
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
     - 0.111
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
     - 153.4
     - ns
     - resolve, extracted
   * - phase margin of the common-mode loop
     - tt / ss / ff
     - 66.3
     - 66.7
     -
     - deg
     - stability, extracted
   * - supply current, analog, converting
     - tt, cycles 0 to 13
     -
     - 76.7
     -
     - uA
     - power, extracted
   * - supply current, analog, asleep
     - tt, cycles 14 to 39
     -
     - 5.1
     -
     - uA
     - power, extracted
   * - supply current, analog
     - tt, a whole frame at 50 kS/s that wakes from a sleep
     -
     - 30.2
     - 32 (limit)
     - uA
     - power, extracted
   * - logic power, converting
     - tt library, five frames at osr 1
     -
     - 7.24
     - 10 (limit)
     - uW
     - flow
   * - supply current with the logic
     - tt, analog current plus logic power / 1.8 V
     -
     - 34.2
     - 120 (limit)
     - uA
     - power and flow
   * - energy per conversion step
     - tt, (supply current x 1.8 V + logic power) / (50 kS/s x 1024)
     -
     - 1.20
     -
     - pJ
     - power and flow
   * - standby current, analog
     - parked with clk running, tt / ss / ff
     -
     - 0.0063
     - 0.69
     - uA
     - standby, extracted
   * - logic power, parked
     - tt library, 100 us of a park with clk running
     -
     - 0.106
     - 0.15 (limit)
     - uW
     - flow
   * - wake-up of the bias from standby
     - pd falling to the preamplifier current within 1%, sleep low, ss, -40 C and 85 C
     -
     -
     - 0.120
     - us
     - wakeup, extracted
   * - wake-up of the bias from the frame sleep
     - sleep falling to the preamplifier current within 1%, ss, -40 C and 85 C
     -
     - 0.106
     - 0.5 (limit)
     - us
     - wakeup, extracted
   * - input-referred noise, estimate
     - tt / ss / ff
     -
     - 0.234
     - 0.248
     - fF rms
     - noise, extracted
   * - decimated noise, worst rms of result
     - osr 6, 8 sensor values over one code, 16 averages each, tt
     -
     -
     - 0.053
     - fF
     - decimation, model
   * - decimated error, mean of result against the charge equation
     - the same runs
     -
     -
     - 0.204
     - LSB
     - decimation, model
   * - INL over all codes
     - 30 mismatch samples of the extracted array
     -
     -
     - 0.47
     - LSB
     - linearity, model
   * - model agreement, raw codes
     - 8 sensor values, tt / ss / ff
     -
     -
     - 1
     - LSB
     - conversion, model and extracted

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench adds the preamplifier's .noise, sampled twice (when the
store opens and at each strobe), and the latch's noise over the gain, and refers the sum to the
top plate through the total capacitance that an array copy at the bench's corner carries with the
largest supported sensor. Reset kT/C is stored and cancels.

The logic draws no current in the transistor simulation, where it runs through d_cosim. Its
power comes from the routed netlist of the OpenROAD flow, with activity from gate-level
simulations of five frames and of a park, and is added to the analog supply current at 1.8 V.

.. figure:: plots/code_vs_sensor.png

   Raw code against sensor capacitance at tt, ss and ff: the transistor channel on the extracted
   core (points) and the real-number model with its parameters from the blocks at the same
   corner (lines). Conversion bench of the CI run of commit 339654e.

.. figure:: plots/code_error.png

   Code error after the two-point trim at 470.4 and 1170.5 fF, on the transistor channel with the
   extracted core. Conversion bench of the CI run of commit 339654e.

Decimated noise
---------------

The model carries the preamplifier's noise as one Gaussian sample when the store opens, with
the rms of the noise deck's closed-phase figure, and one at each strobe, with the rms of its
open-phase figure and the latch's 10 uV together (48.9 and 44.6 uV at the top
plate at tt). It also compares top against hold, which the LSB plates pull through the bridge
node, and carries the preamplifier's load on both. A code is a floor, so with noise under
about 0.5 LSB the mean of a sensor value that sits on a code transition still spreads by half a
code for each code averaged. The decimation figures are therefore the worst of 8 sensor values
spread evenly over one code, at 16 averages each.

.. figure:: plots/decimated_noise.png

   Worst rms of result over 8 sensor values spread over one code (831.14 to
   831.98 fF), 16 averages at each osr, on the model with its noise at tt. Decimation
   bench of the CI run of commit 339654e.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 27 27

   * - osr
     - codes averaged
     - result rate
     - worst rms of result (fF)
     - worst error of the mean (LSB)
   * - 0
     - 1
     - 50 kS/s
     - 0.464
     - 0.313
   * - 1
     - 2
     - 25 kS/s
     - 0.300
     - 0.281
   * - 2
     - 4
     - 12.5 kS/s
     - 0.263
     - 0.219
   * - 3
     - 8
     - 6.25 kS/s
     - 0.156
     - 0.203
   * - 4
     - 16
     - 3.13 kS/s
     - 0.127
     - 0.211
   * - 5
     - 32
     - 1.56 kS/s
     - 0.097
     - 0.207
   * - 6
     - 64
     - 781 S/s
     - 0.053
     - 0.204

The error of the mean is about 0.2 LSB at every osr from 3 up. It is the model's offset at the
top plate (0.026 mV) and hold's term, by which the transistor codes sit above the charge
equation, and the two-point trim removes it with the rest of the offset.

The plots are drawn by doc/plots/plots.tcl (``make plots``) from the outputs that signoff leaves
in build/signoff/ticsense.

Trim
----

The channel is trimmed at two sensor values. With raw codes c1 and c2 at Cs1 and Cs2, the gain
is (Cs2 - Cs1) / (c2 - c1) fF per code and a code c reads gain (c - c1) + Cs1 - 384 fF above the
nominal reference. The trim points of the benches are 470.4 and 1170.5 fF, at code centres at tt
and away from a 32-code carry. The two trim points carry their own quantisation, so the error
after trim reaches 0.5 LSB at tt and about 1 LSB at the other corners from quantisation alone.
A decimated result trims the same way, with the means of result at the two points in place of
c1 and c2 and without their quantisation.

Temperature source
------------------

The sensor's zero-pressure capacitance moves with temperature against Cref, so a host
compensates it from a temperature reading on the same chip. vbe_source is that reading's
source: one kit vertical pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40) with base and collector at
vss and the emitter on vbe, drawn by layout/vbe_source.tcl in 6.7 by 6.7 um and signed off on
its own configuration. In temperature mode the test plate (20 Cu, 640 LSB) is to step from vss
to vbe, so that

::

   code_T = floor(640 x VBE / vref)

That conversion is not built yet: the temp_mode pin, the bias mirror's vbe branch and the test
plate's third switch leg stand in the pending list. The figures below are from .dc sweeps of
the extracted vbe_source from -40 to 85 C at an ideal 5 uA, at each corner's process and
supply (sweep bench of the CI run of commit b2a885b).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss
     - ff
   * - VBE at 27 C
     - 0.7219 V
     - 0.7260 V
     - 0.7170 V
   * - mean sensitivity, -40 to 85 C (limit at least 1.0)
     - 1.129 code/K
     - 1.122 code/K
     - 1.138 code/K
   * - error after the one-point trim (limit 0.5 K)
     - 0.049 K
     - 0.073 K
     - 0.118 K

The transfer is given as the typical corner's second-order curve, a least-squares fit of the
tt sweep (benches/vbe_curve.txt, written by ``tclsh benches/vbe_sweep.tcl --fit LOG``):

::

   code_T = c0 + c1 (T - 27) + c2 (T - 27)^2
   c0 = 462.000,  c1 = -1.13487 code/K,  c2 = -0.000525 code/K^2

VBE bows by about 1.6 K from the line through its ends, so a line would not do. A shift of the
pnp's saturation current moves VBE in proportion to absolute temperature, so the one-point trim
scales the code about the curve's tangent at 27 C extrapolated to 0 K, P = c0 - c1 x 300.15 =
802.63, rather than adding an offset. With code_T27 read at 27 C, a code reads

::

   s = (P - c0) / (P - code_T27)
   T = the root of c0 + c1 (T - 27) + c2 (T - 27)^2 = P - (P - code_T) s nearest 27 C

An offset alone left 0.52 K at ss and ff, a third of the 27 C shift being left at -40 C.

.. figure:: plots/temperature.png

   code_T from the sweeps of the extracted vbe_source at tt, ss and ff, with the typical
   second-order curve. Drawn by doc/plots/temperature.tcl from the sweep bench's outputs.

A host compensates the sensor's code c with T from code_T. To first order it subtracts the
zero-pressure code's drift and corrects the gain, c' = (c - k1 (T - 27)) / (1 + g1 (T - 27)),
with k1 and g1 from a calibration at a second temperature. To second order it adds k2 (T - 27)^2
and g2 (T - 27)^2 to the two terms, from a third temperature. Cref and the array's units are the
same MIM, so their own drift cancels in the ratio of a code; the kit's MIM model has no
temperature coefficient, and what k1, k2, g1 and g2 hold in silicon is the sensor's drift
against the MIM.

Layout
------

Every analog block is drawn by one Magic Tcl script that places the kit's device generators and
draws the wires between them, and each passes KLayout's and Magic's DRC with no error and
matches its schematic in LVS. The areas and extracted wiring capacitances are signoff's figures
in the CI run of commit 339654e.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - block
     - area
     - extracted wiring
     - matching
   * - balance_array
     - 20377 um2
     - 1343 fF
     - common-centroid top-plate group, hold behind dummies and a grounded floor
   * - preamp
     - 7596 um2
     - 404 fF
     - common-centroid input quad with dummies, interdigitated sources, segmented loads side by
       side, one MIM row with dummies
   * - strongarm_latch
     - 290 um2
     - 49 fF
     - mirror-symmetric about the vertical axis, strobe on the axis
   * - bias_mirror
     - 469 um2
     - 56.5 fF
     - reference unit in the middle of the mirror row, with dummies
   * - vbe_source
     - 45 um2
     - 1.1 fF
     - one pnp, drawn and signed off on its own, not yet placed in the core

Analog core
~~~~~~~~~~~

.. figure:: plots/ticsense_core_layout.png

   The analog core, as drawn by layout/ticsense_core.tcl.

ticsense_core is the cell that a chip places. It holds the balance array, the preamplifier,
the latch, the bias mirror and the 19 kit buf_2 boundary buffers that drive the array's plate
inputs and the control lines, each placed as a subcell, and the wires between them on fixed
tracks. It is 233.5 by 226.5 um (52899 um2, signoff's figure), and Magic's lef write gives its
LEF (build/layout/ticsense_core.lef), with the inside covered by obstructions. The logic's pins
are on the south edge and the analog pins on the north edge, all on metal at the edge.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - pin
     - edge
     - metal
     - function
   * - vdd, vss
     - south and north
     - metal2
     - supply and ground, one pin of each on both edges
   * - vref
     - north
     - metal2
     - 1.0 V reference
   * - ibias
     - north
     - metal3
     - 5 uA bias current, sunk
   * - sense_top, sense_bot
     - north
     - metal4
     - sensor top plate (the summing node) and bottom-plate drive
   * - plate12 to plate0
     - south
     - metal2
     - plate selects from the logic (12 reference, 11 test, 10 sensor, 9 to 0 the bits)
   * - reset, eq, store, strobe, pd, sleep
     - south
     - metal2
     - control lines from the logic
   * - decision
     - south
     - metal2
     - the latch's decision, to the logic

The buffer row sits under the array's bottom-switch row, so every plate drive is a short
straight wire. The preamplifier stands above the array's left columns. top leaves the array
at its west end and rises to the preamplifier's inp on metal4 over a grounded metal1 plane,
beside hold, whose route is lengthened by a loop so that both are 192.8 um long. In the core's
extraction top's wire adds 19.5 fF to the top plate and hold's 17.7 fF, 3.5 fF of each being
the coupling between them. latp and latn leave the two Cos on metal3 and run side by side to
the latch inputs, twisted twice so that each lies beside the array's grounded top row for part
of its length, with a grounded metal4 strip over latp's return track. They carry 23.13 and
23.10 fF in the core's extraction. strobe comes down the latch's axis, and no other
switching wire crosses top, hold, latp or latn. The bias mirror stands east of the
preamplifier, level with its input pair, and its three bias lines reach the preamplifier on
metal4.

Balance array
~~~~~~~~~~~~~

.. figure:: plots/balance_array_layout.png

   The balance array with its switch row, as drawn by layout/balance_array.tcl.

Magic extracts each cap_mim_m3_1 unit about 1.8 fF above its MIM value, so the units are
3.74 um square, and the extracted Cu is 32.00 fF at tt (LSB 1.000 fF) in the weights bench of
the CI run of commit b26a9ec. The array has 19 by 11 unit sites on a 7.6 by 6.0 um pitch (111
active units and 98 grounded dummies), kept from the 3.85 um unit so that every spacing and
shield stays as it was. The top-plate group (bits 9 to 5, Cref and Ctest) fills 9 by 7 sites on
the left in common centroid, mirror-symmetric about both axes, with bit 5 at its centre. Cb and
the LSB group sit to its right behind two dummy columns, with Cb on the group's edge facing the
top-plate group, and hold takes one row on the far side behind a dummy row and a grounded
metal4 floor. Cb is 3.78 um square, 0.57 fF over a unit at tt, to make up for the 17.1 fF of
parasitic on the bridge node over 31, which the weights bench measures with a second .ac that
drives the bridge. The 20 bottom-switch cells and the reset gates form the row below.

Preamplifier
~~~~~~~~~~~~

.. figure:: plots/preamp_layout.png

   The preamplifier, as drawn by layout/preamp.tcl.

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

Seven source units a side can't share one centroid in a single row, and the n p p n order leaves
the two folds a seventh of a pitch apart. The cascodes and sinks are one unit a side, placed side
by side. outn carries 1.9 fF more than outp (40.5 against 38.6 fF), from the switch row's outn
tracks that cross the centre devices.

Latch
~~~~~

.. figure:: plots/strongarm_latch_layout.png

   The StrongARM latch, as drawn by layout/strongarm_latch.tcl.

The latch is mirror-symmetric about the vertical axis, with strobe on metal3 along the axis.
From the bottom, the two tail halves, the input pair, the cross-coupled nmos pair and the
cross-coupled pmos pair each sit beside their partner across the axis, with the four precharge
devices outside. The hit inverters, the set and clear latch, the output buffers and the spare
pair form a row of mirrored columns above, with the nor on the axis. left_out and right_out
extract at 3.86 and 3.84 fF, the drains of the input pair at 1.558 fF each, and inp and inn at
1.057 fF each.

Bias mirror
~~~~~~~~~~~

.. figure:: plots/bias_mirror_layout.png

   The bias mirror, as drawn by layout/bias_mirror.tcl.

The mirror's nmos units are one row in the order dummy, branch, reference, dummy, dummy, every
unit W = 2 um, L = 1 um like the preamplifier's tail and source units, and the lvt pmos diode
sits between two dummies. clear_mirror and clear_vbn sit beside the nmos gates and the filter
resistor, and lift_vbp and lift_vcasp beside the pmos diode and the drop resistor, which is
three strips in series. With one branch unit the row is not common centroid, so a gradient
across it reaches the branch's current in full.

The frame sleep adds a nor of pd and sleep, whose output (awake) drives the pmos lifts and two
pass switches, and sleep_vbn beside clear_vbn. pass_vbn (lvt, W = 2 um, L = 0.15 um) sits
between the mirror node and the filter and opens in sleep, so that vbn pulled to vss does not
load the reference. pass_branch (W = 2 um, L = 0.15 um) opens the branch, and drops 22 mV at
ff, where vcasp sits 1.13 V above vss. The ibias transmission gate and clear_mirror still
follow pd alone, so the reference keeps sinking ibias while only sleep is high. The mirror's
wiring extracts at 56.5 fF.

Logic implementation
--------------------

sar_control and the decimator are synthesised, placed and routed by the kit's stock OpenROAD
flow on sky130hd (flow/config.mk), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) libraries with a 5% derate and a 500 ns clock. Every clock gate is
sky130_fd_sc_hd__dlclkp_1, instantiated in the RTL and simulated from the kit's own Verilog
model, and the flow times the gating check of each. clk drives only the main gate and the
enable synchroniser's gate. Clock-tree synthesis builds the trees of the gated clock and of the
three data clocks from clkbuf_2 and clkbuf_4 cells. The wide data registers each see the clock
only on the edges that load them:

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - gate
     - clock
     - open for
     - registers
   * - main
     - clk
     - every edge except while parked
     - counter, phases, sleep, done, ready, mode, spoiled, reset, test_mode and osr synchronisers
   * - enable
     - clk
     - every edge except while parked with the enable pin and both of its flops low
     - the enable synchroniser
   * - search
     - gated clock
     - edges 3 to 15
     - successive-approximation register
   * - code
     - gated clock
     - edge 14
     - code
   * - average
     - gated clock
     - edges 14 and 15, and the edge that leaves a park
     - the decimator's sum, result, count and taken

A rising enable pin opens the enable gate through its own latch. A pin edge at a clock edge
can leave a runt pulse on the enable synchroniser's clock, which reaches only its two flops:
the second loads the first's steady 0, and the first has a whole cycle to settle before the
main gate takes it. The counter never reads the pin and sees only whole edges of the main
gate. strobe and eq are the inverted gated clock behind registered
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
     - 39.76 ns
     - flow
   * - worst hold slack, slow and fast
     - at least 0 ns
     - 0.122 ns
     - flow
   * - logic power, five frames at osr 1
     - 10 uW
     - 7.24 uW
     - flow
   * - logic power while parked, clk running
     - 0.15 uW
     - 0.106 uW
     - flow
   * - failed checks of the logic bench
     - 0
     - 0
     - logic, RTL and model
   * - outputs unknown after reset
     - 0
     - 0
     - logic, RTL
