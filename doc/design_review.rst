Design review
=============

The plan was reviewed before any design work by reading it against the specification. Each
fault below was shown with a concrete failing case, and the plan was changed as the fix says.
The state column says what covers the fix in the current tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The preamplifier keeps the previous trial's output. At Cs - Cref = 256.7 fF the bit 9
       trial clips the outputs, 1.7% of the clip is left at the bit 8 strobe (about 1 LSB) and
       the code reads 255. The same holds at 447.4 and 511.3 fF.
     - major
     - Equalize switch across the preamplifier outputs ahead of Cos, closed in reset, in the
       second half of the step cycle and from each decision to the next rising edge.
     - resolve bench recovery case; conversion values 640.7, 831.4 and 895.3 fF
     - covered on the schematic: codes 256, 447 and 511 at tt (commit 8889946). The failing
       case does not occur with the drawn preamplifier, whose output time constant is 22 ns:
       with both equalize devices removed the resolve bench still passed at ss and the three
       codes were unchanged at tt, so the switch is kept as margin (design notes)
   * - R2
     - The plate time constant was budgeted at -40 C only. The pull-down's on-resistance rises
       1.6 to 1.9 times at 85 C, leaving 0.37 to 0.55 mV at 100 ns.
     - major
     - Pull-down sized at ss, 1.62 V, 85 C and pull-up at ss, 1.62 V, -40 C, 8 ns each with
       the MSB's 0.52 pF.
     - settle bench at both temperatures, both edges, smallest and largest sensor
     - covered on the schematic
   * - R3
     - A successive-approximation code is a floor, and the trim points carry their own
       quantisation, so quantisation alone reaches 1 LSB after trim.
     - major
     - Trim points at code centres at tt (470.5 and 1170.5 fF), trimmed value unrounded.
     - conversion bench with the case file; unit tests of the trim with ideal codes
     - covered
   * - R4
     - Bridge-to-top coupling adds to Cb at about 0.9 LSB per fF.
     - major
     - LSB group and Cb in one cluster, grounded shields between the bridge and top nets,
       coupling under 0.1 fF; Cb enlarged by the bridge-node parasitic over 31.
     - weights deck on the extracted array, row carry_error of the balance_array configuration
     - covered on the extracted array. The drawing adds 0.087 fF from bridge to top beside the
       1.63 fF that Magic extracts inside every unit between its plates. The bridge node
       carries about 19 fF to ground, so Cb is 3.89 um square (0.64 fF over a unit at tt), and
       carry_error_lsb reads -0.038, -0.099 and +0.038 LSB at tt, ss and ff (weights bench,
       balance_array configuration, commit a41b3fb)
   * - R5
     - At cap high the largest sensor puts 4.0 pF on the top plate, and at cap low it codes
       past 1023.
     - major
     - Supported range 449 to 1193 fF on the schematic, top-plate table at cap high; set
       again from the extracted array under T1.
     - conversion bench at ss and ff with the end values, and its code margins
     - covered on the extracted array with 481.0 and 1252.0 fF: the extreme codes sit 8 above
       0 at ss and 25 below 1023 at ff, and the noise bench's array copy carries 3997 fF at
       ss with a 1255 fF sensor (CI run of commit bc8875a)
   * - R6
     - done rose only on a changed code, and a test_mode edge inside a search corrupts it.
     - major
     - done high in cycle 14 of every frame; test_mode through two flops, taken at cycle 14.
     - logic bench with test_mode toggled at each cycle; testmode bench over two frames
     - covered: the logic bench toggles test_mode in each of the 40 cycles in both directions
       and counts done over five frames of each mode, with no failure. test_mode taken
       straight into the plate select is a planted fault. The bench found 84 failures when it
       was run on a patched copy, and signoff's fault run catches it (CI run of commit ae4cdef)
   * - R7
     - A strobe 180 ns after the step leaves no margin to the 200 ns limit.
     - minor
     - Strobe 150 ns after the step; a wrong or missing decision prints 1000 ns.
     - resolve bench
     - covered
   * - R8
     - The logic draws no current in d_cosim.
     - minor
     - The flow bench prints the logic's power, which the datasheet adds.
     - flow bench
     - covered: 8.73 uW from the routed netlist at the typical library with the activity of
       five frames, 4.9 uA at 1.8 V, which the datasheet adds to the 48.0 uA of the power
       bench (CI run of commit ae4cdef)
   * - R9
     - The CI time rests on an unmeasured cost per conversion.
     - minor
     - The cost of one conversion is measured and recorded.
     - conversion bench figure seconds_per_conversion; README
     - covered
   * - R10
     - The noise estimate counted the preamplifier's noise once.
     - minor
     - Counted twice, at the store release and at each strobe.
     - noise bench
     - covered

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - S1
     - The hold capacitor sits in the same drawn array as the switched plates. One fF from a
       plate that moves 1 V to the hold net moves hold by about 1.7 mV (5.4 LSB), and 0.3 fF
       from the bit 4 plate changes that bit's weight by 1.6 LSB, which the trim cannot remove.
     - major
     - Hold units and their net in their own cluster behind a row of grounded dummies and a
       grounded metal4 floor, each switched plate coupling under 0.03 fF to hold.
     - coupling deck on the extracted array, row hold_coupling of the balance_array
       configuration. On the schematic, 0.3 fF added from the bit 4 plate to hold moved the
       code at Cs = 464.5 fF and tt from 80 to 81 (commit 8889946)
     - covered on the extracted array: the worst plate reads 16.5 aF at tt, ss and ff, most of
       it from plate 4 through the floating bridge (coupling bench, balance_array
       configuration, commit a41b3fb)

Review of the floorplan and the later stages
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - Top-net capacitance that steps with the reference plate or adds to every unit moves the
       low end of the range, and 0.5 fF on each unit takes the low test value to code 0 at ss.
     - major
     - The weights deck prints Cu, Cref, Ctest and the sensor-drive coupling at every corner,
       and the range is set from them with at least 10 fF of margin at each end.
     - weights deck; conversion bench prints low_code_margin and high_code_margin
     - covered. Every unit extracts 1.8 fF above its MIM value, so Cref is 470.6 fF at ss.
       The supported range is 481 to 1255 fF, set by Cref at cap high and by the 4 pF top
       plate at cap high (full scale at cap low reaches 1273.5 fF); the low test value is
       481.0 fF and the low trim point 497.3 fF (weights bench, commit a41b3fb)
   * - T2
     - The configurations ran one after another and CI would take about 46 minutes.
     - major
     - Configurations run at the same time, bit weights from an .ac, faults aimed at short
       benches, CPU time of each bench recorded.
     - make signoff; README run time
     - covered: CI took 24.4 minutes on 8 cores with the model, the linearity samples, the
       logic bench and the flow at commit ae4cdef, and the CPU time of each bench is in the
       README
   * - T3
     - A model-moving fault of Cb in the schematic alone moves no figure, because every bench
       simulates the extraction.
     - major
     - The fault changes the schematic and the layout script alike.
     - the fault's run of the weights row
     - covered: the planted bridge of two units passed LVS and read a carry error of
       -29.4 LSB at tt in a run of the weights bench on the patched tree. The model's bit
       weights come from the same deck, and signoff's fault run catches the fault in the
       carry_error row (CI run of commit ae4cdef)
   * - T4
     - A coupling deck with top floating reads the harmless top-to-hold coupling, and at reltol
       1e-4 its numerical error matches the signal.
     - major
     - Top and hold held by sources, bridge floating, coupling read as the ac charge into the
       source that holds hold, with 30 aF probes of each sign.
     - coupling deck
     - covered: the probes read +30 and -30 aF at every corner
   * - T5
     - Cb inside the LSB cluster faces the LSB plates, each of which then couples to top.
     - major
     - Cb on the cluster's edge facing the top-plate group, behind grounded dummies.
     - weights deck carry_error_lsb
     - covered: no LSB plate couples to top in the extracted netlist

Review of standby, the drawn comparator and decimation
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - U1
     - enable falls in cycle 20 and the bias source follows the pin, so the next frame's store
       and trials run with the tail current cut, and done rises with code 0 or 1023.
     - major
     - pd is a pin, high only while parked, and the bias generator and the bench's source
       follow pd. The frame in progress finishes with the bias on.
     - standby bench, wakeup_code
     - covered: the standby bench lowers enable in cycle 6 of the first frame, so that frame
       finishes with enable low and the bias on, and the channel parks at its cycle 14;
       wakeup_code read 0 LSB at tt, ss and ff (CI run of commit 2b494b8), and at tt both
       codes were 447 (standby bench at tt on the same tree, run alone). The logic bench changes enable at each of the 40 cycles.
       The codes before and after the park in the CI run of commit 8744b98, with enable
       falling in cycle 20, were 447, 332 and 588 at tt, ss and ff
   * - U2
     - After rst_n with enable low the counter converts with the bias off, and benches that
       read at fixed times lose their figures if cycle 14 moves.
     - major
     - The enable synchroniser resets to 1. Every whole-channel bench reads its code at the
       rising edge of done.
     - logic bench cases of rst_n with enable low and while parked; conversion, testmode and
       standby decks
     - covered: logic_bench 0 failures with those cases, enable changed at each of the 40
       cycles, and result and ready checked after each reset. The reset synchroniser releases
       the logic on the second rising edge after rst_n, and the channel bench releases rst_n at
       0.1 us so that every frame stays where it was; the whole-channel decks read 100 to
       200 ns after done rises (CI run of commit 8af9846)
   * - U3
     - test_mode rising in the sixth frame of an average mixes test-capacitor codes into
       result, and ready marks it.
     - major
     - A change of the taken test_mode or osr discards the partial sum; both are taken on the
       edge that leaves the park.
     - logic bench, decimation cases
     - covered: logic_bench 0 failures with osr, test_mode and enable changed at each of the
       160 cycles of an average at osr 2, and every osr over two whole averages with each
       result checked against the model's codes of its frames. The planted fault
       average_across_test_mode, the partial sum kept across a test_mode change, fails the
       logic bench (CI run of commit 8af9846)
   * - U4
     - A sensor value on a code transition averages to a spread of 0.125 fF whatever the
       noise, so a row at one value passes or fails by where it sits.
     - major
     - Decimation rows at the worst of 8 values spread over one LSB, at osr 6.
     - decimation bench on the model
     - covered: at osr 6 the worst rms of result over the 8 values is 0.053 fF and the
       worst error of its mean 0.204 LSB, on the model with its noise terms at tt
       (decimation bench, CI run of commit 339654e)
   * - U5
     - With clk running while parked the logic's flops draw about 4 uA, which d_cosim can't
       see.
     - major
     - The logic gates its own clock while parked with the kit's clock-gate cell.
     - flow bench figure logic_parked_uw
     - covered: the enable synchroniser's clock is gated too while parked with the pin low,
       so only the two clock gates see clk, and logic_parked_uw reads 0.106 uW at the typical
       library against the 0.15 uW of logic_parked_power. With the analog standby current
       (0.0063 uA) the parked channel draws 0.065 uA at tt with clk running, under the 0.1 uA
       of the standby row (CI run of commit 339654e)

Review of the drawn core, the frame sleep and the temperature mode
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - V1
     - Clocking the decimator and the code register only at edge 14 leaves ready high for 40
       cycles at osr 0, lets a test_mode change at the end of a frame join the next partial
       sum, and sticks done high if it shares the code's gate.
     - major
     - Only the wide data registers are gated, each for exactly the edges on which it loads.
       The synchronisers, mode, spoiled, ready and done stay on the common gated clock.
     - logic bench: every osr with ready counted, osr and test_mode changed at each cycle of
       an average, done over five frames
     - covered: the successive-approximation register, the code register and the decimator's
       sum, result, count and taken each have their own kit clock gate, enabled for edges 3 to
       15, edge 14, and edges 14, 15 and the leaving edge; the synchronisers, mode, spoiled,
       ready and done stay on the common gated clock. logic_bench reads 0 failures over 1006
       cases, with every osr and ready counted, osr and test_mode changed at each cycle of an
       average, and done over five frames, and the routed logic draws 7.24 uW
       converting (CI run of commit 339654e)
   * - V2
     - VBE of the kit's pnp at 5 uA bows 2.9 mV (1.6 K) from the line through its ends, so a
       1 K linearity row is out of reach, and a bias current proportional to T still leaves
       1.4 K.
     - major
     - The transfer is given as a second-order curve, and the row holds a one-point trim at
       27 C to the typical curve within 0.5 K at every corner.
     - vbe_source's .dc over temperature at each corner
     - open in part: vbe_source is drawn and signed off on its own, its sweeps read 1.12 to
       1.14 code/K and, after a one-point trim at 27 C that scales the code about the curve's
       0 K code, 0.049, 0.073 and 0.118 K from the typical curve at tt, ss and ff (CI run of
       commit b2a885b). The conversion in temperature mode is not built yet and stands in
       signoff/pending
   * - V3
     - The named CPU levers leave about 195 CPU-minutes against a 150 CPU-minute budget, and a
       conversion costs twice as much CPU under CI's full load as alone.
     - major
     - The CPU-minute bound is dropped, CI is held to 30 minutes of wall time on 8 cores, and
       each lever is measured alone, side by side, before it is kept.
     - the clean-clone CI run, with each bench's CPU alone and in CI in the README
     - covered: the clean-clone CI run of commit 2b494b8 took 17.5 minutes on 8 cores of
       one thread each (117.3 CPU-minutes), every configuration at SIGNOFF PASS, and a
       conversion cost 93.3, 98.9 and 92.2 s of CPU at tt, ss and ff in it. Each lever was
       measured as a ratio side by side against the tree before it, and each bench's CPU
       alone and in CI is in the README
   * - V4
     - sleep falling at edge 0 leaves 1.0 us to reset opening, not 2.25 us, so a 1.1 us wake
       limit would pass a bias still settling after reset had opened.
     - minor
     - frame_wakeup at most 0.5 us, half of the 1.0 us to reset opening.
     - wakeup bench with sleep falling, ss at -40 and 85 C
     - covered: sleep falls at edge 0, and the tail current is within 1% of its value
       0.105 to 0.106 us later at ss, -40 and 85 C, against the 0.5 us of frame_wakeup. The bias
       is on for 14 of 40 cycles, and the supply reads 30.2 uA at tt averaged over a
       frame that wakes from a sleep (CI run of commit 339654e)
   * - V5
     - Beside the array (220 by 93 um) the preamplifier (66 by 115 um) makes the core at
       least 286 um wide, over its 250 um budget.
     - minor
     - The preamplifier sits above the array's left columns, with top up the array's left
       edge over a grounded plane and hold's route lengthened to match.
     - core area from signoff's drawn group
     - covered: the drawn core is 232.5 by 226.5 um (52654 um2), and top's drawn wire adds
       19.5 fF to the top plate against a budget of 20 fF (CI run of commit 2b494b8)
   * - V6
     - The datasheet named the bridge carry (code 31 to 32) the major carry, and omitted that
       the first conversion after rst_n ignores test_mode.
     - minor
     - Row renamed, and test_mode's reset stated.
     - sar_control's reset values
     - covered
