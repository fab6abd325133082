Sample-clock timing
===================

The multiplexer's root output y clocks the divider in sampclk, and every rising edge of y
toggles it. The divider's own output node Q is high while the sample clock S is high, so
Q rises on the rising y that samples and falls on the rising y after it. S is taken from
Q through two stages, because it drives both switches of th and the strobe line, and the
logic clock CKL is Q's complement through one stage. While y is low, Q is held by a weak
keeper that forms a latch with the divider's first stage. At power-up y cannot start
until rootsel has a defined root, which needs a defined Q, so the keeper is what starts
the sample clock.

rootsel loads ROOT while y is low and Q is high, so the root moves once in every sample
period, on the falling y after the sampling edge, and switches inside the window in which
both halves of mux16 are low. The load pulse ends when the next rising y comes from the
other half. At that moment the select register in mux16 passes each half's staged select
into the half. Only the half that the root has just left receives a new select, and it
settles there while the half is idle.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Block
     - Pin
     - Description
   * - sampclk
     - q
     - divider node, high while S is high, the qualifier of the load clock
   * - rootsel
     - load
     - load clock, high while y is low and q is high; ROOT is taken on its rise
   * - mux16
     - load
     - the select registers take sele and selo while load is high and pass them into
       the halves when load falls

A select register has a master that is open while load is high and a slave that is open
while load is low, each clocked through mux16's own buffers from load. The slaves close
two inverters before the masters open, so that a select that is already waiting cannot
reach its half while the root is still on it. mux16 does not load y.

One sample period
-----------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Event
     - Rule
   * - selected half rises, y rises
     - y follows the half through the root stage, the same for all 16 phases
   * - Q settles
     - at least 60 ps before y falls, rising or falling
   * - S rises, th holds
     - the sampling instant
   * - y falls with Q high, load rises
     - rootsel loads ROOT, and the root switches at least 60 ps from both edges of the
       window in which both halves are low
   * - y rises from the other half, load falls
     - S falls and CKL rises, and each half's staged select enters its half
   * - CKL + 1.0 ns at most
     - ROOT and the next select of each half reach rootsel and mux16
   * - next load that returns the root to the idle half
     - the select has settled through that half at least 60 ps earlier

The halves must stay high for at least 45 % of the 1 ns clock period, so that Q has time
to settle and the window stays long.

Figures
-------

The steps testbench prints the figures below after its 16 steps. Each is the worst over
the sample periods of the sweep. The sweep is taken from the sampling clock's second edge
after 1.5 ns (its clocks start at 0.5 ns, and the period after its first edge has not
settled yet), at the first period from there that is longer than 2 ns by more than 10 ps.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``half_to_q_ps``
     - greatest time from the selected half's rise to Q's rise, both at mid-supply
   * - ``half_to_s_ps``
     - greatest time from the selected half's rise to S's rise, both at mid-supply
   * - ``half_high_pct``
     - least high time of the selected half, in percent of the 1 ns clock period
   * - ``q_margin_ps``
     - least time from Q passing 90 % (rising) or 10 % (falling) of the supply to the
       fall of the y pulse that toggled it
   * - ``root_delay_ps``
     - greatest time from y's fall to the root switch
   * - ``root_after_open_ps``
     - least time from the later of the two halves' falls to the root switch
   * - ``root_before_close_ps``
     - least time from the root switch to the earlier of the two halves' next rises
   * - ``root_margin_ps``
     - the lesser of the two above (row root_window)
   * - ``select_margin_ps``
     - least time from a staged select settling through its half to the rise of the
       load that returns the root to that half. The select has settled when the last of
       the half's three registered select lines has crossed mid-supply, plus the half's
       delay from its selected phase to its output, measured at the half's next rise.
       This bounds a change at any level, because a select enters the tree at the same
       gates as the data.
   * - ``worst_step_error_ps``
     - largest distance of one of the 16 steps from 62.5 ps

Timing per corner
-----------------

Each row comes from the nominal runs of the steps and cal testbenches in
`bash .ci/run` on a clean clone of commit 37aa30f, with pi_core extracted from its
layout and every other block from its schematic. All times are in picoseconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half to Q
     - Half to S
     - Half high (%)
     - Q settled before y falls
     - y fall to root switch
     - Root after window opens
     - Root before window closes
     - Select settled before next load
     - Strobe to DEC
     - DEC to its capturing edge
   * - typ
     - 294
     - 398
     - 49.8
     - 234
     - 123
     - 144
     - 270
     - 730
     - 429
     - 1331
   * - slow_hot
     - 462
     - 625
     - 48.4
     - 83
     - 188
     - 332
     - 167
     - 274
     - 687
     - 938
   * - slow_cold
     - 462
     - 625
     - 52.8
     - 106
     - 191
     - 266
     - 124
     - 444
     - 942
     - 695
   * - fast_cold
     - 199
     - 269
     - 49.7
     - 319
     - 83
     - 65
     - 327
     - 983
     - 303
     - 1536

At fast_cold the root comes earliest, 65 ps after the later half falls, which is the
least margin to the window at any corner. At slow_cold the halves are high for 53 % of
the period and the root switches 124 ps before the window closes.

In the mismatch samples of the steps testbench of the same run, the root stayed at least
133 ps inside its window at slow_hot and 86 ps at slow_cold. Q settled less than 60 ps
before y fell in 5 of the 40 samples at slow_hot (56 ps at the least), under the rule
above, while the root still switched 152 ps or more inside its window in those five.

During calibration the comparator's inputs lie within a fraction of a trim step of each
other, so it can resolve late. In the cal testbench's mismatch samples of the same run,
the least decision setup was 578 ps at slow_cold. The row dec_setup judges the nominal
runs only. The majority of three votes would tolerate one decision that resolved too late.
