Design review
=============

The architecture was reviewed before any circuit was designed, by reading the plan against
the specification, and again later from the plan alone. Each finding below gives the case
that fails, how serious it is, the change made, and the testbench or run that covers it. No
limit of the specification was eased by any of the fixes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A NAND 2:1 stage whose select falls while both inputs are high pulses its output
       low. The divider then toggles once more, S inverts and every later sample moves by
       1 ns. Half of the Gray-code steps lower a select bit.
     - serious
     - Only the root 2:1 stage switches during a sweep, and rootsel loads ROOT on the
       falling edge of y while S is high, so the root switches while both of its inputs
       are low.
     - steps bench at every corner and in mismatch (a lost or extra edge reads as a step
       near 1000 ps), the root window margin it prints, and the locate bench
   * - 2
     - A select change at the leaves of an eight-level tree lands 300 to 750 ps after the
       edge over the corners, which crosses the gap in which the old and the new phase
       differ.
     - serious
     - Even phases feed one 8:1 half and odd phases the other. Every step moves between
       halves, so only the root switches, clocked from the tree's own output. The idle
       half's select changes while the root ignores it.
     - steps bench at every corner, root window margin
   * - 3
     - The select and trim outputs form a short path that neither the benches nor the
       flow saw: 0.93 ns at the slow corner before clock-tree delay, while the
       co-simulation delivered in 0.3 ns.
     - serious
     - ROOT is loaded on y falling, 1.4 ns after CKL. The logic's outputs reach the
       analog blocks after the full clock-to-output budget (1.0 ns for TRIM and CAL,
       1.2 ns for ROOT and the half selects) in every bench.
     - cal, locate and power benches; the flow's slack rows
   * - 4
     - Five trim bits cannot give both range and a residual under 4 mV with a plain
       binary search, because the step grows from 2.7 mV at slow_cold to 5.3 mV at
       slow_hot and the residual is one-sided.
     - serious
     - A half-step capacitor is switched in while CAL is high, so the search ends on the
       nearest code. The input pair runs at L of 0.5 um or more. Any step from 1.8 to 6 mV
       serves. CAL_SAT flags a code of 0 or 31.
     - cal bench at every corner over 8 mismatch samples; the logic's sequence check and
       its cocotb testbench around the model, with offsets beyond both ends of the range
   * - 5
     - Transmission-gate input switches barely conduct near 0.6 V at slow_cold, so the
       held sample at 0.6 V is about 20 mV off that at 0.2 V.
     - serious
     - th has two identical bootstrapped NMOS switches onto one hold capacitor, one from
       SW and one from VTH. CAL chooses which one is clocked.
     - hold bench at every corner, with 0.6 V right after 0.2 V
   * - 6
     - The sweep's wrap and unknown origin break the located shift: an edge at position
       29.5 moved by 250 ps reads 30 then 2, a crossing between 31 and 0 is never found,
       and the first sweep's stale decision reads as position 0.
     - serious
     - The 32 decisions of a sweep are evaluated as a circle, decisions from before the
       sweep are discarded, and a shift is taken modulo 32.
     - logic sequence check and cocotb testbench across the wrap in both directions;
       unit tests of the shift and of the model's search on both sides of the wrap; the
       model's predictions over full sweeps at every corner; locate bench
   * - 7
     - With SW at 1.0 V at fast_cold the boosted gate reaches 2.32 V, and the usual
       discharge device then sees 1.4 to 1.5 V from drain to source.
     - serious (silicon)
     - Every terminal pair in th stays within 1.65 V, gate to bulk excepted under an
       inverted channel.
     - hold bench figure stress_v, held by a row of the project's own
   * - 8
     - During calibration the VTH switch returns about 3.7 fC into VTH, which the SW path
       never sees. On 1 pF behind 1 kohm that is about 2.4 mV of trimmed-in error.
     - serious
     - VTH is decoupled on chip by at least 10 pF of MIM (vthcap), and the benches drive
       VTH through 1 kohm.
     - cal bench, residual measured on the SW path
   * - 9
     - The plan's own run times came to 31 minutes of CI on 8 cores before layout checks.
     - serious (aim)
     - Leaner benches and recounted budgets.
     - CPU time per run recorded in the README
   * - 10
     - The random step budget was not split between blocks, and kit-size multiplexer
       gates alone give about 5 ps of sigma.
     - minor
     - pi_core 3.5 ps and mux16 3 ps. The multiplexer's gates have about 2.5 times the
       kit's device area.
     - step_mismatch_yield row at both slow corners
   * - 11
     - A power bench of 60 ns would average start-up with the select held.
     - minor
     - Power is averaged over exactly one sweep between two TICK toggles.
     - power bench
   * - 12
     - The timing table assumed an 80 ps multiplexer, where eight NAND levels take about
       210 ps at typical.
     - minor
     - Timing redone from the kit's delays. The aperture delay is the same for every
       phase.
     - steps bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At the slow corners, with DEC at 900 ps times 1.45 and CKL at 1392 ps, DEC leads
       the logic's clock by 87 ps where 150 ps is needed. The co-simulated logic has no
       setup time, so no testbench would notice.
     - serious
     - The strobe CKC follows S by about 175 ps at typical, and the logic registers DEC
       directly. The case held in simulation: at slow_cold the comparator regenerates in
       weak inversion and DEC arrives 530 to 730 ps after the strobe, with about 515 ps
       available. This is still open and listed as pending.
     - cal bench figure dec_setup_ps, held by a row of the project's own at every corner
   * - 14
     - Comparator kickback lowers HOLD (250 fF) about 40 times more than VTH (10 pF). With
       the pedestal of the same sign, the systematic offset approaches the smallest trim
       range.
     - serious
     - The case held: the first comparator kicked HOLD by 54 mV. The input pair's channel
       now exists before the strobe, which leaves 5.5 mV at the decision and none 300 ps
       later, and the trim range is centred on the remaining systematic offset.
     - kick bench; cal bench figure offset_untrimmed_mv at every corner over 8 samples;
       trim bench step size
   * - 15
     - A reset in mid-sweep returns the position to 0 without resetting the divider, so
       the origin of EDGE can move by 1 ns. A restarted sweep that returned to 0 would
       jump the multiplexer by several steps and could add or lose a y edge.
     - serious
     - When SWEEP falls the position is kept and the next sweep starts from it, so the
       multiplexer only ever moves one step. EDGE readings from before and after a reset
       are not comparable, as the datasheet states at the pin.
     - logic sequence check (sweep stopped and restarted, one step at a time); locate
       bench pauses the sweep between its two readings
   * - 16
     - No block held the 10 pF that VTH depends on, so the user could leave it out and
       the calibration would then trim in an error that the SW path does not have.
     - serious
     - The capacitor is a leaf of the IP (vthcap) and every bench includes it.
     - cal and hold benches

Review of the first whole circuit
---------------------------------

The first whole circuit (schematic) was read as netlists together with the steps, cal and
locate waveforms of a whole CI run at every corner, and the reworked timing plan was then
read once more. Entries 17 to 22 below are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The root load was timed by S, not by y. From the selected half's rise, S came at
       510 ps (typ) and 740 to 840 ps (slow_hot), while the halves were high for only
       400 to 415 and 330 to 450 ps, so the load clock (y low and S high) fired on S. At
       slow_hot the root then switched after the earlier half had risen again, and every
       second step lost an edge (steps of 1058 to 1089 ps).
     - serious
     - rootsel loads on the falling y, qualified by a lightly loaded divider node Q that
       settles at least 60 ps before y falls. The halves stay high for at least 45 % of
       the period.
     - root_window row and the steps rows at every corner and in mismatch; the steps
       bench prints Q's margin and the halves' high time; crossed corners (make crossed)
   * - 18
     - At slow_cold the half select left the logic 0.8 ns after CKL and took about 0.9 ns
       through a level-1 change of its half, so it landed 0.26 ns after the other half had
       risen again. Loading the root on y instead of S alone would have switched it 0.4
       to 0.5 ns before that landing.
     - serious
     - The logic issues each half's next select one strobe early, with the ROOT that takes
       the root off that half, and mux16 takes it into the half on the rising y that ends
       the load pulse. Every logic output has a budget of 1.0 ns.
     - steps bench at every corner, which prints the select's settling margin; the logic's
       sequence check, which fails a select taken into a half that the root is not
       leaving; the flow's slack rows
   * - 19
     - At ss, -40 C and 1.08 V the latch regenerates at about 83 ps per e-fold, and DEC
       came 530 to 730 ps after the strobe, 431 ps (slow_cold) and 486 ps (slow_hot) after
       the rising CKL that read it. Calibration converged only because neighbouring
       strobes repeat a decision.
     - serious
     - DEC is captured on the falling CKL. Each trim bit skips the read after its trial
       code is set, so no vote is stale, and DONE rises 27 strobes after reset release.
     - dec_setup row at every corner, measured against the capturing edge; cal_done; the
       logic's sequence check with one vote in three flipped at codes 19 and 7
   * - 20
     - The interpolator's steps repeated with a period of four, 54.2, 61.1, 71.0 and
       63.5 ps at typ and up to 75.8 ps at fast_cold, 1.7 ps inside the 15 ps limit before
       any layout parasitics.
     - serious
     - Stage 1's mixed phases are centred against its pass-through phases by sizing.
     - steps rows at every corner; pi_phases bench (make rings)
   * - 21
     - The CPU budgets were below the plan's own simulation rate, and CI may run on two
       cores: with the model, the flow, the layout checks and four faults the run would
       take about 19,000 CPU seconds, 160 minutes on two cores.
     - serious
     - A ceiling of 14,000 CPU seconds for a whole CI run, reached with a 20 ps step
       limit, shorter settling, no VTH recovery wait, and comparison benches moved out of
       CI into make targets whose results are recorded.
     - CPU time of the whole CI run and of each bench, recorded in the README; .ci/run
       prints the run's CPU time
   * - 22
     - During calibration about 30 uA flowed out of VTH into the VTH switch's bootstrap,
       which sagged VTH about 30 mV behind 1 kohm and recovered about 50 ns after DONE.
     - minor
     - No clean way was found to draw less. The VTH source must have 200 ohm or less, at
       which the pin is back within 0.5 mV of its source 6 to 8 ns after DONE, and the
       README states it at the pin.
     - cal bench, driven through 200 ohm with no recovery wait, at every corner over 8
       samples; locate and power benches drive VTH through 200 ohm too

Review of the drawn core
------------------------

The circuit with pi_core drawn and extracted was read as netlists, together with the
steps, cal, hold and locate logs and waveforms of a whole CI run at every corner. It was
also run on cases that the project had not used: a second set of 40 mismatch draws at
slow_cold, and five other edge positions and shifts in the locate bench at slow_cold.
Entries 23 to 25 below are its findings. None of them changes the plan for the parts of the
specification that were still to be built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The mismatch yield at slow_cold has no margin. 38 of 40 samples keep every step
       within 25 ps on the project's fixed seeds and 38 of 40 on a second draw, with a
       worst step error of 16.6 and 16.7 ps on average and a sigma of 3.9 and 3.6 ps. At
       about 5 % failing samples another set of 40 draws misses the row about one time in
       three. mux16 gives 6 to 7 ps of sigma against its 3 ps budget.
     - serious
     - Once the specification is complete, a mux16 with fewer gate levels on the data
       path and larger data devices, drawn with the matching that it needs, and the
       period-four pattern cut further. Until then the yield on another draw is recorded.
     - step_mismatch_yield row at both slow corners on the fixed seeds; `make
       mismatch-seed` on another seed, whose run is recorded in the README
   * - 24
     - The CPU ceiling was a fixed number on a machine whose speed varies. The same commit
       took 10,265 CPU seconds in one run and 19,650 in another, so a ceiling of 14,000
       fails on noise.
     - serious
     - CPU budgets are shares of the steps testbench's CPU time in the same run. The
       model, the logic's bench, the flow and the last two faults take a fifth of it at
       most.
     - each testbench's CPU time per run and the whole run's CPU and wall time, recorded
       in the README from one run
   * - 25
     - Figures made with pi_core extracted were labelled as schematic figures.
     - minor
     - Every figure says whether it comes from the model, the schematic, or the
       schematic with pi_core extracted.
     - README and datasheet

Review of the completed specification
-------------------------------------

The landing that completed the model, the logic's testbench and flow, total power, the last
two faults and the datasheet was read as netlists and logs, and its whole CI run was
repeated on a clean clone. The logic's power estimate was checked on one kit flip-flop with
only its clock toggling: OpenSTA reports 26.8 uW at 500 MHz, where the Liberty group for
that state gives about 10.5 uW, so the printed share is an upper bound by about 1 mW, as the
README says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The specification's first row asks for every step through the extracted
       interpolator and multiplexer, but mux16 is simulated from its schematic with a flat
       6 fF on each phase wire. The routing that sorts the even phases from the odd ones,
       whose skew adds to one parity of steps, is in no figure.
     - serious
     - mux16 is redesigned for matching, drawn against pi_core with the phase wires inside
       the two drawings, and extracted.
     - the steps rows at every corner with both blocks extracted, and mux16's own
       adjacent-input row. Neither exists yet, because mux16 is not drawn.
   * - 27
     - pi_core's extraction added an even/odd skew to the whole path. With pi_core
       extracted the steps at typ alternate between 57.6 and 60.7 ps from an even phase to
       an odd one and 65.5 to 66.5 ps from odd to even, about 3.5 ps of skew between the
       halves, a quarter of the 15 ps limit. The schematic has none (its pattern repeats
       every four steps), and the whole circuit on the model's ramp shows the same
       alternation. The skew comes from pi_core's drawn wiring, whose outputs leave from
       inside its two stage 2 rows.
     - serious
     - pi_core's output channel brings every phase to one edge on equal wires, and mux16's
       adjacent-input row (2 ps) holds the halves together.
     - the steps rows at typ and every corner with both blocks extracted, and mux16's own
       row. Not run yet, because neither the output channel nor the drawn mux16 exists.

Review of the mux16 redesign plan
---------------------------------

The plan for a new mux16 and its layout was reviewed by reading it against the sample
period's timing rules, the measured split of the random step error and the pi_core layout.
Each finding changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A wide static combining gate cannot match its inputs. In an eight-input gate each
       phase sits at a different height of an eight-high stack, and the bottom input's
       edge must also charge the seven nodes above it, 1.4 to 2.3 times the top input's
       charge for 2 to 6 fF a node. That is 12 to 38 ps of spread on a 30 ps edge at
       fast_cold.
     - serious
     - Every phase enters every gate in the same position, for example as eight identical
       gated branches onto one node (the phase's device at the rail, the select's device
       next to the node), then a buffer.
     - `make mux16-delays` on the schematic at every corner; mux16's adjacent-input row
       and the steps rows once mux16 is drawn
   * - 29
     - The 5 ps spread allowed between inputs was larger than the smallest step's margin.
       The smallest step is 51.9 ps at fast_cold against 47.5 ps, 4.4 ps of margin, and an
       even/odd skew of 5 ps from the phase crossing adds to one parity of steps, which
       takes that step to 46.9 ps.
     - serious
     - mux16 is held to a delay difference of at most 2 ps between adjacent inputs at
       every corner, with the crossing's wire lengths and crossing counts equal for every
       phase.
     - `make mux16-delays` on the schematic; mux16's own row and step_min at fast_cold
       once mux16 is drawn
   * - 30
     - pi_core has no edge for mux16 to abut. Its outputs sit inside its two stage 2
       rows, about 23 um apart, under the stage 1 tracks, so the wires from them to any
       edge lie inside pi_core's outline and neither drawing would hold them.
     - serious
     - pi_core gains a drawn output channel that brings its outputs to one edge in order,
       on equal and shielded wires, and its own row is rerun. mux16 abuts that edge.
     - pi_core.toml's rows and mux16's own row, with the steps rows on both extracted
       blocks. Not built yet.
   * - 31
     - The 3 ps random budget for mux16 did not close. At the old tree's areas each gate
       level adds about 4.5 ps squared, four levels give 4.2 ps at slow_cold and 4.9 ps at
       slow_hot, and the root stage alone takes the whole 3 ps. sampclk's 1.5 ps was in no
       budget.
     - serious
     - About 2.5 times the old gate area in every level, the root stage included, and
       pi_core's output inverters sized for the larger load. sampclk's 1.5 ps is added to
       the budget, 4.9 ps in all.
     - `make mux16-mismatch` (steps testbench at slow_cold, 20 samples, mismatch in
       mux16 alone), and the yield row at both slow corners with `make mismatch-seed` on
       a second seed. The old mux16 gives 7.27 ps (see the README); the first candidate
       is in the design notes.
   * - 32
     - The redesign would not pay for its extraction's CPU time. A one-hot half with its
       decoder has about 96 devices against the tree's 98, and extraction adds dummies. A
       quarter more on the steps testbench would take the recorded run from 11,639 to
       about 13,400 CPU seconds, about 32 minutes on 8 cores.
     - serious (aim)
     - A steps run with both blocks extracted may take at most a quarter longer than the
       same run with mux16's schematic on the same machine, and the whole run's time is
       recorded. Past 30 minutes on 8 cores the README names the testbenches that took it
       there.
     - steps testbench time per run, schematic against extracted mux16. Not run yet.
   * - 33
     - The select margin would read too high behind a decoder. The steps testbench times a
       select at the register bits, which a decoder behind them delays before the data
       path sees it (275 ps of margin at slow_hot with the tree).
     - minor
     - The margin is timed from the last select line that the data path sees.
     - the steps testbench's select margin at the slow corners, once a decoded mux16 is in
       the circuit

Review of the first mux16 candidate
-----------------------------------

The first one-hot candidate (design notes, "mux16 redesign for matching") was read against
the sample period's timing rules and the budgets before it was taken into the circuit,
together with its nominal steps runs and its mismatch decks. Its findings kept it out of
the circuit. Each fix below is for the next candidate, and none is covered by a run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - At slow_cold the root switches 62 ps before the window closes, measured at root.
       The leaving half's NMOS select is two inverters after root, so the data path sees
       the switch well inside 60 ps of the close. The tree had 124 ps there.
     - serious
     - Time the window on the NMOS select lines that the data path sees (the close on the
       leaving half's line, the open on the entering half's), keep root off every select
       gate, and size the select drivers until both ends keep 60 ps at slow_cold,
       slow_hot and fast_cold in mismatch.
     - root_window at every corner, timed on the select lines, once the next candidate is
       in the circuit
   * - 35
     - The random step error is 4.62 ps sigma at slow_cold (`make mux16-mismatch`), and
       the path from a phase to y has 4.0 ps of sigma in a deck of mux16 alone (12
       samples), against 3 ps for the step. The half buffer and the root branches
       alone give about 3.1 ps, so better branches alone cannot reach the budget. The
       sampled edge spends about 340 ps in two slow stages, because x carries eight
       branches' select drains.
     - serious
     - A faster x (shared select drains, a smaller PMOS side, the half buffer's threshold
       back toward mid-supply), 0.16 to 0.2 um for the select NMOS and the half buffer's
       NMOS, several times the area in the two half buffers and root branches.
     - `make mux16-mismatch`, and the yield row at both slow corners
   * - 36
     - The two root branches' selects were driven unequally (root, held only by rootsel's
       keeper, on the even PMOS select), which made even inputs 2.3 ps slower than odd ones
       at slow_cold in the whole circuit and 3 ps in `make mux16-delays`.
     - serious
     - Two identical inverter pairs drive the four root selects, the PMOS select from the
       first inverter and the NMOS select from the second. In `make mux16-delays` at
       slow_cold the largest adjacent difference fell to 0.4 ps, in a version whose even
       pair has an inverter of its own in front.
     - `make mux16-delays` at every corner, and mux16's adjacent-input row once drawn
   * - 37
     - pi_core's output inverters still drive each phase at 4 and 2 um, while the branch
       puts about 2.1 um2 of gate on each phase against 0.6 um2. The extra charge is
       estimated at about 0.55 mW at typ, over the 0.41 mW left under the total power
       limit, and the smallest and largest steps at both cold corners come within 2.4 to
       3.0 ps of the 15 ps limit on the schematic.
     - serious
     - Cut the phase load first (the data PMOS serves only the unsampled edge), then size
       pi_core's output inverters for what remains and rerun pi_core's row, the power
       testbench and the steps rows.
     - pi_core.toml, the power row and the steps rows
   * - 38
     - A reset in mid-sweep sets the selects to code 0 at once, and at the next load the
       root can stay on the even half while its select moves to code 0, so branches with
       different phases drive x together and y's high time is cut short. The tree has the
       same sequence.
     - minor
     - casweep_ctrl changes a half's select only with a load that takes the root off that
       half, and the logic testbench gains a reset in mid-sweep with the root on the even
       half and its code not 0.
     - the logic testbench, once the case is added

Review of the crossed corners
-----------------------------

Entry 39 came from a run at a crossing of the ranges that the locked corners leave out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - At ff, 1.32 V and 125 C the steps ran 46.9 to 78.6 ps, because mixers led by a
       stage 1 mixed phase came 15 ps late.
     - minor
     - Narrower fighting devices in the mixers
     - pi_phases at ff_hot_high, `make crossed`
