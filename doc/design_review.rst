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
     - covered on the schematic: codes 256, 447 and 511 at tt (commit 8889946)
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
     - LSB group and Cb in one cluster, bridge net under 100 um, grounded shield, coupling
       under 0.1 fF.
     - linearity bench on the extracted array
     - open until the array is drawn
   * - R5
     - At cap high the largest sensor puts 4.0 pF on the top plate, and at cap low it codes
       past 1023.
     - major
     - Supported range 449 to 1193 fF, top-plate table at cap high.
     - conversion bench at ss and ff with 455.0 and 1185.0 fF
     - covered on the schematic: codes 5 and 630 at ss, 152 and 1012 at ff (commit 8889946)
   * - R6
     - done rose only on a changed code, and a test_mode edge inside a search corrupts it.
     - major
     - done high in cycle 14 of every frame; test_mode through two flops, taken at cycle 14.
     - logic bench with test_mode toggled at each cycle; testmode bench over two frames
     - logic in place, testmode bench runs; logic bench not written yet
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
     - open until the flow exists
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
     - Hold units and their net in their own cluster behind a grounded shield, each switched
       plate coupling under 0.03 fF to hold, checked in the first extraction.
     - first extraction of the drawn array. On the schematic, 0.3 fF added from the bit 4
       plate to hold moved the code at Cs = 464.5 fF and tt from 80 to 81 (two runs of the
       conversion bench with ``--single``, commit 8889946)
     - held; open until the array is drawn, the rule is in the balance_array schematic and
       the case stands in the pending list
