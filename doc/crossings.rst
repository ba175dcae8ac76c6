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
Each state is the one that signoff sim printed for the row. signoff says "on the schematic"
whenever any block of a bench is a schematic. The settle and testmode benches simulate the
extracted balance array, and the preamplifier, latch and bias mirror as schematics. No block
stopped working or missed a row at any crossing, so none was mended and no row was added. The
run below had one uncommitted change, the wakeup bench added to the crossings' bench list, which
was then committed as 4d8c447.

.. begin crossings

Run at commit d8a2420 with uncommitted changes: 24 rows, 0 not met.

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
     - 152.763 ns
     - at most 200
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - resolve
     - 152.763 ns
     - at most 170
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - stability
     - 71.3502 deg
     - at least 60
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - wakeup
     - 0.0902388 us
     - at most 6.5
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ss, 1.62 V, -40 C
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met on the schematic, ss temp=-40.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - settle
     - 2 uV
     - at most 65
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - resolve
     - 152.151 ns
     - at most 200
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - resolve
     - 152.151 ns
     - at most 170
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - stability
     - 71.1966 deg
     - at least 60
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - wakeup
     - 0.0693525 us
     - at most 6.5
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ff, 1.62 V, 85 C
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met on the schematic, ff temp=85.0 vdd=1.62
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - settle
     - 3 uV
     - at most 65
     - met on the schematic, ss_passives_low temp=-40; 2 values from 2 to 3
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - resolve
     - 152.876 ns
     - at most 200
     - met on the schematic, ss_passives_low temp=-40; 2 values from 152.78 to 152.88
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - resolve
     - 152.876 ns
     - at most 170
     - met on the schematic, ss_passives_low temp=-40; 2 values from 152.78 to 152.88
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - stability
     - 68.5726 deg
     - at least 60
     - met on the schematic, ss_passives_low
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - wakeup
     - 0.0798955 us
     - at most 6.5
     - met on the schematic, ss_passives_low temp=85; 2 values from 0.076975 to 0.079895
   * - ss transistors, 1.62 V, -40 C, res and cap low
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met on the schematic, ss_passives_low
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - settle
     - 3 uV
     - at most 65
     - met on the schematic, ff_passives_high temp=-40; 2 values from 3 to 3
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - resolve
     - 151.849 ns
     - at most 200
     - met on the schematic, ff_passives_high temp=85; 2 values from 151.82 to 151.85
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - resolve
     - 151.849 ns
     - at most 170
     - met on the schematic, ff_passives_high temp=85; 2 values from 151.82 to 151.85
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - stability
     - 73.1067 deg
     - at least 60
     - met on the schematic, ff_passives_high
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - wakeup
     - 0.0738611 us
     - at most 6.5
     - met on the schematic, ff_passives_high temp=-40; 2 values from 0.072924 to 0.073861
   * - ff transistors, 1.98 V, 85 C, res and cap high
     - testmode
     - 255 LSB
     - at least 252, at most 260
     - met on the schematic, ff_passives_high

.. end crossings

Mismatch of the whole conversion
--------------------------------

``make mismatch`` runs the conversion bench over 8 fixed-seed mismatch samples at tt, with the
mismatch of the transistors and of every cap_mim_m3_1 unit, and writes the table between the
markers below (benches/mismatch.tcl). In the same samples, eight lone array units differ by
2190 to 5060 ppm of their mean (about 0.1% sigma a unit), so the MIM units do draw different
values. The run below was on the schematic array. Its simulations ran at commit 946aa5d, and
the table was written afterwards by the script with its exit handling mended, which is the
uncommitted change it names.

.. begin mismatch

Run at commit 946aa5d with uncommitted changes. The worst code error is 0.9 LSB, in sample 7, and 0 of 8 samples exceed 2 LSB.

.. list-table::
   :header-rows: 1

   * - sample
     - code error (LSB)
     - spread of 8 MIM units (ppm)
     - array
   * - 1
     - 0.5
     - 3072.98
     - schematic
   * - 2
     - 0.5
     - 2455.04
     - schematic
   * - 3
     - 0.7
     - 2193.64
     - schematic
   * - 4
     - 0.556
     - 3380.68
     - schematic
   * - 5
     - 0.7
     - 5062.15
     - schematic
   * - 6
     - 0.673
     - 2377.84
     - schematic
   * - 7
     - 0.9
     - 4059.5
     - schematic
   * - 8
     - 0.5
     - 2801.37
     - schematic

.. end mismatch
