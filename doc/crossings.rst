Crossings and mismatch
======================

The locked corners pair slow transistors with low supply, cold, and high resistance and
capacitance, and fast transistors with high supply, heat and low passives. The ranges of the
specification also allow other crossings. Each block's shortest bench was run once at four of
them, outside CI, with ``make crossings``: the settle bench for the array and its switches, the
resolve bench for the preamplifier and latch, the stability bench for the common-mode loop, the
wakeup bench for the bias mirror's power-down switches and the testmode bench for the whole
channel.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply
     - temperature
     - passives
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high (the ss corner's)
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low (the ff corner's)
   * - passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

The table between the markers below is written by ``make crossings`` (benches/crossings.tcl).
Each state is the one that signoff sim printed for the row. The testmode bench simulates the
flat extraction of ticsense_core, which contains the balance array, the preamplifier, the latch,
the bias mirror and the 18 boundary buffers. The settle, resolve, stability and wakeup benches
simulate the extraction of each block they contain. Their decks drive the blocks through buf_2
cells of their own, which are simulated from the kit's SPICE, and signoff says "on the
schematic" for any bench whose deck contains a kit cell. Those rows carry it although every
drawn block in them is extracted.

The run is at commit 8fedae5, the first with the drawn core, and every row was met at every
crossing. It took 5.5 minutes with six signoff sim runs at a time. The narrowest margin is the
common-mode loop's phase margin of 65.8 deg with ss transistors and low passives. Against the
run at commit d8a2420, which simulated the preamplifier, latch and bias mirror as schematics,
the phase margin is 3 to 5 deg lower, the resolve time is under 1 ns longer and the wake-up
time is 20 to 30 ns longer. The settle and testmode figures did not change.

.. begin crossings

Run at commit 8fedae5: 24 rows, 0 not met.

.. list-table::
   :header-rows: 1

   * - crossing
     - bench
     - figure
     - limit
     - state
   * - ss, 1.62 V, -40 C
     - settle
     - 3 uV
     - at most 65
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - resolve
     - 153.356 ns
     - at most 200
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - resolve
     - 153.356 ns
     - at most 170
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - stability
     - 66.8759 deg
     - at least 60
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - wakeup
     - 0.118477 us
     - at most 6.5
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met, ss temp=-40.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - settle
     - 2 uV
     - at most 65
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - resolve
     - 152.437 ns
     - at most 200
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - resolve
     - 152.437 ns
     - at most 170
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - stability
     - 67.5061 deg
     - at least 60
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - wakeup
     - 0.089684 us
     - at most 6.5
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met, ff temp=85.0 vdd=1.62
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - settle
     - 3 uV
     - at most 65
     - met on the schematic, ss_passives_low temp=-40; 2 values from 2 to 3
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - resolve
     - 153.595 ns
     - at most 200
     - met on the schematic, ss_passives_low temp=-40; 2 values from 153.31 to 153.59
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - resolve
     - 153.595 ns
     - at most 170
     - met on the schematic, ss_passives_low temp=-40; 2 values from 153.31 to 153.59
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - stability
     - 65.8242 deg
     - at least 60
     - met on the schematic, ss_passives_low
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - wakeup
     - 0.103835 us
     - at most 6.5
     - met on the schematic, ss_passives_low temp=-40; 2 values from 0.10383 to 0.10383
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met, ss_passives_low
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - settle
     - 3 uV
     - at most 65
     - met on the schematic, ff_passives_high temp=-40; 2 values from 3 to 3
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - resolve
     - 152.139 ns
     - at most 200
     - met on the schematic, ff_passives_high temp=85; 2 values from 152 to 152.14
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - resolve
     - 152.139 ns
     - at most 170
     - met on the schematic, ff_passives_high temp=85; 2 values from 152 to 152.14
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - stability
     - 67.8708 deg
     - at least 60
     - met on the schematic, ff_passives_high
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - wakeup
     - 0.0988636 us
     - at most 6.5
     - met on the schematic, ff_passives_high temp=-40; 2 values from 0.091743 to 0.098864
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met, ff_passives_high

.. end crossings

Mismatch of the whole conversion
--------------------------------

``make mismatch`` runs the conversion bench over 8 fixed-seed mismatch samples at tt, with the
mismatch of the transistors and of every cap_mim_m3_1 unit, and writes the table between the
markers below (benches/mismatch.tcl). In the same samples, eight lone array units differ by
2256 to 5205 ppm of their mean (about 0.1% sigma a unit), so the MIM units do draw different
values. The conversions simulate the flat extraction of ticsense_core. The model's own runs
(trip point, noise, hold and weights) simulate the extraction of each block, driven through
buf_2 cells from the kit's SPICE, so signoff records the code error as "schematic" and the
array column reads so, although the array in every run is extracted.

The run is at commit 8fedae5 and took 28.7 minutes, two samples at a time on three ngspice
workers each, together with the run at tt without mismatch. No sample exceeds 2 LSB. The worst
code error is 0.949 LSB in sample 5, against 0.602 LSB at tt without mismatch.

.. begin mismatch

Run at commit 8fedae5. The worst code error is 0.949 LSB, in sample 5, and 0 of 8 samples exceed 2 LSB.

.. list-table::
   :header-rows: 1

   * - sample
     - code error (LSB)
     - spread of 8 MIM units (ppm)
     - array
   * - 1
     - 0.76
     - 3159.9
     - schematic
   * - 2
     - 0.503
     - 2524.45
     - schematic
   * - 3
     - 0.837
     - 2255.66
     - schematic
   * - 4
     - 0.602
     - 3476.25
     - schematic
   * - 5
     - 0.949
     - 5205.32
     - schematic
   * - 6
     - 0.503
     - 2445.08
     - schematic
   * - 7
     - 0.887
     - 4174.17
     - schematic
   * - 8
     - 0.887
     - 2880.56
     - schematic

.. end mismatch
