Sample-clock timing
===================

The multiplexer root output y clocks the divider in sampclk, and every rising edge of y
toggles it. The divider's own output node Q is high while the sample clock S is high,
so Q rises on the rising y that samples and falls on the rising y that follows. S is
taken from Q through two stages, because it drives both switches of th and the strobe
line. The logic clock CKL is Q's complement, taken through one stage.

rootsel loads ROOT while y is low and Q is high, so the root moves once in every sample
period, on the falling y after the sampling edge. The root then switches inside the
window in which both halves of mux16 are low. The load pulse ends when the next rising y
comes from the other half, and that edge also passes each half's staged select from its
register in mux16 into the half. Only the half that the root has just left sees a new
select, so it settles while the half is idle.

One sample period
-----------------

The events follow each other in this order, each figure being measured at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Rule
   * - selected half rises, y rises
     - y rises a root stage after the half, the same for all 16 phases
   * - Q settles
     - at least 60 ps before y falls, rising or falling
   * - S rises, th holds
     - the sampling instant
   * - y falls with Q high, load rises
     - rootsel loads ROOT, and the root switches at least 60 ps from both edges of the
       window in which both halves are low
   * - y rises from the other half, load falls
     - S falls and CKL rises, each half's staged select enters its half
   * - CKL + 1.0 ns at most
     - ROOT and the next select of each half reach rootsel and mux16
   * - next load that returns the root to the idle half
     - the select has settled through that half at least 60 ps earlier

The halves stay high for at least 45 % of the 1 ns clock period, so that Q has time to
settle and the window stays long.

Figures
-------

The steps testbench prints the figures below, each the worst over the 16 steps after
12.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``half_to_q_ps``
     - greatest time from the selected half's rise to Q's rise at mid-supply
   * - ``half_to_s_ps``
     - greatest time from the selected half's rise to S's rise at mid-supply
   * - ``half_high_pct``
     - least high time of the selected half, in percent of the 1 ns clock period
   * - ``q_margin_ps``
     - least time from Q passing 90 % (rising) or 10 % (falling) of the supply to the fall
       of the y pulse that toggled it
   * - ``root_delay_ps``
     - greatest time from y's fall to the root switch
   * - ``root_after_open_ps``
     - least time from the later of the two halves' falls to the root switch
   * - ``root_before_close_ps``
     - least time from the root switch to the earlier of the two halves' next rises
   * - ``root_margin_ps``
     - the lesser of the two above (row root_window)
   * - ``select_margin_ps``
     - least time from a staged select settling through its half to the load that
       returns the root to that half. The select has settled when the last of the
       half's three select lines has crossed mid-supply, plus the half's delay from its
       selected phase to its output, measured at the half's next rise.
   * - ``worst_step_error_ps``
     - largest distance of a step from 62.5 ps

Timing per corner
-----------------

Each row comes from one run of the steps testbench on the schematic, with
``signoff sim signoff/casweep.toml steps --corner CORNER --samples 0``. The last two
columns belong to the calibration testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half to Q (ps)
     - Half to S (ps)
     - Half high (%)
     - Q settled before y falls (ps)
     - y fall to root switch (ps)
     - Root after window opens (ps)
     - Root before window closes (ps)
     - Select settled before next load (ps)
     - Strobe to DEC (ps)
     - DEC to its capturing edge (ps)
   * - typ
     -
     -
     -
     -
     -
     -
     -
     -
     -
     -
   * - slow_hot
     -
     -
     -
     -
     -
     -
     -
     -
     -
     -
   * - slow_cold
     -
     -
     -
     -
     -
     -
     -
     -
     -
     -
   * - fast_cold
     -
     -
     -
     -
     -
     -
     -
     -
     -
     -
