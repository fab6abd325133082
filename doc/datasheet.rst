casweep datasheet
=================

casweep is an equivalent-time edge sampler for IHP SG13G2. It samples a converter's
attenuated switch node once in every 2 ns period, moves the sampling instant by 62.5 ps
from one sample to the next, and reports the position at which the switch node rises
through a threshold. You compare two such positions to find how far an edge has moved, for
example to tune dead time.

A phase interpolator (pi_core) makes 16 phases from your 1 GHz four-phase clock. Its two
stages of inverter pairs are tied to their neighbours through rings of rppd resistors,
which even out the spacing of adjacent phases. A NAND-tree multiplexer (mux16) picks one
phase, and a divide-by-2 (sampclk) turns it into the sample clock S (high is hold), the
comparator strobe CKC and the logic clock CKL (500 MHz). A bootstrapped track-and-hold
(th) on a 252 fF MIM capacitor holds the sample, and a StrongARM latch (sa_latch) with a
5-bit offset trim decides whether it lies above VTH. The logic (casweep_ctrl) calibrates
the trim after reset and then sweeps the 5-bit position p, so that 32 positions
(p x 62.5 ps) cover the 2 ns period.

Operation
---------

Power-up and reset
   Hold RST_N low while VDD ramps and the four clocks start. The reset is asynchronous and
   is released into CKL through a synchroniser. A reset returns the position to 0.

Calibration
   Releasing RST_N starts calibration. The logic asserts CAL, which connects the
   track-and-hold input to VTH instead of SW, sets the trim to code 16 (zero), waits four
   strobes and then decides the five trim bits from the most significant down, each by a
   majority of three decisions. DONE is asserted when the trim is set. CAL_SAT is asserted
   as well if the search ended on code 0 or 31, in which case the offset may lie outside
   the trim range.

Sweep
   While SWEEP is high after DONE, the logic steps p once per strobe and takes one decision
   at each position. After 32 decisions it treats them as a circle, in which position 31
   precedes position 0, and publishes the position of the rise from 0 to 1 on EDGE (the
   lowest such position where there are several). FOUND tells you whether that sweep saw a
   rise, and TICK toggles once per completed sweep. When SWEEP falls the position is kept,
   and the next sweep starts from it.

Reading EDGE
   Read EDGE and FOUND after TICK toggles. The origin of EDGE is set by the divider's state
   at reset, so only differences are meaningful. Take the shift between two readings E1 and
   E2 as ((E2 - E1 + 16) mod 32 - 16) steps of 62.5 ps. A reset can move the origin, so you
   must never compare readings from before and after a reset.

DEC is the raw comparator decision of each strobe.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CK0, CK90, CK180, CK270
     - input
     - 1 GHz four-phase clock, rail to rail
   * - SW
     - analog input
     - attenuated switch node, 0.2 to 1.0 V, from a 50 ohm source
   * - VTH
     - analog input
     - 0.6 V threshold, decoupled inside the IP (vthcap)
   * - RST_N
     - input
     - asynchronous reset, active low; its release starts calibration
   * - SWEEP
     - input
     - runs the edge search while high after DONE
   * - DONE
     - output
     - calibration finished
   * - CAL_SAT
     - output
     - calibration ended on trim code 0 or 31
   * - EDGE[4:0]
     - output
     - position of the last located rising edge, in 62.5 ps steps
   * - FOUND
     - output
     - the last completed sweep saw a rising crossing
   * - TICK
     - output
     - toggles after every completed sweep
   * - DEC
     - output
     - raw comparator decision

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - sample period
     - 2 ns, and 2.0625 ns while p steps
   * - sampling instant
     - p x 62.5 ps within the period, p from 0 to 31
   * - calibration
     - DONE within 27 strobes of the reset release (54 ns)
   * - sweep
     - 32 strobes, 66 ns because every strobe of a sweep comes 2.0625 ns after the one
       before

Threshold source
----------------

Drive VTH from a source of 200 ohm or less. The pin is decoupled inside the IP by vthcap.
During calibration the switch that samples VTH draws about 37 uA. Through 200 ohm the pin
stands 6 to 8 mV low at DONE and recovers to within 0.5 mV of its source 6 to 8 ns later,
which the trimmed offset tolerates at every corner (cal testbench). With a source of
higher resistance the pin stays low for longer after DONE, and the calibration residual is
not guaranteed.

Power
-----

The total power row is the analog part plus the logic's share, both taken over one whole
sweep of the power testbench at typical. The analog part is the supply current of the
whole circuit in ngspice. The logic's share is estimated from casweep_ctrl synthesised onto
the kit's standard cells, simulated in Icarus on the logic inputs of the same run and
reported by OpenSTA. That estimate has no clock tree or placed wires, and it counts the
flip-flops' clock energy about twice, so it is an upper bound.

Specification
-------------

The table gives every row of the specification from signoff's table of the CI run of commit
e6f2fa1. Every testbench that contains pi_core simulates its extracted netlist
(capacitance only), and every other block is simulated from its schematic with estimated
wire loads. The last column says which of these a row's testbench contains. Rows marked
stretch are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 7 15 14

   * - Row
     - Limit
     - Figure
     - Unit
     - Worst corner
     - From
   * - smallest of the 16 sampling-instant steps
     - at least 47.5
     - 51.938
     - ps
     - fast_cold
     - schematic, pi_core extracted
   * - largest of the 16 sampling-instant steps
     - at most 77.5
     - 71.542
     - ps
     - fast_cold
     - schematic, pi_core extracted
   * - share of mismatch samples whose 16 steps all lie within 62.5 +/- 25 ps
     - at least 0.95
     - 0.95
     -
     - slow_cold, 40 samples
     - schematic, pi_core extracted
   * - smallest step, stretch goal of 62.5 - 8 ps
     - at least 54.5
     - 51.938 (missed)
     - ps
     - fast_cold
     - schematic, pi_core extracted
   * - largest step, stretch goal of 62.5 + 8 ps
     - at most 70.5
     - 71.542 (missed)
     - ps
     - fast_cold
     - schematic, pi_core extracted
   * - comparator strobes from reset release to the done flag
     - at most 64
     - 26
     - strobes
     - typ sample 1
     - schematic
   * - offset left at the track-and-hold input after calibration
     - -4 to 4
     - -2.8666
     - mV
     - slow_hot sample 4
     - schematic
   * - offset at the track-and-hold input before trim (stretch, printed only)
     - no limit
     - -18.565
     - mV
     - typ sample 1 (-33.061 to -5.9485)
     - schematic
   * - located shift of an edge moved 250 ps later, typical
     - 187.5 to 312.5
     - 250
     - ps
     - typ
     - schematic, pi_core extracted
   * - located shift of an edge moved 250 ps later
     - 187.5 to 312.5
     - 250
     - ps
     - every corner
     - schematic, pi_core extracted
   * - held-sample error less its error at 0.6 V, largest over 0.2 to 1.0 V
     - at most 6
     - 2.522
     - mV
     - fast_cold
     - schematic
   * - held-sample error less its error at 0.6 V, smallest over 0.2 to 1.0 V
     - at least -6
     - -2.8087
     - mV
     - slow_cold
     - schematic
   * - total power
     - at most 8
     - not yet measured in the run named above
     - mW
     - typ
     - schematic, pi_core extracted, and the synthesised logic
   * - largest model error on the 16 sampling instants, slow ramp
     - at most 10
     - not yet measured in the run named above
     - ps
     - typ
     - model
   * - failed checks of the self-checking bench around the model
     - at most 0
     - not yet measured in the run named above
     -
     - typ
     - logic and model
   * - outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     - typ
     - logic
   * - violations left after detailed routing
     - at most 0
     - not yet measured in the run named above
     -
     - typ
     - flow
   * - on-chip variation derate applied to the slack below
     - at least 5
     - not yet measured in the run named above
     - \%
     - typ
     - flow
   * - setup slack, slow corner
     - at least 0
     - not yet measured in the run named above
     - ns
     - typ
     - flow
   * - hold slack, slow corner
     - at least 0
     - not yet measured in the run named above
     - ns
     - typ
     - flow
   * - setup slack, fast corner
     - at least 0
     - not yet measured in the run named above
     - ns
     - typ
     - flow
   * - hold slack, fast corner
     - at least 0
     - not yet measured in the run named above
     - ns
     - typ
     - flow
   * - largest voltage across any terminal pair in th, gate to bulk under inversion excepted
     - at most 1.65
     - 1.5596
     - V
     - fast_cold
     - schematic
   * - decision valid ahead of the logic clock
     - at least 150
     - 694.74
     - ps
     - slow_cold
     - schematic
   * - root switch inside the window where both halves are low, least margin to its edges
     - at least 60
     - 65.844
     - ps
     - fast_cold
     - schematic, pi_core extracted
   * - trim step at the track-and-hold input
     - 1.8 to 6
     - 2.2581
     - mV
     - slow_cold
     - schematic

Plots
-----

Every plot below is written by ``make plots RUN=FOLDER`` from the folder of a whole
signoff run (``build/signoff/casweep`` after ``signoff run``), except the pi_core layout,
which ``make layout`` draws. The steps plot also reads the schematic steps that
``make steps-schematic`` writes to ``build/steps-schematic``. Each plot's title names its
testbench, corner and netlist. The versions shown here come from ``signoff sim`` runs of
one testbench at a time on the circuit of commit e6f2fa1, whose figures equal those of the
CI run above: locate at typ, steps with pi_core extracted and ``make steps-schematic`` at
the four corners, and hold and cal with their eight mismatch samples at the four corners.

Both sweeps of the locate testbench at typical are shown below against the sampling
instant, which is the switch node seen in equivalent time. The edge is moved 250 ps later
between the sweeps, and EDGE reads 28 and then 0, a shift of 4 steps.

.. image:: sweeps_typ.png

The 16 steps of the steps testbench at the four corners are shown with pi_core extracted
and on the schematic. The dotted lines are the limits of 47.5 and 77.5 ps.

.. image:: steps_corners.png

The held-sample error of the hold testbench, less its error at 0.6 V, is shown against the
switch-node level at the four corners.

.. image:: hold_error.png

The offset at the track-and-hold input before trim and after calibration is shown for each
mismatch sample of the cal testbench at the four corners.

.. image:: cal_residual.png

The model testbench has not run yet, so its plot of the located-shift error against the
edge position (``model_error.png``, from the testbench's ``prediction.csv`` at typical) is
not shown.

pi_core is drawn by a klayout.db script with the kit's PCells. Its layout is shown below.

.. image:: pi_core_layout.png
