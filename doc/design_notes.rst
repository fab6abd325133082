Design notes
============

Each note records a design failure met while the circuit was built, its cause and the
fix. Figures name the bench and corner that gave them.

Multiplexer pulse width collapsed at slow_cold
----------------------------------------------

In the first multiplexer the symmetric output NAND of each 2:1 stage had half-width
pull-down stacks. Its falling edge was about twice as slow as its rising edge, so every
stage widened the high pulse. At slow_cold the even half's output stayed high from the
second step on, and the steps bench saw no further sample-clock edges. Each half stack
now has the full width of a plain NAND's stack, so both edges of every stage are balanced.

Root selector switched at the end of its window
-----------------------------------------------

The root must switch while both halves are low. With the first divider, y to S took
211 ps and the logic clock followed S by another 58 ps. The half select then settled
only about 110 ps before the root switched, and the root itself switched 43 ps before
the new phase rose (steps bench, typ). The fixes were:

- a true single-phase divider flop, with S taken through two stages so that the logic
  clock rises on the divider's fast edge, about 75 ps after y at typical,
- a clock-to-output budget of 1.0 ns for every logic output, including ROOT and the
  half selects, which the flow must meet,
- the divider's clock buffer moved out of the multiplexer, so that the root selector
  is clocked by the root stage directly, with wider devices in its load-clock gate
  and output.

Root selector and slow_cold
---------------------------

Clocking the root selector with the logic clock instead of S moved the root switch
earlier by one stage. At typical the root then switched before the new half's select had
settled, and two of the 16 steps read 0.5 and 117 ps (steps bench, typ). The selector is
gated by S again. The half selects and ROOT now have a clock-to-output budget of 0.8 ns,
which gave a least window margin of 235 ps at typical (steps bench, typ).

At slow_cold the steps bench still loses an edge on 2 of every 4 steps. S rises about
520 ps after y there, later than y falls, because y is high for only about 340 ps. The
root selector is then clocked by the late S instead of the falling y, and the root switches
after the new phase has risen. Both causes, the phase duty cycle at the slow corner and
the delay from y to S through the divider and its 50 fF load, are mended as described
under "Sample clock at the slow corners".

Phase interpolator
------------------

- Rings that were too strong (0.3 to 1 kohm with 1 um mixers) averaged stage 1 so hard
  that it swung only 0.24 to 0.7 V and ph0 stopped toggling. Ring resistance must be
  comparable to the mixers' output resistance.
- Weak input buffers set the stage 1 slew well at typical (3.5 to 5 ps of step error),
  but the 250 ps input spacing is fixed while inverter edges change about twice over the
  corners. At the slow corners the input swing became incomplete and stage 2 stopped
  switching. A strong buffer with a series rppd resistor now sets the slew from a
  resistance and a gate capacitance, which change little over the corners.
- The RC input edges are exponential, so the interpolated stage 1 nodes cross late
  (mid2 by about 19 ps at typical). Stage 2 and the rings halve this, which leaves steps
  of 53 to 72 ps at typical on pi_core alone. Ring values from 0.5 to 8 kohm, input
  rings and size optimisation did not remove it.
- Stage 1 settles with a time constant of about 2 ns at slow_cold, so the steps bench
  times steps only from 12.5 ns on.

Track-and-hold
--------------

- Any NMOS whose drain met the boosted gate saw 2.3 V from drain to bulk at fast_cold.
  These devices now sit in the kit's isolated p-well, tied to the bottom plate.
- Pulling the gate to ground while the top plate stayed high put about 2.3 V across the
  top-plate devices. The gate is now pulled onto the bottom plate by a kicked control
  node, and the same kick releases the bottom plate, so the gate follows it down.
- Releasing the bottom plate late left the switch on at the strobe, and the hold bench
  read a node that was still tracking. The release now comes with the kick.
- A cascode gated at the supply could not lift the control node above vdd less a
  threshold at high inputs. A weak gate-driven follower was added.
- At slow_cold the kick alone could not overcome the latch device, so the switch never
  closed. A cascoded pull-down of the control node to the bottom plate during track was
  added.
- The gate discharge pushes charge into the input. A 50 ohm rppd in front of the VTH
  switch gives the VTH path the same disturbance as SW, so calibration removes it.
- During calibration the VTH switch's bootstrap draws about 30 uA from VTH, which sags
  by about 30 mV behind the 1 kohm of the testbench (cal bench, typ). Both comparator
  inputs see the sag, so calibration still sees only the comparator and switch offsets,
  but VTH takes about 50 ns after DONE to recover. The cal bench measures the residual
  only after that recovery. The sag is 100 times the disturbance that the design review
  expected. "Decision capture and calibration" gives the source resistance that now holds.

Comparator
----------

- The first StrongARM had a clocked tail. The input pair's channel formed when the
  strobe rose and pulled about 54 mV from HOLD against 1.2 mV from VTH, a systematic
  offset of 42 to 49 mV at typical and fast_cold. The pair's sources now go straight to
  ground and the clocked switches sit above the drains, so the channel already exists
  before the strobe. The kick is now 5.5 mV at the decision and about 0 mV 300 ps later
  (kick bench, typ).
- The SR latch loaded the latch nodes differently in its two states and gave 9 mV of
  hysteresis. Output inverters now isolate the latch nodes.
- A complementary trim bank gave upper-half steps 1.8 times the lower ones. It is now a
  single-sided bank against a reference bank.
- With the reference at code 16, code 0 reached only -11 mV at slow_cold. The reference
  bank now sits at code 22, so code 16 lands on the front end's systematic offset (the
  switch pedestal of about -12 mV) and the search is centred on it.
- A dummy neutraliser on the comparator input varied by 20 mV over the corners and was
  not kept.
- At ss, -40 C and 1.08 V the thresholds add to more than the supply, so the latch
  regenerates in weak inversion, about 83 ps per e-fold against 30 ps at typical. DEC
  then arrives 530 to 730 ps after the strobe, while the strobe leads the logic clock by
  only about 515 ps. The strobe cannot come much earlier, because the switch opens 200 ps
  after S there, so DEC is now captured on the falling CKL ("Decision capture and
  calibration").

Logic
-----

- edge is a SystemVerilog keyword, so the RTL port is edge_position; the SPICE pins stay
  edge0 to edge4.
- A first sweep search with a 32-bit map and a priority encoder came to 395 cells. It now
  walks the decisions in position order and closes the circle one edge after the last.
- DEC passed up to 5 gates before a flip-flop. The search registers DEC directly, and
  calibration works out ahead of time what the two stored votes settle, so DEC only
  selects the trial bit when they differ.
- With a co-simulation delay of 1 ps, ngspice sometimes stepped back behind an output
  that Icarus had already made ("time reversal in Icarus Shim VPI"), which voids a run.
  d_cosim now holds 100 ps of each output's delay, more than the 10 ps step limit.
- ngspice runs only one Icarus instance per process, so the steps driver and the
  logic cannot share a testbench.

Testbenches
-----------

- The logic's outputs sit at mid-supply while the supply ramps, so every status pin
  crosses the threshold at 0.8 and 1.0 ns. The locate testbench took these crossings for
  two TICK toggles and read EDGE 0 twice. TICK edges are now taken only after 5 ns.
- The first decision-setup figure took each DEC change against the next rising CKL. A
  decision that settled just after its CKL then counted against the following one, 2 ns
  later, and slow_cold read 1569 ps where the logic had in fact missed the decision. Each
  change is now paired with the first CKL after the strobe that made it, which gives
  -431 ps at slow_cold.
- A stepped sweep lasts 32 periods of 2.0625 ns, not 2 ns, so the 192 ns power run ended
  just before the second TICK. The run now lasts 200 ns.
- A steps run that lost a multiplexer edge fitted fewer than 16 steps and gave no figure.
  The steps that fit are now judged, each lost edge as a step near 1000 ps.
- The steps testbench took its 17 edges from a fixed 12.5 ns. In the slow_cold mismatch
  sample whose sampling clock started 7 ns late, the first of them still had the
  position held in reset, which read as a step of -0.3 ps (62.8 ps off, whole CI run at
  commit e1aefcb), and the sweep ran out of edges. The sweep now starts at the first period
  that is longer than 2 ns by over 10 ps, and that sample's steps are within 22.0 ps.
- Icarus sees no falling edge on a d_cosim input that starts low, so the steps driver's
  position stayed unknown and its bridges held the selects at mid-supply until a clock
  edge came. The driver now gets a power-on reset pulse.

Sample clock at the slow corners
--------------------------------

- The load clock of the root selector was (y low and S high), and S came 740 to 840 ps
  after the selected half at slow_hot, so the root switched after the other half had risen
  again and every second step lost an edge. The root selector now loads on the falling y,
  qualified by the divider node Q, which sampclk gives out lightly loaded. S is never the
  qualifier.
- The halves and y were high for only a third of the period. The output NAND of each 2:1
  stage fell through two parallel stacks faster than its single PMOS rose, and the first
  NAND's stack was narrow, so each stage lost about 70 ps of high time at slow_hot and the
  root stage a further 130 ps. The first NAND's NMOS is now 1.5 um, the output NAND's PMOS
  2.0 um, and the root stage is wider with a stronger inverter for the root's complement.
  The halves are high for 48.7 to 54.4 % of the period (steps bench, four corners).
- The first select register in mux16 was clocked by y through a stacked 1.2/0.6 um clocked
  inverter and an inverter, which took about 500 ps into four NAND gates at slow_hot, so
  the select settled one period late. The slave is now open while the load pulse is low,
  two clocked inverters drive both select lines at once, and the masters open two buffer
  stages after the slaves close.
- From the falling y to the root switch took 560 ps at slow_hot. The output stage of the
  root selector now drives the root directly, its PMOS clock comes from a NAND of y's
  complement and Q in parallel with the load gate, and its master is clocked from a
  delayed copy of the load pulse. The delay is now 231 ps at slow_hot.
- With pi_core drawn and extracted, its phases are high for about 57 % of the period at
  slow_cold, so the window in which both halves are low closes early there, and the root,
  whose rising edge took 235 ps from the falling y against 179 ps for its falling edge,
  switched only 33 ps before the window closed (steps bench, slow_cold). Making the rising
  edge as fast as the falling one moved the root too early at fast_cold (60 ps after the
  window opened). gb's inverter and the output stage are now sized between the two, which
  leaves 74 ps at slow_cold and 63 ps at fast_cold.
- One mismatch sample at slow_cold never started: with y not yet toggling, Q sat at
  mid-supply, the root keeper's clock came from Q, so the root floated and y never started.
  The keeper is now clocked from the load pulse and its complement.
- Even so, the sampling clock took until 9.7 ns to start in the nominal slow_cold run and
  until 13.7 ns in one slow_cold mismatch sample (clocks from 3 ns). y stays low until
  rootsel has a defined root, rootsel needs a defined Q, and Q floats while y is low, so
  Q, the load pulse and the root drifted at mid-supply for several nanoseconds. A weak
  keeper, clocked by y, now closes a latch on Q with the divider's first stage while y is
  low. The sweep then started between 7.4 and 9.3 ns at the four corners (steps bench,
  clocks from 1.5 ns), and no step or margin moved by more than 0.5 ps apart from Q's
  margin, which grew by 10 to 25 ps. With the steps driver's position released straight
  from its power-on pulse instead of through a two-stage synchroniser, the sweep starts
  between 7.3 and 7.9 ns and every figure stays within 0.1 ps.

Decision capture and calibration
--------------------------------

- DEC settled after the rising CKL that read it at slow_hot, so calibration ended one
  code low and left -5.23 mV (cal bench, slow_hot, with the earlier logic). DEC is now
  captured on the falling CKL and each trim bit skips the read after its trial code is set,
  which leaves -1.83 mV there.
- The half-step capacitor was worth only 0.31 of a trim step, because the switch node's
  own capacitance weighs more against a chain of ten units, so the search rounded down
  instead of to the nearest code. Eight slightly larger units now give 0.48 to 0.49 of a
  step (decision bench, typ and slow_hot).
- The trim bench read DEC at the rising CKL, which at slow_cold caught unsettled decisions
  and moved the code 16 trip point by about 20 mV. It now reads at the falling CKL.
- The SW switch idles through calibration, so its first sample after DONE only settles the
  bootstrap. It is left out of the residual, as the first samples after power-up are.
- Calibration draws about 37 uA from VTH, and through 1 kohm the pin sagged about 30 mV
  and took 50 ns to recover. No clean way to draw less was found. The VTH source must have
  200 ohm or less, which leaves the pin 6 to 8 mV low at DONE and within 0.5 mV of its
  source 6 to 8 ns later. The cal bench drives VTH through 200 ohm with no recovery wait.

Operating point and run time
----------------------------

- Every bench's operating point fell back to ngspice's transient solution. The nodes
  between the series MIM capacitors of the trim banks have no DC path, on silicon as in
  the netlist, so the matrix is singular. Each bench now starts them at 0 V with .ic, as
  the unpowered chip leaves them.
- With VTH behind a source resistance, Newton settled the boosted nodes of th on a false
  point, with a bottom plate at -0.94 V that pulled VTH down to 0.19 V. Those nodes also
  start at 0 V through .ic. The circuit is unchanged. The hold testbench at slow_cold and
  one slow_cold mismatch sample of the steps testbench still fell back (whole CI run at
  commit 69a1c3f). Both converge directly once the hold capacitor also starts at 0 V,
  as it sits between switches that are off at zero supply (both runs repeated alone).
- ngspice lowers trtol to 1 in any deck with XSPICE devices, which nearly tripled the time
  points of the cal bench. `set xtrtol=5` there moved its offsets by less than 0.02 mV.
- Against a converged steps run at slow_cold (trapezoidal rule at a 5 ps step limit, which
  gear at 2 ps matched within 0.12 ps), gear at 10 ps put steps up to 2.8 ps off, most on
  either side of the stage 1 mixed phases. The trapezoidal rule at 10 ps is within 0.7 ps,
  so the steps bench uses it.
- The steps bench's cost, measured on the nominal slow_cold deck of the CI run at commit
  d7b4142 (pi_core extracted), one ngspice run alone or beside three others: every Newton
  iteration evaluates 697 PSP transistors (mux16 343, pi_core 170, the steps driver's
  buffers 28) in 4.0 to 4.6 ms, depending on how many runs share the machine, and a 42 ns
  run took 5,416 time points and 19,938 iterations. Two thirds of the time points sit at
  the 10 ps limit; most of the rest follow the clock sources' corners, after each of which
  ngspice restarts with a short step. Against a run at a 2.5 ps limit (within 0.65 ps of
  the 10 ps run): 12.5, 15 and 20 ps limits put steps up to 1.5, 2.4 and 1.9 ps off for 8
  to 12 % fewer time points. trtol 2 to 7 (`xtrtol`), reltol 3e-3, vntol 0.1 mV or abstol
  1e-10 changed the iterations by 4 % or less and no step by more than 0.16 ps: at this
  limit neither the truncation error nor Newton's tolerance sets the cost. Clocks without
  breakpoints (the same trapezoid from a B source) cut the time points by 17 % and moved
  steps by up to 0.9 ps; raised-cosine edges cut them by 13 % and were 0.8 ps off their own
  converged run. Neither was taken.
- Third attempt on the CI time: the steps bench's supply ramps in 0.5 ns and its clocks
  start at 0.5 ns instead of 1 and 1.5 ns, and the sweep is judged from the sampling
  clock's second edge after 1.5 ns, which lets the run end at 40 ns instead of 42. In 70 ns
  runs with the old start, the step that follows the first of those edges was 3.7 ps
  (slow_cold) and 5.2 ps (typ) off the same step one sweep later, and every later step
  within 0.25 ps. With the earlier start the first edge comes 2.3 to 4.3 ns in, and the
  step after it was 1.4 to 21 ps off. The steps driver drives the selects and the root
  input through 50 ps ramps instead of seven kit buffers. On the four nominal corners and
  ten mismatch samples (the CI decks of commit d7b4142: the eight samples with the largest
  step errors and two whose sampling clock started a period later) no step moved by more
  than 0.3 ps, no sample's worst step error by more than 0.2 ps, and Q's, the root's and
  the select's margins by up to 0.8, 2.1 and 1.5 ps (the root's 78 ps or more, the
  select's 248 ps or more). A run needs 7 % fewer time points and 6 % fewer iterations,
  and each iteration evaluates 4 % fewer transistors.
- The cal bench, with about 150 transistors, spent about a fifth of its CPU time in the six
  kit buffers that drove trim and cal; 50 ps ramps replace them too (see the bench for what
  moved). Whole CI run at commit e6f2fa1: 10,265 CPU seconds and 26 minutes on 8 cores.
  Every row is met as before, the same three samples fail (slow_cold 2 and 5, slow_hot
  5), and the results table's steps moved by 0.08 ps or less and its offsets by 0.03 mV
  or less against the run of commit 69a1c3f. The locate bench, unchanged, ran about 31 %
  faster a run than in the d7b4142 run, so most of the drop from 14,549 is the machine;
  the bench changes alone save about 8 %, which at the d7b4142 run's speed gives about
  13,300 CPU seconds.
- The locate and power testbenches now run at trtol 7 and a 20 ps step limit, which left
  both EDGE readings and the analog power (within 0.1 %) where trtol 5 at 10 ps had them,
  for a fifth to a quarter less CPU time. The cal testbench stays at trtol 5, because at 7
  its fast_cold residual moved from +0.79 to -1.78 mV and its slow_cold decision setup by
  38 ps (nominal runs).

Phase interpolator centring
---------------------------

- A mixed stage 1 phase rises when the leading half's PMOS overcomes the lagging half's
  NMOS, and the ratio of the two drifts with process and supply. The offset of the mixed
  phases ran from +19 ps at fast_cold to -10 ps at slow_cold, and scaling both halves
  only shifted every corner alike. The leading half's PMOS is now wider, the lagging
  half's NMOS narrower, and the stage 1 ring weaker (about 4.3 kohm). The stage 2 mixing
  NMOS is narrower and its halves fed by a mixed phase are 8 % wider. pi_core's worst step
  error is now 5.1 ps (typ), 2.8 (slow_hot), 7.6 (slow_cold) and 7.5 (fast_cold), on the
  schematic (pi_phases bench).
- Raising the P to N ratio of both mixing halves narrowed the spread, but it moved the
  level of the mixed phases, their duty cycle reached 65 to 93 % at the slow corners and
  edges were lost. Only the devices that fight on the rising edge are now sized apart.
- With a 12 um input resistor the stage 1 outputs swung only 0.2 to 0.95 V at slow_cold,
  and settling took 10 ns. An 8 um resistor gives full swing, and the steps settle within
  6 ns.

pi_core layout
--------------

- Eight full-width Metal3 tracks at 0.5 um pitch coupled neighbouring stage 1 outputs by
  22 to 26 fF, which gave steps of 39 to 88 ps at slow_cold. The tracks now run at 3 um
  pitch with grounded shields between them.
- Two clock inputs lay between two neighbours and two on the outside, and the uneven
  coupling showed as a step pattern with a period of eight. Shields and open stubs now
  even out the clock loads.
- mid0 and mid8 feed both rows and carried 26 fF against 17 fF on the other stage 1
  outputs, which gave 77 ps steps across the fold. Open stubs now even out every stage 1
  output's load to 23.1 to 25.4 fF.
- The leftmost shield ended beyond the rails and floated, coupling 2 to 6 fF to each
  output, until the rails were extended to it.
- The first DRC runs found Metal2 notches at wire ends, strap vias too close together,
  stacked-via pads below minimum area and shapes off the 5 nm grid. Wires now extend by
  half their width at each end, and every shape is snapped to the grid.
- Extraction moves the stage 1 mixed phases about 7 ps earlier at slow_cold, so steps 3,
  7, 11 and 15 reach 70 to 73 ps there, against 70.1 ps on the schematic.

Crossed corners
---------------

- At ss with bcs capacitors at -40 C and 1.08 V, and at ss at -40 C and 1.32 V, the trim
  step at the track-and-hold input fell to 1.73 and 1.77 mV, under the 1.8 mV that keeps
  the trim range over 28 mV (trim bench, make crossed). Every capacitor of the trim,
  reference and half-step chains is now 12 % longer, which keeps their ratios.

Mixed phases at ff, 1.32 V and 125 C
------------------------------------

- The locked corners pair fast transistors with 1.32 V only at -40 C, and the first
  crossed set added no fast, high-supply, hot case. There, with bcs resistors and
  capacitors, the steps testbench gave 46.9 to 78.6 ps, against 47.5 to 77.5 ps
  (``signoff sim`` of the steps testbench at commit 7918fbe, nominal). pi_phases gave 48.0
  to 77.5 ps on pi_core alone, so the fault was in pi_core's outputs. The corner is now
  one of pi_core.toml's, and pi_phases missed its row there before the fix.
- Every fourth phase (ph3, ph7, ph11 and ph15) came about 15 ps late. These phases come
  from the stage 2 mixers whose leading input is a stage 1 mixed phase (fine11, fine15,
  fine3 and fine7). Their timed edge falls when the leading half's NMOS overcomes the
  lagging half's PMOS. A stage 1 mixed phase rises slowly, so the leading NMOS is only
  partly on while the lagging PMOS is fully on, and the result of that fight, which drifts
  with process, supply and temperature, decides the timing. The 8 % wider leading half
  centred it only at the locked corners. Over 16 corners (the four locked ones and every
  crossing of process, supply, temperature and passives in the ranges), ph3 sat from
  -4.4 ps (tt, 1.08 V, -40 C) to +14.4 ps (ff, 1.32 V, 125 C) from the midpoint of its
  neighbours. The stage 1 mixed phases, by the same fight between the lagging NMOS and the
  leading PMOS, sat from -8.0 ps (slow_cold) to +1.3 ps from theirs.
- Each change below was simulated alone with pi_phases at the 16 corners, on the extracted
  netlist of commit 7918fbe with the changed devices resized in it by a script outside the
  repository. A leading NMOS of 2.4 um in place of
  2.08 moved ph3 4 to 5 ps earlier at every corner alike. A lagging PMOS of 3.0 um in place
  of 4.4 moved it 7 ps earlier at ff and 1 ps at slow_cold, so its spread fell from 18.8 to
  13.2 ps. Stage 2 rings of 0.6 and 1.1 kohm in place of 0.8 moved it by 0.7 ps or less.
  A stage 1 lagging NMOS of 1.0 um in place of 1.3 moved the stage 1 mixed phases about
  9 ps earlier at ff and 1 ps later at slow_cold.
- The fight now decides less. In stage 1 the lagging NMOS of each mixed pair is 0.9 um
  (was 1.3) and the leading PMOS 4.3 um (was 5.2), which recentres it. In the four stage
  2 mixers led by a mixed phase the lagging PMOS is 2.4 um (was 4.4) and the leading NMOS
  2.1 um (was 2.08). On the redrawn layout, with pi_phases at the 16 corners (a
  configuration outside the repository that adds the crossings to pi_core.toml), ph3 now
  sits within -4.5 to +5.6 ps of the midpoint and the stage 1 mixed phases within -2.4 to
  +2.8 ps, and pi_core's steps lie within 57.4 to 69.6 ps, as `make crossed` and
  pi_core.toml in CI give them too. This first attempt met the row, so no other was
  made.
- pi_core's mismatch, 20 samples at each slow corner on the extracted layout (``signoff
  sim signoff/pi_core.toml pi_phases --corner slow_cold,slow_hot --samples 20``, before on
  commit 7918fbe):

  =========================================== ================ =============== =============== ==============
  Figure                                      slow_cold before slow_cold after slow_hot before slow_hot after
  =========================================== ================ =============== =============== ==============
  worst-step sigma (ps)                       3.66             3.34            3.27            2.60
  rms of the 16 step sigmas (ps)              2.52             2.48            2.16            2.10
  mean of each sample's worst step error (ps) 12.26            7.55            7.18            5.64
  largest worst step error (ps)               15.32            11.19           13.87           7.87
  =========================================== ================ =============== =============== ==============

- The steps testbench, nominal, before (commit 7918fbe) and after the fix, with pi_core
  extracted. The locked corners come from ``signoff sim signoff/casweep.toml steps``, the
  crossings from ``make crossed`` (after) and the same testbench on the same crossings
  (before). The stretch rows, 62.5 +/- 8 ps, are now met at every locked corner.

  ============= ================== =================
  Corner        Steps before (ps)  Steps after (ps)
  ============= ================== =================
  typ           57.6 to 66.5       60.3 to 67.0
  slow_hot      57.8 to 67.1       59.1 to 65.7
  slow_cold     56.2 to 70.7       60.5 to 67.0
  fast_cold     51.9 to 71.5       60.2 to 63.9
  ss_cold_high  57.5 to 66.5       60.2 to 67.1
  ss_hot_high   56.0 to 68.2       58.1 to 69.2
  ss_bcs_cold   57.3 to 68.2       59.7 to 65.4
  ss_bcs_hot    59.1 to 65.1       59.0 to 65.7
  tt_cold_low   58.5 to 68.5       60.2 to 66.5
  tt_cold_high  57.2 to 68.2       59.8 to 65.5
  tt_hot_low    57.5 to 66.4       59.4 to 67.6
  tt_hot_high   52.7 to 71.3       58.4 to 67.3
  ff_cold_low   57.1 to 67.3       60.9 to 63.8
  ff_hot_low    54.8 to 70.5       57.5 to 66.7
  ff_hot_high   46.9 to 78.6       57.4 to 70.3
  ff_wcs_cold   55.9 to 70.3       59.2 to 66.0
  ============= ================== =================

- The steps testbench's 40 fixed mismatch samples (``signoff sim signoff/casweep.toml
  steps --corner slow_hot,slow_cold``) keep every step within 62.5 +/- 25 ps in 38 of 40
  at slow_hot (39 before) and 40 of 40 at slow_cold (38 before). The two failing slow_hot
  draws, 5 and 6, are 25.9 and 25.4 ps off, with the even/odd alternation of mux16's root
  stage. On seed 4242 (the command of ``make mismatch-seed``) 40 of 40 pass at slow_hot,
  as on the old circuit with the same draws (mean worst step error 13.91 ps against
  14.35), and 39 of 40 at slow_cold, where the old circuit kept all 40.
- That slow_cold draw (42420035) fails at start-up. A runt pulse on y at 2.0 ns, 157 ps
  wide, brought the first strobe forward, so the first ROOT change from the steps driver
  reached rootsel 26 ps after the load meant to take it. The root followed ROOT one
  strobe late for that step, and the sweep's first step took two phases (126.3 ps). Its
  other 15 steps lie within 43.4 to 78.9 ps. The timing of the start-up depends on when pi_core's
  phases first swing, so the change moved which draws meet it. Nothing in the testbench
  or the circuit bounds this race, and it was left as it is.

Mismatch yield of the steps
---------------------------

- First attempt with the reworked sampling path: of the 40 fixed-seed samples at each
  slow corner, 37 kept all 16 steps within 62.5 +/- 25 ps at slow_hot (worst 28.7 ps off)
  and 35 at slow_cold (worst 62.8 ps off), where the specification asks for at least 38
  (whole CI run). The systematic error of up to 10 ps at slow_cold (extracted pi_core, steps 3, 7, 11 and 15) leaves
  about 15 ps for the random error, and pi_core's worst step alone has 4.0 to 4.4 ps of
  sigma at the slow corners (pi_phases bench, 20 samples), against the 3.5 ps planned,
  before mux16's. At slow_cold the root also lands under 60 ps from the window's close in
  18 of the 40 samples (35 ps at the least), because the extracted pi_core's phases are
  high for 57 % of the period there. This is open. Larger stage 1 and stage 2 devices in
  pi_core, a smaller slow_cold pattern and a shorter high time at slow_cold are the next
  steps.
- The 40 samples at slow_cold were split into their blocks by timing each step's selected
  phase at pi_core's output, the selected half, y and S (steps bench at slow_cold, 40
  samples, commit 4ea6f20). Against the nominal run's same step, the random error has a
  sigma of 3.4 ps from pi_core, 5.2 ps from the multiplexer tree, 3.0 ps from the root
  stage and 1.5 ps from sampclk, 7.6 ps in all. mux16 alone gives 6.1 ps, twice its 3 ps
  budget, although its tree NMOS are already 1.5 by 0.2 um. The root stage's part is a
  skew between its even and odd inputs (sigma 2.9 ps, up to 8.9 ps), which adds to every
  second step and takes from the others. Two reruns of sample 6 with the same draws, one
  with mismatch only in pi_core and one only in mux16, moved the other block's part by 0.6
  and 0.3 ps sigma, so the split holds.
- Four of the five failing samples (2, 5, 6 and 31) fail on a step whose systematic error
  is already 7 to 10 ps (the steps from phases 3, 7 and 11), where pi_core adds 5 to 10
  ps, the tree 2 to 10 ps and the root stage up to 8 ps. No step was lost or doubled, and
  every select settled at least 425 ps before its load.
- In a deck of one half's path at slow_cold (10 seeds for each set of devices), the data
  NMOS of each first NAND gives 3.5 ps of the path's 4.9 ps sigma, the pull-up PMOS of
  each output NAND 3.2 ps and the select NMOS 1.3 ps. The kit's length and width mismatch
  gives only 0.1 ps of the data NMOS's part, so only a larger area helps. Doubling the
  widths in levels 2 and 3 and in every output NAND gave 4.2 ps against 4.5 ps (12 and 10
  seeds), no clear gain, since level 1 then drives twice the load. Reaching 3 ps needs
  about four times the area in all three levels, which quadruples pi_core's load, so the
  tree was left as it is. This is open.
- In the root stage, the data NMOS of the root NAND gives 1.8 ps of the skew and the
  output NAND's PMOS 1.2 to 1.4 ps. A 0.2 um channel for that NMOS, at the same W/L,
  delayed y's fall by 13 ps at slow_cold, which would leave the root about 61 ps before
  the window's close instead of 74, so the root stage was also left as it is.
- The root's margin to the window's close in mismatch follows the phases' low time, whose
  spread (sigma 15.9 ps) is larger than that of the path's rise less its fall (5.1 ps) and
  that of the root delay (3.7 ps). Most of it is common to a sample (12.7 ps). With
  mismatch only in the testbench's kit buffers, which drive the four clocks and the
  logic's outputs, sample 17's root came 56.5 ps before the close against 73.9 ps in the
  nominal run, so the window at slow_cold depends on the duty cycle of the four clocks.
  The same buffers moved the steps by 1.0 ps sigma only.
- At slow_hot (steps bench, commit 4ea6f20, samples 1 to 12 through signoff and samples 13
  to 24 and 27 to 38 from the same deck with only the seed changed), 33 of 36 samples keep
  all steps. Samples 2, 5 and 6 fail, the same draws as at slow_cold, on steps whose
  systematic error is only 3 to 4 ps. There the tree adds 11 to 12 ps, the root stage 3 to
  9 ps and pi_core 1 to 6 ps. mux16 gives 6.9 ps of sigma at slow_hot against pi_core's
  3.0 ps, so mux16 causes most of the loss there. In sample 37 Q settled only 54.9 ps
  before y fell, under the 60 ps that the timing rules ask for in mismatch, although its
  steps pass. The next least was 62.2 ps (sample 16).
- Sample 28 failed because it started late. After the supply ramp y stays low, so the
  divider's Q node is driven by neither side of its last stage and sits at mid-supply. The
  load clock and ROOT then sit near mid-supply too, and neither root NAND passes its half.
  y first rose at 12.2 ns and the root first moved at 18.0 ns, after the testbench had
  begun to time S at 12.5 ns, so the first two steps are 0 ps. Most samples start at 5.3
  ns, but the nominal run at slow_cold starts at 8.3 ns and first moves the root at 14.0
  ns. The nominal runs at typ, fast_cold and slow_hot start at 4.0, 3.7 and 5.4 ns.
  Nothing bounded this start-up time, because only leakage moved Q. Q's keeper (see
  "Sample clock at the slow corners") now gives it a defined level while y is stopped,
  and the testbench starts timing at the sweep's first step.
- Second attempt: with pi_core resized (below), Q's keeper, the sweep timed from its first
  step and the trapezoidal rule, 39 of 40 samples keep all steps within 62.5 +/- 25 ps at
  slow_hot (worst 27.5 ps off) and 38 of 40 at slow_cold (worst 29.5 ps off), which meets
  the specification, at slow_cold with no sample to spare (whole CI run at commit
  69a1c3f). Draws 2 and 5 fail at slow_cold and draw 5 at slow_hot, each on step 7. mux16's
  random error, about twice its budget, is still the largest share.

pi_core mismatch
----------------

- pi_core's worst step had 5.0 ps of sigma at slow_cold and 4.1 ps at slow_hot (pi_phases
  bench, 20 samples, commit 4ea6f20), against the 3.5 ps planned. Copies of the slow_cold
  bench with the kit's mismatch switched on for one group of devices at a time
  (``mm_ok=0`` on the rest, 8 to 12 seeds each) gave the spread below. The last column is
  the root mean square over the 16 steps.

  =================================== ===== ===================== ========
  Devices with mismatch               Seeds Worst-step sigma (ps) Rms (ps)
  =================================== ===== ===================== ========
  all, with the bench's clock drivers 10    5.1                   3.5
  pi_core alone, MOS and rppd         10    3.6                   2.5
  pi_core MOS                         12    3.6                   2.5
  pi_core rppd                        12    1.8                   1.2
  input buffers                       10    1.7                   1.1
  stage 1                             10    2.4                   1.1
  stage 2                             10    1.6                   1.1
  output inverters                    10    2.5                   1.7
  output PMOS only                    8     2.1                   1.5
  output NMOS only                    8     0.2                   0.2
  input resistors                     8     1.0                   0.4
  stage 1 ring                        8     0.3                   0.2
  stage 2 ring                        8     1.8                   1.2
  bench clock drivers and loads only  8     2.3                   1.6
  =================================== ===== ===================== ========

- The output PMOS, which drives the timed rising edge, was the largest share. At
  0.13 um the kit's fixed spread of gate length outweighs the threshold term, so a
  twice wider inverter gained little. The output inverters are now 0.16 um long (PMOS
  4 um, NMOS 2 um). At 0.2 and 0.26 um the spread fell a little further, but the PMOS
  weakened most at fast_cold, which moved the inverter threshold and stretched the
  fast_cold steps to 52 to 71 ps.
- The input buffers are twice as wide, because the spread of their on-resistance adds
  to the input resistor. Three times as wide gained nothing more.
- The stage 2 ring resistors are 1 um wide and 2.81 um long, the same resistance with
  half the mismatch. The other resistors and both rings' values are unchanged.
- The bench's clock drivers (kit buf_4) alone spread each step by 1.6 ps rms at
  slow_cold. pi_core cannot remove this, and it is part of every pi_phases sample.
- The output NMOS is a quarter wider, and at 0.16 um it keeps its drive while the PMOS
  loses some. This lowered the high time of the phases at slow_cold from 59 to 62 % to
  56 to 57 %.
- The worst step's sigma is now 3.8 ps at slow_cold and 3.4 ps at slow_hot, still above
  the 3 ps aimed at. With the bench's clock drivers and loads held at nominal, pi_core
  alone gives 2.7 and 2.4 ps (copies of the same runs, 20 seeds), so about a third of the
  variance at slow_cold comes from the drivers. Stages 1 and 2 are the largest shares
  left in pi_core. The figures below come from
  ``signoff sim signoff/pi_core.toml pi_phases --corner CORNER --samples 20 -j 2`` at
  commits 4ea6f20 (before) and dfc3582 (after), on the extracted layout.

  =========================================== ================ =============== =============== ==============
  Figure                                      slow_cold before slow_cold after slow_hot before slow_hot after
  =========================================== ================ =============== =============== ==============
  worst-step sigma (ps)                       5.0              3.8             4.1             3.4
  rms of the 16 step sigmas (ps)              3.6              2.6             3.1             2.2
  mean of each sample's worst step error (ps) 13.9             12.3            8.4             7.2
  largest worst step error (ps)               18.7             15.3            13.2            13.9
  =========================================== ================ =============== =============== ==============

- Without mismatch the extracted steps are 57.7 to 65.5 ps at typ, 57.5 to 66.2 at
  slow_hot, 57.5 to 71.6 at slow_cold and 53.0 to 70.6 at fast_cold (signoff/pi_core.toml,
  commit dfc3582), against 58.4 to 64.2, 57.8 to 67.3, 57.3 to 73.0 and 56.2 to 68.7
  before. pi_core draws 4.03 mW at typical, against 3.88 mW before (pi_phases bench).
- In the steps bench (mux16 and the rest on the schematic, commit 0f634d2) the steps
  without mismatch are 57.9 to 66.2 ps at typ, 57.4 to 65.9 at slow_hot, 54.4 to 70.7 at
  slow_cold and 52.5 to 71.8 at fast_cold, and the root switches 66 ps or more inside
  its window (fast_cold). Of 20 mismatch samples at slow_cold, 19 kept every step
  within 62.5 +/- 25 ps (worst step error 11.3 to 29.7 ps), and the root stayed 80 ps or
  more inside its window. The locked row takes 40 samples at both slow corners, which
  were not run.
- The first sign-off run of the resized pi_core missed the stage 2 fault. Both faults
  rebuild the layout at once, and the kit's PCell library writes and deletes a module
  under one fixed name in the temporary folder, so one build stopped and the fault was
  simulated on the unpatched layout. ``make layout`` now gives each build its own
  temporary folder.

Logic timing in the stock flow
------------------------------

Every figure below is from `make flow` (one thread, OR_SEED 1), timed at the slow and the
fast corner with a 5 % derate.

- The stock flow left -0.37 ns of setup and -0.17 ns of hold at the slow corner. DEC is
  captured on the falling CKL, so every path from its capture register into the registers
  of the rising CKL has half a period. DEC's own input path has a window of about 120 ps
  at the slow corner, between its hold (DEC may change 0.2 ns after the edge, while the
  clock tree delays the capturing register's clock by about 0.4 ns) and its setup (DEC is
  valid 150 ps before the edge).
- The trim and search registers now work out their next value for either decision from
  registers alone, and DEC only selects between the two in a multiplexer that is kept as a
  level of its own (casweep_late_select). The position paired with each decision is a
  register of its own. Setup at the slow corner went to -0.14 and then -0.017 ns.
- The stock repair inserts no hold buffer while any setup path fails, so DEC kept its hold
  miss. flow/post_cts.tcl repairs hold with setup misses allowed and keeps the buffers on
  DEC through routing.
- Yosys merged the copies of the capture register that the search and calibration were
  given, although their wires were marked keep, and the one register drove 12 loads
  through a buffer. Each user now has a capture register in a module of its own
  (casweep_capture), kept as a level of its own.
- The hold repair's smallest buffers left DEC's setup 9 ps short at the slow corner. A
  setup repair that removes no buffer now follows the hold repair and sizes them, which
  gives +8 ps.
- Timing-driven global placement inserted a buffer behind a capture register, and the
  repair after global routing failed on the kept buffers of DEC (RSZ-3009). Both are off
  (GPL_TIMING_DRIVEN 0, SKIP_INCREMENTAL_REPAIR 1).
- The clock tree's root buffer drove 16 leaf buffers against the kit's fanout limit of 8.
  With a buffer every 50 um (CTS_BUF_DISTANCE) the tree has another level, and the setup
  slack at the slow corner is +2.3 ps.

Model bench
-----------

- The series capacitors of sa_latch's trim chains leave nodes without a DC path, which
  .noise needs. The noise deck sets rshunt to 1e12 ohm.
- The whole circuit on the sawtooth moved its instants by up to 1.9 ps at a 20 ps step
  limit and by 8.5 ps with the truncation tolerance at 7 as well, against a run at 10 ps
  with ngspice's own tolerance. It runs at 10 ps with the tolerance at 7, which moved no
  instant by more than 0.9 ps.
- With one model bench, the planted mux16 slip reran the whole circuit on the sawtooth as
  well, and the testbenches that the model, the logic's bench and the flow added took
  1,542 CPU seconds against 6,573 for the steps testbench in the same CI run (commit
  9b34b3f), over the fifth allowed. The prediction bench now makes the parameters and the
  predictions at every corner without the whole circuit, and the model bench runs at typ
  alone for the comparison.
- A code's first settled edge in the phase deck lies close to power-up, which moved the
  first code's delay by 3 ps at slow_cold. Each code's delay is now taken from its last
  settled edge.

Logic power
-----------

- OpenSTA counts the clock pin's internal power of the kit's flip-flops twice, once from
  the unconditional group and once from the group whose condition holds, which the
  Liberty gives as alternatives. The logic's share is therefore an upper bound, by about
  1 mW. It is kept as OpenSTA reports it.

mux16 redesign for matching
---------------------------

The old tree's random step error was measured with mismatch in mux16 alone (`make
mux16-mismatch` on the mux16 of commit f775b4e): 7.27 ps sigma at slow_cold, against 3 ps
planned. A one-hot mux16 was then designed as the plan describes. Each half has eight
identical tristate branches onto one node x, with the phase on the device at each rail and
the one-hot select next to x, a buffer to the half's output, and a NAND3 and inverter per
select line behind the select registers. The root stage has two such branches onto yx and
an inverter to y. It is not yet in the circuit, for the reasons below, and the product keeps
the tree. The sizes of the first candidate are:

============================ ============================ =========================
Device                       Size (um)                    Reason
============================ ============================ =========================
branch data NMOS (rail)      3.8 / 0.2                    2.5 times the tree's data NMOS
branch select NMOS (x)       6 / 0.13                     cascode, x's load
branch select PMOS (x)       12 / 0.13                    x's rise at slow_cold
branch data PMOS (rail)      10 / 0.13                    x's rise at slow_cold
half buffer                  P 4 / 0.2, N 5 / 0.13        low threshold
root data NMOS               5 / 0.2                      halves' skew
root select NMOS, PMOS       5 / 0.13, 8 / 0.13
root data PMOS               10 / 0.13
output inverter              P 6 / 0.13, N 5 / 0.13
============================ ============================ =========================

Failures met on the way, each from the steps testbench (nominal, pi_core extracted) or from
a deck of mux16 alone at slow_cold with ideal phase drivers and 12 mismatch samples:

- With 3 um PMOS stacks the node x rose 2.3 times slower than it fell, the halves were high
  for 65 % of the period at typ, and the root switched 51 ps before the window closed.
  Wider PMOS stacks and a half buffer with a strong NMOS brought the halves to 46 % at typ.
- A 3 um select NMOS next to x gave 3.3 ps of the path's 3.8 ps sigma on its own. Its source
  charges to the supply less its own threshold while the phase is low, so its threshold
  sets where the data device's discharge starts.
- With the selects at the rails and the data devices next to x instead, the branch was
  faster and the half's sigma dropped to about 2.3 ps. In the whole circuit, though, the halves
  stayed high for 61 to 65 % of the period at slow_cold and the root switched while a half
  was high, because x's swing reached the phase lines and the inner nodes of the idle
  branches through the data devices. The plan's order, select next to x, was kept.
- root, which rootsel holds only with a keeper between loads, drove an NMOS select next to
  yx. yx's fall coupled through that gate into root and slowed the selected edge of one
  half only, a 14 ps even/odd skew at typ (steps alternating 48 and 76 ps). Only inverter
  outputs may drive the root stage's select gates.
- When an NMOS select opened before its PMOS select, the inner node that the idle branch
  had discharged shared its charge with yx while no pull-up held yx, and the first y edge
  after a switch to the even half came 20 ps early at slow_cold. The PMOS selects must
  switch first.
- With the first candidate's select wiring (root on the even PMOS select, rootb and rooti
  on the others) the even inputs were 3 ps slower than the odd ones at slow_cold in `make
  mux16-delays`, against 1.0 ps for the tree. Two identical inverter pairs, one driven by
  root and one by the first's output, each with its PMOS select on the first inverter and
  its NMOS select on the second, brought that to 0.4 ps in a version with a fifth inverter
  in front of the even pair (360 devices). The version with 358 devices, against the tree's
  356, drives the even pair from the odd pair's first inverter instead and was not run in
  that testbench. root then drives one inverter, so it switches earlier: 50 ps after the window opens at fast_cold,
  and 117 ps before it closes at slow_cold, both measured at root, ahead of the select
  lines that the data path sees. At slow_hot Q then settled 57 ps before y fell.
- The first candidate's halves are high for 46.0 % of the period at typ, 53.5 % at
  slow_cold and 45.2 % at slow_hot, against 49.8, 52.8 and 48.2 % for the tree. x's rise
  through two PMOS in series slows more with temperature and process than its fall. At
  slow_cold the root switched only 62 ps before the window closed (124 ps with the tree),
  measured at root, and the NMOS select lines that the data path sees switch one and two
  inverters later. At slow_hot Q settled 63 ps before y fell (81 ps with the tree, and
  the rule is 60 ps).
- At slow_cold a phase reaches its half's output 5 ps later when it comes straight through
  pi_core than when it is mixed, because of the edges' shapes, and the steps ran from 54.9
  to 75.1 ps against 56.2 to 70.7 ps with the tree. At fast_cold they ran from 50.5 to
  73.0 ps against 51.9 to 71.5 ps.
- In the deck of mux16 alone the path from a phase to y has a sigma of 4.0 ps, 3.1 ps of it
  from the branches, 1.6 ps from the half buffer and 1.5 ps from the root branches. In the
  steps testbench (`make mux16-mismatch` on the first candidate, 20 samples at slow_cold)
  its random step error is 4.62 ps sigma, with 14.8 ps the largest, against 7.27 and 23.1
  ps for the tree, and still over the 3 ps budget.
  The half buffer and the root branches alone give about 3.1 ps of step error. Three
  devices on the sampled edge are 0.13 um long, where the kit's length spread of 2 nm is
  1.5 % of the length.
- Each phase now carries 2.1 um2 of gate against 0.6 um2, an estimated 33 fF against 9 fF.
  By C V^2 f that adds about 0.55 mW at typ, more than the 0.41 mW left under the total
  power limit, before pi_core's output inverters are resized for the load. The power
  testbench was not run on the candidate.

Steps towards the next candidate were tried in the deck of mux16 alone at slow_cold, each
on the same 12 seeds as the first candidate's 4.0 ps path sigma, each change on top of the
one above:

============================================================== ========== ========
Change                                                         Sigma (ps) High (%)
============================================================== ========== ========
first candidate                                                3.98       45.3
select NMOS, half buffer NMOS and root select NMOS at 0.2 um   3.65       44.6
select drains on x shared between branch pairs                 3.57       44.5
half buffer P 8 / 0.25 and N 8 / 0.2, root data NMOS 8 / 0.3   2.87       45.8
data PMOS 6, select PMOS 10, data NMOS 5 / 0.25, larger stages 2.30       61.1
============================================================== ========== ========

Sigma is that of the path from a phase to y, and the high time is the half's. In the last
row the half buffer is P 10 / 0.3 and N 10 / 0.2 and the root data NMOS is 10 / 0.35.
The deck's ideal phases are high for 49 % of the period. In the whole circuit at slow_cold,
where pi_core's phases are high for 55 %, the first candidate's halves were high for 53.5 %
against 45.3 % in the deck. Larger half buffers and root branches and longer select
devices cut the spread without moving the high time, while a smaller PMOS side cuts
pi_core's load but lets the halves stay high for 61 % at slow_cold in the deck.

A half built as two nodes of four branches each, each node with its buffer, then a
tristate 2:1 stage on the top select bit and an inverter, gave 2.01 ps of path sigma in
the same deck with the fourth row's devices, at 302 devices for the whole mux16, because
both nodes share one 2-bit decoder. Each node carries half the drains, so x rose about as
fast as it fell. In the deck its halves were high for 42.7 % at typ, 48.3 % at slow_cold
and 44.1 % at fast_cold. Buffers with equal channel lengths, or with two devices in
series on both sides, left 5.7 to 10.4 % between typ and slow_cold. The tree's halves move only as much as
pi_core's phases do (49.8 and 52.8 % at typ and slow_cold, against 52.6 and 55.4 %).
With every device of the two-node half at 0.2 um and the PMOS sides of the branches and the
2:1 stage at 14 um, the deck's halves were high for 47.6, 50.3 and 48.0 % at typ, slow_cold
and fast_cold, and at 18 um for 42.4, 44.0 and 44.4 %, with 2.41 and 2.66 ps of path sigma.
Equal channel lengths and strong PMOS sides narrowed the spread in these runs, but a data
PMOS of 14 to 18 um by 0.2 um puts 2.8 to 3.6 um2 of gate on each phase line, against
1.3 um2 in the first candidate.

The next candidate must therefore keep x's rise fast and the channel lengths equal without
a wide data PMOS on the phase lines, time the root window on the select lines that the data
path sees, and leave the halves' high time as flat over the corners as the tree's.
