Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix that is in
the tree now.

bottom_switch and balance_array
-------------------------------

Vref pull-up off at ss, -40 C
   With 1.0 V of gate drive a plain pfet_01v8 gives about 174 kohm um and an nfet_01v8_lvt
   about 21 Mohm um, so the plate never reached vref. The pull-up is a pfet_01v8_lvt with
   L = 0.35 um (17 kohm um).

Numerical error in the settle figure
   At reltol 1e-4 with a 2 ns maximum step the settle bench read 51 uV, against 1.5 uV with a
   0.2 ns step and reltol 1e-5. The bench runs with reltol 1e-6 and a 2 ns step, which agrees
   with the fine reference within 0.1 uV at a quarter of its run time.

Measurements printed as figures
   A meas inside .control prints its own name = value line, which sign-off reads as a figure.
   Each such meas is sent to /dev/null and only the figure is echoed.

Loop results lost between runs
   Vectors set with let inside a .control loop live in each run's own plot and vanish at the
   next tran. The accumulators are made before the first tran, in the const plot.

Reset switch leakage hidden by gmin
   At the default gmin of 1e-12 the off current of the reset gate read -0.26 to +0.86 pA,
   linear in the node voltage. With gmin at 1e-16 it reads 0.245 pA of junction current at
   ff, 85 C, which moves top by 2 uV over a conversion.

bias_mirror and preamp
----------------------

PMOS headroom at 1.62 V
   A pfet_01v8 needs 1.18 V of source-gate voltage at 5 uA (1.28 V at ss, -40 C), which left
   no room for the cascode bias. The PMOS diode, current sources and cascodes are lvt devices.

Mirror ratios from wide devices
   A 3x mirror drawn with nf = 3 or a wider W gave 8.8 uA instead of 15 uA, because the
   models bin by width and include diffusion stress. Every ratio is a repeat of the reference
   unit.

Tail in triode
   L = 2 um units at 0.3 V overdrive left the tail in triode at a 0.29 V tail node. The units
   are W = 2 um, L = 1 um, at about 0.1 V overdrive.

Store switch drive
   An nfet_01v8 passing 1.0 V has 0.62 V of gate drive at 1.62 V. The store switch is an lvt
   transmission gate. The lvt PMOS needs L of at least 0.35 um, since ngspice has no model
   for it at 0.15 um.

Common-mode phase margin of 57 degrees
   The pole of half the load resistance with the sink gate capacitance sat below the
   crossover. Source degeneration of the sinks and 9.5 fF lead capacitors across the loads
   give at least 69 degrees at every corner.

Crosstalk between stability copies
   The two injection copies of the stability bench shared one vref node and coupled through
   the closed store switches. Each copy has its own vref network.

Loop-break check that could not fail
   The first guard of the stability bench compared gains with the break closed, where the
   replicas cancel, so a wrong replica length passed. The guard now compares the DC load
   resistance with a lone replica.

Bias resistor noise in the noise bench
   A 1 Mohm bias resistor on the 0.5 pF hold node showed up as flicker noise. The bench
   biases hold through 1 Tohm.

Noise over budget
   The first cut had an 18 MHz noise bandwidth and 0.5 fF of input noise. A 27 fF capacitor
   across the outputs and a 20 um2 input pair brought it to 0.26 to 0.41 fF. The store-phase
   time constant, at most 60 ns at ss, stops a larger band capacitor, so the stretch row is
   still missed at tt and ff.

Temperature in .control
   .csparam with temper fails, and a plain .param is not seen in .control. The noise bench
   takes 4kT from the .noise of a 1 Mohm resistor. The kit's poly resistor gives 0.9995 of
   4kTR, so it does make noise.

A missing vector read as false
   An if on a missing vector evaluates false, and the first benches then fell into the branch
   that printed a figure. Each bench prints its figure only inside the true branch.

Missing equalize switch not seen by any bench
   With both equalize devices taken out of the preamplifier, the resolve bench still read
   152.97 ns at ss (the recovery case after a clipped trial of the opposite sign passed), and
   single conversions at tt still read 256, 447 and 511 at 640.7, 831.4 and 895.3 fF. The
   output time constant is 22 ns with the store switches open, not the 60 ns of the first
   estimate, so a clipped trial has decayed long before the next strobe. The switch stays,
   because it costs nothing and keeps the storage and every trial starting from the same
   state. The planted circuit fault is the pair of lead capacitors instead, whose absence the
   stability bench sees at every corner (51.6 to 52.9 degrees). This held for the first
   preamplifier only: with the noise sizing's 120 fF band capacitor the recovery case needs
   the pmos equalize switch (see the noise sizing below).

Branch switch drop at ff
   The series switch that opens the branch in sleep was first 1 um wide. At ff, 85 C, where
   vcasp sits 1.13 V up, it dropped 52 mV, and the preamplifier drew 0.3% less current than
   with the branch tied straight to vcasp (schematic mirror in a wakeup deck outside
   sign-off). The switch is 2 um wide and drops 22 mV there.

Wakeup run stalled by a cut reference
   The wakeup deck's bias source first clipped its current linearly over the last 0.2 V below
   vdd. With a stand-in mirror whose reference opens in sleep, ngspice stopped at the sleep
   edge with a time step too small on the ibias node, and the run printed no sleep figures.
   The current now rolls off as 1 - exp((v(ibias) - vdd) / 50 mV), which differs from 1 by
   under 1e-7 at the pin's 0.8 V, and the same stand-in reads 0.18 uA asleep.

strongarm_latch
---------------

Wires joined mid-segment in xschem
   xschem joins a wire end or a label that lies anywhere along another wire, not only at its
   ends. In the first redraw of the latch, the ground stub of a NOR device ended on the
   right_hit wire and tied the source to it. Comparing the netlist with the one before the
   redraw, device by device with instance names removed, found it, and the stub moved.

Systematic offset above 2 mV at ss, -40 C
   A 2 mV input always decided one way. The two StrongARM outputs drove the decided gate at
   different stack positions and drove the set-reset gates, whose load depended on the held
   state. Each output now drives one identical skewed inverter, and the set-reset latch and
   the decided gate hang off those inverters.

Weak reset switches in the resolve bench
   Standard-threshold bench switches left the top plate 0.15 V below vref 2 us after a 0.25 V
   disturbance at ss, -40 C, 1.62 V, so the frame started unbalanced and printed 1000. The
   bench switches are low-threshold devices.

False latch offset from the start of a run
   A ramp bench read 5.0 mV of offset sigma at ss because the set-reset latch settled from a
   metastable operating point at t = 0 and that settling counted as the first crossing. The
   first 100 ns are skipped, and the sigma reads 3.56 mV.

eq in .control
   eq is a relational operator in the ngspice control language, so v(eq) cannot be read
   there. The benches do not read it.

Switch and reset cell layout
----------------------------

N tap at the cell edge
   An n tap run out to the cell outline failed the nwell enclosure of the tap (0.18 um), and
   one pulled in by only 0.18 um left the n+ implants of abutted cells 0.11 um apart, against
   0.38 um in the KLayout deck. The tap stops 0.32 um inside the outline.

Delay gate contact too close
   The delay devices are turned on their side to keep the switch cell 9.5 um wide, and their
   poly contact sat 0.17 um from the next p diffusion, against 0.235 um (licon.9). The delay
   columns moved 0.08 um to the right.

Local-interconnect notches
   Gate input patches of 0.17 um left notches of 0.14 um in the local interconnect (li.3).
   The gate strips are as wide as the gate contact pads.

Edit cell after a device generator
   After magic::gencell, cellname list self names the generated device cell, so a procedure
   that returned there drew into the device. The cell procedures return to the cell named by
   cellname list window.

balance_array layout
--------------------

Reference and test plates unequal to top
   Each unit's bottom-plate contact faced the next column's top metal4, except at the group
   edges, which put the test capacitor 1.1 fF off the reference. Grounded metal4 strips in
   every column gap and straps crossing every unit twice bring it to -0.27 fF.

Top and bridge facing through a dummy column
   The top and bridge channels saw each other through the row gaps of the dummy column
   between them (0.09 fF). The dummies of that column are joined into one grounded metal4 wall.

Top and bridge risers at the reset gates
   Unshielded risers added 0.27 fF from bridge to top. A grounded metal4 shield between them,
   and metal2 and metal3 shields at the pin stacks, remove it.

Hold crossing the bridge
   The hold route crossed the bridge at the reset gates (0.6 fF hold to bridge), which reaches
   hold from plate 4 at about half strength. The bridge drops to metal3 under a grounded
   metal4 plate, and a second dummy column keeps hold 9.6 um from Cb.

Hold over the test units
   Hold on metal5 above the dummy column next to the test units coupled 231 aF to the test
   plate through the row gaps. It runs above the middle of two dummy columns over a joined
   grounded floor, and reads 3.3 aF.

Carry error over 0.5 LSB at ff
   The first extraction read carry_error_lsb of 0.48 and 0.64 LSB at ss and ff. About 19 fF on the bridge node (routing, the reset gate and its shields) shrinks the
   LSB group through the bridge, and the share grows at cap low because the parasitic does
   not scale with the MIM. Cb is one unit and the bridge-node parasitic over 31. The weights
   bench measures that parasitic (bridge_ff) with the bridge driven and every other node
   held, and it reads 17.1 fF at tt with the 3.74 um unit. Cb is 3.78 um square, 0.57 fF over
   a unit at tt, and the row reads -0.02, -0.09 and +0.06 LSB at tt, ss and ff.

Notches around the larger Cb
   Cb is 0.04 um wider than a unit, so its metal4 contact is 0.02 um longer at each end,
   and the top-net patch drawn for a unit's contact left two 0.02 um notches (met4.2 in both
   DRC decks). The patch covers the longer contact, and the Cb cell is shifted 0.02 um so
   that its west edge keeps its spacing to the grounded strip beside it.

Top plate over 4 pF at the first high end
   With the range first ending at 1260 fF, the noise bench's array copy carried 4001.8 fF on
   the top plate at ss. The high end then moved to 1255 fF (3997 fF at ss). Since the unit
   was resized, the high end is set by the full scale at cap low instead. The weights bench
   then gives 3.73 pF on the top plate at ss with the largest sensor and its 100 fF.

Extracted unit above its MIM value
   Magic extracts 1.63 fF between the plates of a lone kit unit, from its metal4 contact over
   the metal3 plate, and the array routing adds about 0.2 fF a unit. With the 3.85 um unit
   Cu read 33.8 fF at tt, so an LSB was 1.057 fF. Every unit and dummy is 3.74 um square now,
   on the same pitch, and Cu reads 32.0 fF at tt. The supported range is 456 to 1193 fF, from
   the extracted Cref at ss (445.8 fF) and the extracted full scale at ff (1203.4 fF), each
   with at least 10 fF of margin.

Recorded runs
-------------

Mismatch run read as failed
   signoff sim exits non-zero while any row of the bench lacks a figure, and the conversion
   bench carries model_agreement, whose model does not exist yet. The first make mismatch
   stopped after all 8 samples had run. The script now judges the run by the 16 figures it
   needs, and fails when one is missing.

Whole channel
-------------

Conversion time set by the maximum step
   The first conversion deck ran a transient with a 1 ns print step, which ngspice also takes
   as its largest time step, and one conversion cost 108 s. With a 10 ns step the codes are the
   same at every test value. A conversion then costs about 40 s at tt with ngspice's default
   tolerances, and 66 s of CPU under sign-off's reltol of 1e-4.

First conversion after rst_n offset by 28 codes at ss
   At ss, -40 C the conversion bench read code 46 for Cs = 470.5 fF, against 18 from the
   charge balance. The reset gates (lvt, W = 0.42 um, L = 2 um) had 280 kohm, 1.1 us on the
   top plate, and the bench gives only cycles 0 and 1 of reset after rst_n. Top was still 26 mV
   above hold when the reset opened, so the preamplifier stored its outputs in saturation and
   every trial compared against a clipped level. The reset gates are W = 1 um, L = 0.5 um
   (26 kohm at ss, -40 C, 0.1 us), whose leakage is still junction leakage of 0.46 pA at ff,
   85 C. The same case then reads code 18.

Main conversion on the schematic array
   make converted 831.4 fF on the schematic array and printed 446, where the charge equation
   gives 447. Cb is sized for the bridge-node parasitic of the drawn array, which the schematic
   does not carry, so the schematic's major carry sits about 0.6 LSB off. make now converts on
   Magic's extraction of the array, as sign-off does, and prints beside the code the charge
   equation's code from a weights run of the same netlist.

Trip point of the offset row by binary search
   The offset deck searched the trip point over twelve transients of one frame each, 155 s of
   CPU a sample and 78 minutes for the 30 samples. The row now reads the trip point from the
   model's staircase run, one transient of 19 trials in each sample, at 30 to 46 s. The
   staircase resolves 0.02 mV within 0.1 mV of zero and 0.1 mV out to 0.5 mV, where a trip
   point outside it fails the sample.

Logic image not found in a run folder with capitals
   The first clean-clone run of the three-worker conversion bench was made in a folder whose
   name had capitals. Every conversion failed at tt and ff, and at ss three ngspice runs
   waited with no CPU until the run was stopped. ngspice lowers the case of the d_cosim
   model's sim_args, so Icarus looked for the logic's image under a path that did not exist.
   The bench now copies the image into each run's folder and names it ./sar_control.vvp, as
   signoff does for its own decks. The same bench then converted 831.4 fF to code 447 in a
   clone under such a folder.

Conversion CPU over 120 s with the extracted comparator
   The CI run of commit b26a9ec, the first with all four blocks extracted, cost 174.1, 179.1
   and 174.5 s of CPU per conversion at tt, ss and ff, and 36.2 minutes of wall time, against
   85.4 s and 15.7 minutes in the CI run of commit 8744b98 on an earlier machine. The
   extraction itself costs little. The 456.0 fF deck of that run, run twice side by side at
   the same load with the comparator's schematics from commit b41be21 in place of the
   extractions, took 128.1 s against 129.4 s, and the trip staircase 87.9 s against 87.3 s.
   The rest is this machine under load, where the same deck costs 110 s with one other ngspice run
   beside it and 184 s with three. Three changes were run on that deck, each against an
   unchanged copy at the same load:

   * KLU in place of the default sparse solver: 96.3 s against 109.6 s, and 56.5 s against
     66.4 s on the trip staircase, with the same codes and the same staircase levels. It is
     in benches/channel.spice and the staircase deck, and the CI run above has it.
   * Gear integration with KLU: 157.2 s against 129.4 s, with 6187 time points against 4739.
     Not kept.
   * trtol of 10 with KLU: the same 4739 time points, 169.3 s against 156.0 s. Not kept.

   Run alone on the machine, a conversion of 831.4 fF (`make` at commit 9445194) costs
   84.0 s. The conversion CPU under CI load and the CI length stand in the pending list with
   these figures.

Trip search by stop and resume
   The offset's trip point was first searched in one transient by stopping it after each
   strobe, moving the injection source with alter and resuming. On a stand-in comparator one
   `stop when time = X` in seven was passed over, so the levels lagged one trial behind the
   decisions, and `stop when time > X` stays true and stops at every later point. The
   bisection is now done in the circuit. A bench-side integrator moves the injected level
   after each strobe against the latch's decision, which the set-reset output holds while
   strobe is low. A stand-in without that memory made the search settle as an analog loop,
   so the test's comparator holds its decision too.

Deck rerun by hand with other mismatch draws
   A weights deck copied out of a sign-off run and rerun by hand read bit 9 as 511.967 LSB
   against 512.084 LSB in the run. signoff starts ngspice with its own .spiceinit (which sets
   ngbehavior=hsa) through SPICE_USERINIT_DIR. Reruns by hand set that variable to the run's
   spice folder.

Preamplifier load from a copy in the weights deck
   The linearity samples first read the preamplifier's load on top from a top-plate copy
   added to the weights deck. Every .ac recomputes the operating point, and the copy's
   needs gmin stepping, so three .ac runs took 10.6 s against 4.8 s without it. The copy runs
   in a deck of its own with one .ac (3.5 s). A preamplifier alone with its hold input held
   by a source read 146 fF against 130.5 fF, because the input pair couples the two inputs,
   so hold floats on the copy's array as it does in the channel.

Top-plate load read between two grid points
   The noise bench read the top-plate total at 1 MHz from a sweep of 20 points a decade that
   started at 30 kHz, so the value was interpolated between 0.949 and 1.065 MHz and read 0.28%
   (9.7 fF) low. That is 8% of the preamplifier's load, which the model takes as the
   difference of two totals. The sweep starts at 10 kHz, so 1 MHz is a grid point, and the
   noise deck and the linearity's load deck agree within 0.3 fF on the preamplifier's load
   (130.2 and 130.5 fF at tt). The noise bench then reads 3528.2 fF on top and an input_ff of
   0.2337 fF at tt, against 0.233 fF in the CI run of commit 8af9846.

preamp layout
-------------

Segmented loads low by their contacts
   Each load and shunt resistor is ten strips in series, so nine extra end contacts add to a
   280 um strip. The strips are 27.52 um long, which gives the 280 um strip's resistance.
   The stability bench's replicas copy the ten segments, because its check compares them to
   the loads within 0.2%. The segments' own end capacitance lowers the phase margin on the
   schematic from 71.0 to 68.3 deg at tt.

Store-phase time constant over 60 ns
   With the first extraction the store-phase time constant read 62.9 ns at ss, against
   56.9 ns on the schematic. The drawn outputs carry about 20 fF more, 5.7 fF of it the
   fringe of the band capacitor's plates. The band capacitor is now two 4.85 um halves in
   anti-parallel, so each output carries one bottom plate. The time constant reads 57.4 ns
   at ss and the noise 0.233 fF at tt, from `signoff sim signoff/ticsense.toml noise` at
   commit 82a415d with the preamplifier extracted.

Outputs unequal
   The band capacitor's single bottom plate sat on outn, so outn carried 3.7 fF more than
   outp. The anti-parallel halves bring it to 1.9 fF, which is left by the logic row's outn
   tracks across the centre devices and the cm trunk.

latp and latn on different tracks
   The two links from the storage capacitors to the store switches ran at different heights
   and read 11.6 and 12.4 fF. They share the same tracks now and read 11.7 fF each, and each
   couples about 0.1 fF to store and to store_b. No store, store_b, eq, dec or equalize_b
   wire passes over either storage capacitor.

cm beside equalize_b
   The equalize_b link ran beside the cm trunk (1.4 fF). It was moved, and 0.62 fF is left.

Dummy resistors shorted to the bank
   A sign error drew the tie of the bank's dummy strips across the whole bank, joining the
   dummies to every strip. Notch errors in DRC showed it, and the coordinate was corrected.

Spacing and area at the devices
   The input pair's gate via sat 0.115 um from its drain strip and was moved up the joined
   gate contacts. The lone spare gate contacts of the nf = 2 halves were under the metal1
   area and are joined by a bar. The logic row's generator well stood out below the drawn
   well and the drawn well was extended. The latp and latn links passed within 1.34 um of
   the dummy capacitors (capm.11), and the dummies were moved out. The left supply spines
   were left open because the rails ran only to the right, and the rails are now symmetric.

strongarm_latch layout
----------------------

Devices off by half a micron
   A Tcl integer division of W = 1 placed the back-end devices 0.5 um off, so gates touched
   drains on local interconnect and LVS found shorts. The division is in floating point.

Input pair twice its width
   The generator's w is the width of one finger, so W = 4 with nf = 2 drew 8 um. It is given
   2 um a finger.

Unequal drains of the input pair
   The two far cross-coupling contacts sat at different heights, and left_drain and
   right_drain differed by 23 aF. Both contacts sit at one height, and the decided_bar jog,
   which passed beside right_hit's input alone, has a mirror stub on the left. left_out and
   right_out read 3.86 and 3.84 fF, the drains 1.558 fF each, and inp and inn 1.057 fF each.

Notch at the nor
   A 0.05 um metal1 notch between the nor's decided_bar riser and its nmos drains failed
   met1.2 in both decks. The joining bar is wider.

Resolve bench without a decision at the default tolerance
   At ngspice's default reltol the resolve bench read 1000 ns, on the original schematic too,
   because a 0.1 mV step is under the solver's tolerance and the latch followed the kickback
   at the strobe edge. The latch's and the mirror's configurations run at reltol = 1e-4, as
   the channel's does.

bias_mirror layout
------------------

Half-width units
   Splitting the reference and the branch into W = 1 um halves would put the reference in the
   middle of a common-centroid row, but a W = 1 um unit mirrors into the preamplifier's
   W = 2 um tail units at 5.30 uA each at tt against 4.80 uA, about 10% more tail current, in
   a deck outside sign-off. Every unit stays W = 2 um, L = 1 um, in the order dummy, branch,
   reference, dummy, dummy, so the row has a first-order gradient error between the two units.

Drop resistor in three strips
   The vcasp drop is three 17.65 um strips in series. Their extra end contacts give about
   1.6% more drop at the high-resistance corner (vcasp 0.430 V against 0.434 V at ss, -40 C).

Spacing at the switches and rings
   Spare gate contacts were under the metal1 area and their pads were grown outwards. Stub
   ends came within 0.13 um of the switches' drain stripes and now start at the pad. A metal2
   notch where a via pad met a jog was removed by drawing horizontal metal2 as wide as the
   pads. Neighbouring guard-ring implants sat 0.35 um apart against 0.38 um, and the rings
   are 0.8 um apart.

Spacing at the sleep devices
   The metal1 riser from pd to the nor's lower gate pad ended 0.13 um from the nmos stripes,
   because a wire extends half its width past its end point. It now ends at the pad's lower
   edge. A 0.3 um metal3 wire into a 0.34 um via pad at the branch drain left a 0.28 um notch,
   so the branch's metal3 is as wide as the pads.

ticsense_core layout
--------------------

Implants between the control buffers
   The buffers of pd, strobe, store and eq were placed at a 2.5 um pitch, 0.2 um wider than
   a tap and a buf_2, so their hvtp, nsdm and psdm layers stood 0.2 um apart against 0.38 um.
   Each tap and buffer now abuts the next, at a 2.3 um pitch.

Plane beside the array's capacitors
   The grounded plane under top and hold was first drawn on metal3 within 0.6 um of the
   array's column and row of dummy capacitors, which failed capm.2b_a and capm.11. The plane
   now keeps more than 1.2 um from every bottom plate.

Metal3 area at the stacked vias
   A via2 under a via3 left a metal3 pad of 0.14 um2 against 0.24 um2 wherever a metal2 spine
   or stub went up to metal4 (m3.6). Such stacks carry a 0.5 um square of metal3.

LEF twice the cell's size
   FIXED_BBOX was set in internal units after the leaves' GDS had been read, which rescales
   Magic's grid, and the LEF came out 467 by 453 um. The property is not set, and every pin's
   wire ends on the cell's edge, so the LEF's size is the drawn extent.

Top's wire over its budget
   With 0.4 um metal4 over a metal3 plane, top's wire added 36.9 fF to the top plate (the
   core's extraction against the array's top and the preamplifier's inp), against 20 fF. The
   wires are 0.3 um wide, the plane is on metal1 and the pair's pitch is 3.5 um. Top's wire,
   including the stub to the sense_top pin, adds 19.5 fF, and hold's adds 17.7 fF, of which
   3.5 fF is the coupling between the two.

latp and latn of unequal length
   Cos sits 18.7 um either side of the preamplifier's axis and the latch stands east of it, so
   latn first ran 46 um further than latp and paired with it only from latp's pickup on. latp
   now doubles back on a track of its own to a turn 4.4 um west of the axis, so both come to
   79.8 um of metal3 and run side by side from the turn to the latch. A return track at
   96.4 um stood within 1.34 um of the Cos row (capm.11) and moved to 96.1 um. Their couplings
   to strobe and store match within 13 aF.

Codes one lower at ss and ff on the core
   The first CI run on the drawn core (commit 5bd4149) read 148, 364, 587 and 796 at ff where
   the model without its noise and the same channel before the core (commit bcf53ff) read one
   code more, and 386 and 485 at ss. code_error at ss rose from 0.79 to 1.13 LSB. The four ff
   cases were rerun from that run's decks with one change each. With the core's extra
   coupling of top and hold to the preamplifier's outputs, tail and folds set back to the
   blocks' own values the codes were unchanged. With 1.98 fF more on latp they returned to the
   model's. latn's track ran beside the array's grounded top row for its whole length, so
   latn carried 2.3 fF more to vss than latp, and the two Cos dividers then turned the
   preamplifier's common-mode swing between store and strobe into a differential step of
   about 0.2 LSB at ff. The pair is now twisted twice, latn crossing on metal2, so each track
   lies beside that row for part of its length, and a grounded metal4 strip over latp's
   return track makes up the rest. latp and latn come to 23.13 and 23.10 fF, with 11.75 and
   11.97 fF of it to the supplies and vref, and every ff code equals the model's again
   (`signoff sim signoff/ticsense.toml conversion --corner ff`, code error 0.723 LSB).

Leaf extractions beside the core's
   The plan drops the four leaves' layout keys from signoff/ticsense.toml once the core is
   listed, since the core's flat extraction holds them. The model's block runs (the weights
   .ac, the trip-point staircase, the noise deck and the hold .ac) and the noise bench each
   instantiate one block by name, outside the core, and the core's flat extraction gives no
   netlist of a block alone. The leaves therefore keep their layout keys, and the
   whole-channel decks instantiate only ticsense_core, so every whole-channel row is judged on
   the core's extraction. The noise bench leaves out top's 19.5 fF of wire, about 0.5% of the
   top plate at cap high.

sar_control and its flow
------------------------

Clock gates of strobe and eq not timed by the flow
   strobe and eq are the registered windows gated by the low clock phase. Synthesis builds
   them from a nor2b_1 and an a21o_1, and OpenSTA makes no clock-gating check on either cell,
   even with set_clock_gating_check on them. The flow's slack therefore says nothing about a
   glitch on these two outputs. Each is constrained as a generated clock on its port, and the
   window arrives 0.54 ns (fast) to 1.68 ns (slow) after the clock edge at the port, while the
   low phase that it gates starts 250 ns later. The eq gate's margin at the rising edge,
   estimated from arrival times at the fast corner, is about 0.1 ns.

rst_n released without a synchroniser
   rst_n went straight to the asynchronous clears of every flop, and the flow checked its
   recovery and removal against clk as if it were released in step with the clock. A release
   close to a rising edge could leave the frame counter and the phase flops in different
   cycles, so the benches released rst_n 148 ns before a rising edge. rst_n now sets a two-flop
   reset synchroniser, which clears every other flop at once and releases them on the second
   rising edge after rst_n rises. The channel bench releases rst_n at 0.1 us, so that the
   internal release falls on the 0.75 us edge and every frame stays where it was.

Clock tree balanced on the ungated clock
   With the stock CTS arguments the clock-gate cell was taken as a sink, and CTS balanced its
   two trees with about a dozen clkbuf_8 and clkbuf_16 buffers on clk. They toggle while
   parked, so the parked power read 5.04 uW and the active power 14.4 uW. CTS now builds a
   tree for gated_clk alone (-clk_nets gated_clk), and the clk port drives the gate and the two
   enable flops directly (0.213 uW parked).

Gated clock renamed by synthesis
   Once the decimator took gated_clk through a port, flattening named the gate's output net
   after the port inside the decimator (averaging.clk), and CTS stopped with CTS-0056 because
   -clk_nets found no gated_clk. The net carries a keep attribute, which makes synthesis keep
   its own name.

done held high through the park
   The first clock gate closed on the edge that parks the counter, so the edge that lowers
   done never came and done stayed high for the whole park (3164 logic bench failures). The
   gate's enable keeps done, so the gate passes that edge, and ready falls on it as well.

test_mode change made while parked not taken at the wake
   With the gate opened from the taken enable, the test_mode synchroniser on the gated clock
   saw no edge between the park and the wake, and the first frame after the wake converted
   with the mode from before the park (10 failures of the wake cases). The gate now opens from
   the enable synchroniser's first flop, and the park is left on the gated edge after a wake
   flop sees the taken enable high, the fourth rising edge after enable rises. Leaving on the
   edge where the gate opens would have taken a stale mode, so the wake flop stays.

Standby bench without figures after the later wake
   With the park left one edge later, the first done after the wake rose at 60.25 us, after
   the standby deck's stop, and the deck printed no standby or wake-up figure. The deck now
   stops 22 us after enable rises and takes the wake's done from 20.5 to 21.7 us after it.

Wide co-simulation port
   With the decimator's outputs the co-simulation wrapper packed 46 bits into one output port,
   and ngspice's Icarus interface carries at most 32 bits a port. A 4 us run slowed from 67 s
   to well over 200 s, and the first testmode run was stopped by its time limit at 30 minutes.
   The wrapper now has two output ports of 29 and 17 bits, in the order of the d_cosim nodes.

Wide registers clocked at every edge
   Over five frames at osr 1 the logic read 16.1 uW at commit e341082, against the 10 uW of
   logic_active_power. The flops took 7.65 uW, mostly at their clock pins, and
   the clock tree 7.21 uW, while most flops load on only a few edges of a frame. Each group of wide registers
   now has its own kit clock gate on gated_clk, open for exactly the edges on which the group
   loads.

   ============ ========= ========================================= ===========================
   gate         clock     open for                                  registers
   ============ ========= ========================================= ===========================
   clock_gate   clk       every edge outside a park, the edge after counter, phases, sleep,
                          the park and the edges of a wake          done, ready, mode, spoiled,
                                                                    synchronisers
   enable_gate  clk       every edge, except while parked with the  enable_meta, sync_enable
                          pin and both enable flops low
   search_gate  gated_clk edges 3 to 15                             sar
   code_gate    gated_clk edge 14                                   code
   average_gate gated_clk edges 14 and 15, and the leaving edge     taken, count, sum, result
   ============ ========= ========================================= ===========================

Clock trees of clkbuf_16 buffers
   With the wide registers gated (commit bccbc56) the flow read 10.3 uW. CTS had built every
   tree from clkbuf_16 buffers, and the nine on gated_clk drew about 0.45 uW each, more than
   the 30 flops that they drive. The trees are now built from clkbuf_2 and clkbuf_4, and the
   logic reads 7.24 uW, of which the clock network is 2.68 uW (commit 7a21aae).

Enable flops clocked while parked
   While parked with clk running, the two enable flops and the clock gate drew 0.214 uW at
   commit e341082, against the 0.15 uW of logic_parked_power. The enable flops are
   now clocked through their own gate, which the enable pin itself opens, so only the two
   gates see clk during a park. They draw 0.103 uW of the parked 0.106 uW (commit bccbc56). A
   pin edge at a rising edge of clk can leave a runt pulse on enable_clk, which reaches only
   the two enable flops, and sync_enable then loads the steady 0 of enable_meta. The counter
   never reads the pin, and only the main gate clocks it.

   The figures of these three notes are from `signoff sim signoff/ticsense.toml flow`
   (tt library) at the commits named. At commit e489bd2 the flow reads 0 routing violations,
   39.76 ns of setup slack, 0.122 ns of hold slack, 7.24 uW over five frames and 0.106 uW
   parked.

Model
-----

Hold moved by the LSB plates
   The model compared top against a fixed trip point, while the preamplifier compares top
   against hold, which floats once reset opens. Block runs at tt on the netlists of commit
   1639e53 (array, preamplifier, latch and bias mirror, with the channel's control timing from
   sources and the search path forced) read hold against its stored level at every strobe. In
   the trip staircase hold followed top as 0.140 top - 1.6 uV (95.9 s of CPU), and two swings
   of the top plate through the injection capacitor to +56 and +20 mV, or -56 and -20 mV,
   before the staircase left hold 0.4 and 1.1 uV below that line (50.9 and 49.0 s). On the
   path of 831.4 fF (code 447, 94.1 s) hold fell below the line by 19, 34, 39, 42 and 44 uV
   at the trials of bits 4 to 0, one step for each LSB plate pulled low, and by the same
   within 1 uV at reltol = 1e-5 and with 1 uF on vbn, vbp and vcasp. In top-plate terms that
   is 0.16 LSB, the size and sign of the 0.1 to 0.3 LSB by which the transistor codes sat
   above the charge equation. The LSB plates reach hold through the bridge node (23.6 aF from
   bridge to hold in the extraction), and bits 3 and 4 also directly. An .ac of the array
   alone with hold driven, which the conversion bench runs beside the trip staircase (3.5 s
   of CPU at tt), gives 0.73, 1.45, 2.89, 9.99 and 16.44 aF for bits 0 to 4 and 558 fF on
   hold. With the preamplifier's 120.5 fF on hold it predicts 46.4 uV where the path run read
   44.3 uV. The model now subtracts hold's level from top's at every strobe. Hold's following
   of top by 14% stays inside the staircase's trip point, so the model's hold term reads
   about 14% small. With the term, the model without noise reads every transistor code at ss
   and ff in the conversion bench at commit c197df0, where it had read 364 against 365 at
   640.7 fF at ff. With its noise at seed 1 it reads within one code at every corner.

Preamplifier load missing from the top plate
   The model divided the plates' charge by the weights deck's top-plate total, which is the
   array alone. The noise deck measures the whole top plate at 1193 fF (3518.5 fF at tt), and
   the difference, 120.5 fF at tt, is the preamplifier's input. The model adds it to the top
   plate and to hold, so its noise and offset read in charge as they do on the transistors.

Test value on a transition at tt
   At 456.0 fF the transistor channel codes 71 and the model 72. In the conversion bench at
   tt (commit c197df0) the model sits 0.042 LSB above its transition into code 72 with the
   hold and preamplifier terms, and 0.004 LSB above it without them. The block run of that
   path kept bit 3 with top at 0.0228 mV and hold at -0.0051 mV, about 2 uV over the
   staircase's trip point at the comparator's input, so the blocks code 72 there as the model
   does. Near balance top itself sat about 4 uV (0.011 LSB) below the charge equation in that
   run, and the staircase knows the trip point only to 9.6 uV, half its 0.0192 mV step, which
   is 0.027 LSB at 456 fF. What moves the whole channel's bit 3 below its trip point is still
   open. The conversion bench prints each test value's distance from the model's nearest
   transition (model_transition_distance_N, in LSB, positive above the transition into its
   own code), so that a one-code difference can be read against it.

Trip point on a staircase level at ff
   The offset run steps the top plate through 0.02 mV levels near zero, and at ff the trip point
   falls within 1 uV of one. Its sign then depends on the run (+0.009 mV in sign-off and
   -0.011 mV in a run by hand), worth 0.03 LSB either way.

Offset of a preamplifier that has just woken
   With the frame sleep, the preamplifier stores its offset 1.25 us after its bias returns,
   not after a whole frame of bias. The trip-point run therefore starts asleep and lowers sleep
   1.0 us before reset opens, as a frame does, so the model's offset is that of a woken
   preamplifier. The noise deck is an .op and .noise, which sees only the settled bias; the
   frame_wakeup row holds the tail current within 1% of that bias 0.105 us after sleep falls
   at ss, long before the store, so the deck keeps sleep low.

Flow stopped under make test
   The first CI run stopped the flow at its floorplan: make found no rule for
   2_1_floorplan.sdc. make test starts the configurations with make -j2, and the flow's own
   make inherited that jobserver through MAKEFLAGS and raced a copy step that the stock flow
   runs serially. The flow bench drops the outer make's flags before it calls the flow.

Standby
-------

Series gate starved at ss, -40 C
   The ibias path was first opened by a lone nfet_01v8 with its gate at vdd. Its source sits
   at the mirror's 0.77 V at ss, -40 C, so it was barely on, and the bench's current source
   pushed the ibias pin to 2.14 V, above vdd, where no bias generator could follow. The gate
   is now an lvt transmission gate (nfet 2/0.15, pfet 2/0.35), which drops 29 mV there and
   4 mV at tt, and the mirror's vbn, vbp and vcasp are unchanged at tt.

Trapezoidal ringing in the wake-up current
   The current through the 0 V source in the preamplifier's vss lead alternated by about 0.7%
   from one time step to the next under trapezoidal integration. With a 1% band that put the
   last exit at 6.68 us at ss, -40 C, where the current had settled after 0.07 us. The wakeup
   deck integrates with gear, which gives a smooth current.

Preamplifier noise sizing
-------------------------

The noise estimate is thermal noise over the preamplifier's own band, so its input-referred
power goes as 1/(gm x time constant) whatever the load. The store-phase time constant (at most
60 ns at ss, -40 C) therefore fixes the closed sample, and only the input pair's gm can lower
both samples together. The tail has twelve reference units (60 uA), each fold seven (35 uA),
and the pair is W = 50 um, L = 0.4 um, nf = 4, the same 20 um2 as before at five times the
W/L, so that 30 uA stays near weak inversion. The band capacitor is 7.6 um square (120 fF at
tt), and two load units in series across the outputs halve the differential load.

Gain doubled with the pair current
   At the 315 kohm loads the doubled gm would double the gain, and the pair's offset stored
   on Cos would take twice its share of the output swing. Halving the loads to L = 140 um
   keeps the gain, but it also halves the common-mode sense resistance. In copies of the
   stability deck run outside sign-off, the margin without its lead capacitors rose to 65
   degrees at every corner, so its lead capacitors no longer had a purpose, and the stability bench's
   replica length would have had to follow. The loads stay at L = 280 um, and shunt_p and
   shunt_n (two more L = 280 um units in series, midpoint floating) set the differential
   gain. The common mode never sees them, so the loop keeps 70.3 to 71.3 degrees, and 58.1
   to 58.7 degrees without its lead capacitors.

Larger input pair lost to the bias noise
   A 40 um2 pair cut the flicker noise but not the total at ff. The pair's gate capacitance
   couples the tail node into the 0.5 pF hold node, which makes the tail current's noise
   differential, and the bias mirror's reference device rose from 5% of the output noise at
   20 um2 to 13% at 40 um2 (21% with W = 100 um, L = 0.4 um). At L = 1 um the pair also sat
   further from weak inversion. The pair keeps its 20 um2 at L = 0.4 um, which also keeps the
   offset and the top-plate load (88 fF of cgg at tt).

Clipped trial not cleared at ss, -40 C
   With the 120 fF band the open time constant is 43 ns at ss, and copies of the
   resolve deck read 1000 at both temperatures. After the -250 mV trial the outputs were
   still 0.78 V apart at the end of the equalize window, because equalize and
   equalize_decided are off at ss,
   -40 C: with the gate at 1.62 V and the source at 0.81 V, a W = 0.42 um nfet_01v8 passes
   13 nA at 0.5 V, and even a W = 2 um lvt device only 6 uA. The first design recovered only
   because its open time constant was 27 ns, and without a working equalize the band could
   not pass 6 um square (29 ns at ss, 0.291 fF at ff). equalize_pmos, a W = 4 um,
   L = 0.35 um lvt pmos across the outputs driven by a nor of eq and dec, brings the outputs
   within 24 mV by the end of the window, and resolve reads 152.8 ns at -40 C and 85 C.

Noise figures
   From `signoff sim signoff/ticsense.toml noise --corner tt` (and ss, ff), at commit 70914a3
   before the resize and at commit 78ea9b3 after it. The stability, resolve and power figures
   are from the same commands for those benches.

   ============================= ================== ==================
   figure                        before (tt/ss/ff)  after (tt/ss/ff)
   ============================= ================== ==================
   input_ff (fF)                 0.355/0.314/0.405  0.243/0.235/0.260
   vn_open_uv                    76.0/60.4/95.6     47.7/41.8/56.2
   vn_closed_uv                  60.1/49.3/74.2     44.4/39.2/52.1
   tau_open_ns                   21.8/26.6/17.3     35.4/42.8/28.2
   tau_closed_ns                 42.8/54.1/33.0     46.0/56.7/36.3
   gain                          52.6/63.8/42.4     51.3/60.9/40.9
   top_ff                        3648/3997/3336     3688/4039/3369
   phase_margin_deg              70.7/71.7/69.7     71.0/71.3/70.3
   ============================= ================== ==================

   Resolve at ss reads 152.9 ns at -40 C and 152.8 ns at 85 C before, 152.8 ns at both after.
   The supply current at tt reads 48.0 uA before and 76.5 uA after. The offset bench
   (`signoff sim signoff/ticsense.toml offset`, 30 samples at tt) reads a sigma of
   0.086 mV at commit 78ea9b3, against 0.088 mV in the CI run of commit ae4cdef.

vbe_source and its trim
-----------------------

Offset trim left 0.52 K at ss and ff
   The first trim added an offset that brought the corner's code_T at 27 C onto the typical
   curve. The sweeps of the drawn pnp read VBE at 27 C 4.2 mV above tt at ss and 4.8 mV below
   at ff, far more than the plan's figure of under 1 mV, and the shift grows in proportion to
   absolute temperature, so about a third of it was left at -40 C: 0.519 K at ss and 0.523 K
   at ff against 0.5 K. The trim now scales the code about the curve's tangent at 27 C
   extrapolated to 0 K, where such a shift vanishes, and the errors read 0.049, 0.073 and
   0.118 K at tt, ss and ff (`signoff run signoff/vbe_source.toml` at commit b2a885b).

