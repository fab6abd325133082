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

casweep draws 7.46 mW at typical (1.2 V, 27 C, 1 GHz clock, a sample every 2 ns) during a
sweep, against 8 mW in the specification. This is the analog part, 5.33 mW, plus the
logic's share, 2.13 mW, both taken over one whole sweep of the power testbench in the CI
run of commit 37aa30f. The analog part is the supply current of the whole circuit in
ngspice. The logic's share is estimated from casweep_ctrl synthesised onto the kit's
standard cells, simulated in Icarus on the logic inputs of the same run and reported by
OpenSTA. That estimate has no clock tree or placed wires, and it counts the flip-flops'
clock-pin energy twice, about 1 mW too much, so it is an upper bound.

Edge location
-------------

A model of the sampler (``casweep/model.py``) predicts the located shift of every edge
position across the 2 ns period, in 1 ps steps, for shifts of +/-62.5, +/-250, +/-500 and
+/-875 ps, with the hold capacitor's kT/C noise, an estimate from .noise. Its parameters
come from block simulations with pi_core extracted at each corner. In the CI run of commit
37aa30f, at every corner each located shift is within one step (62.5 ps) of the true
shift. It is one step off only where an edge's two positions fall either side of a phase
boundary, as the plot below shows. At typical the model's 16 sampling instants agree with
the whole circuit's within 6.1 ps. The whole circuit's locate testbench, whose edge sits at
the same time at every corner, reads a 250 ps shift as 250 ps at typ, slow_cold and
fast_cold, and as 187.5 ps at slow_hot, where its edge lies within a few picoseconds of a
sampling instant.

Logic
-----

casweep_ctrl takes 402 cells and 7,394 um2 of the kit's standard cells when it is taken
through the stock OpenROAD flow on its own, on a 140 x 140 um die (CI run of commit
37aa30f). Its constraints are CKL at 2 ns, every output within 1.0 ns of the rising CKL,
and DEC valid 150 ps before the falling CKL that captures it. It meets them at the slow
and the fast corner with a 5 % derate, with 2.3 ps of setup slack at the slow corner.

Specification
-------------

The table gives every row of the specification from signoff's table of the CI run of
commit 37aa30f, whose verdict was SIGNOFF PASS. Every testbench that contains pi_core
simulates its extracted netlist (capacitance only), and every other block is simulated
from its schematic with estimated wire loads. The last column says which netlist a row
comes from: the schematic, the schematic with pi_core extracted, the model (whose
parameters come from block simulations with pi_core extracted), the logic's RTL in
Icarus, or the routed logic. Rows marked stretch are printed and gate nothing. The
logic's rows run once and are filed under typ. The table is written by
``python3 -m casweep.spectable rst``.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 7 14 10 13

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - From
   * - smallest of the 16 sampling-instant steps
     - at least 47.5
     - 59.088
     - ps
     - slow_hot
     - met
     - schematic with pi_core extracted
   * - largest of the 16 sampling-instant steps
     - at most 77.5
     - 67.029
     - ps
     - slow_cold
     - met
     - schematic with pi_core extracted
   * - share of mismatch samples whose 16 steps all lie within 62.5 +/- 25 ps
     - at least 0.95
     - 0.95
     -
     - slow_hot, mean of 40 samples
     - met
     - schematic with pi_core extracted
   * - smallest step, stretch goal of 62.5 - 8 ps
     - at least 54.5
     - 59.088
     - ps
     - slow_hot
     - met (stretch)
     - schematic with pi_core extracted
   * - largest step, stretch goal of 62.5 + 8 ps
     - at most 70.5
     - 67.029
     - ps
     - slow_cold
     - met (stretch)
     - schematic with pi_core extracted
   * - comparator strobes from reset release to the done flag
     - at most 64
     - 26
     - strobes
     - typ sample 1
     - met
     - schematic
   * - offset left at the track-and-hold input after calibration
     - at least -4, at most 4
     - -2.8666
     - mV
     - slow_hot sample 4
     - met
     - schematic
   * - offset at the track-and-hold input before trim, printed only
     - no limit
     - -18.565
     - mV
     - typ sample 1
     - measured (stretch)
     - schematic
   * - located shift of an edge moved 250 ps later, typical
     - at least 187.5, at most 312.5
     - 250
     - ps
     - typ
     - met
     - schematic with pi_core extracted
   * - located shift of an edge moved 250 ps later
     - at least 187.5, at most 312.5
     - 187.5
     - ps
     - slow_hot
     - met
     - schematic with pi_core extracted
   * - held-sample error less its error at 0.6 V, largest over 0.2 to 1.0 V
     - at most 6
     - 2.522
     - mV
     - fast_cold
     - met
     - schematic
   * - held-sample error less its error at 0.6 V, smallest over 0.2 to 1.0 V
     - at least -6
     - -2.8087
     - mV
     - slow_cold
     - met
     - schematic
   * - total power
     - at most 8
     - 7.4556
     - mW
     - typ
     - met
     - schematic with pi_core extracted, logic synthesised
   * - largest model error on the 16 sampling instants, slow ramp
     - at most 10
     - 6.0678
     - ps
     - typ
     - met
     - model, from the schematic with pi_core extracted
   * - failed checks of the self-checking bench around the model
     - at most 0
     - 0
     -
     - typ
     - met
     - RTL in Icarus
   * - outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     - typ
     - met
     - RTL in Icarus
   * - violations left after detailed routing
     - at most 0
     - 0
     -
     - typ
     - met
     - routed logic
   * - on-chip variation derate applied to the slack below
     - at least 5
     - 5
     - \%
     - typ
     - met
     - routed logic
   * - setup slack, slow corner
     - at least 0
     - 0.0023
     - ns
     - typ
     - met
     - routed logic
   * - hold slack, slow corner
     - at least 0
     - 0.0908
     - ns
     - typ
     - met
     - routed logic
   * - setup slack, fast corner
     - at least 0
     - 0.1125
     - ns
     - typ
     - met
     - routed logic
   * - hold slack, fast corner
     - at least 0
     - 0.1157
     - ns
     - typ
     - met
     - routed logic
   * - largest voltage across any terminal pair in th, gate to bulk under inversion excepted
     - at most 1.65
     - 1.5596
     - V
     - fast_cold
     - met
     - schematic
   * - decision valid ahead of the logic clock
     - at least 150
     - 694.74
     - ps
     - slow_cold
     - met
     - schematic
   * - root switch inside the window where both halves are low, least margin to its edges
     - at least 60
     - 65.15
     - ps
     - fast_cold
     - met
     - schematic with pi_core extracted
   * - trim step at the track-and-hold input
     - at least 1.8, at most 6
     - 2.2581
     - mV
     - slow_cold
     - met
     - schematic
   * - largest error of the model's located shift over full sweeps, with kT/C noise estimated from .noise
     - at most 62.5
     - 62.5
     - ps
     - typ
     - met
     - model, from the schematic with pi_core extracted


Plots
-----

Every plot below is written by ``make plots RUN=FOLDER`` from the folder of a whole
signoff run, except the pi_core layout, which ``make layout`` draws. Each plot's title
names its testbench, corner and netlist. The plots shown here come from the CI run of
commit 37aa30f (``make plots RUN=build/signoff/casweep`` in its clone). The steps plot
also reads the schematic steps of ``make steps-schematic``, which ran on the circuit of
commit e3c2c00.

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

The model's located-shift error of the prediction testbench is shown against the edge
position at the four corners, for shifts of +250 and -250 ps. Each panel's title gives
the worst error over every shift.

.. image:: model_error.png

pi_core is drawn by a klayout.db script with the kit's PCells. Its layout is shown below.

.. image:: pi_core_layout.png
