Crossed corners
===============

The signed-off corners pair a slow process with low supply and a fast process with high
supply, and move the resistors and capacitors with the transistors. The crossings below
are what the supply, temperature and process ranges also allow. Each block's shortest
testbench was run once at each of them, outside CI, with `make crossed` at commit 69a1c3f
(`benches/crossed.toml`, nominal runs without mismatch). pi_core is the extracted layout,
every other block the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08
     - 125
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32
     - -40
     - wcs

Results
-------

Every row of the project that these testbenches print was met at every crossed corner.
The table gives the worst value over the five and where it occurred.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
   * - pi_core steps alone (pi_phases), least to greatest
     - 47.5 to 77.5 ps
     - 53.6 to 70.9 ps
     - ff_hot_low, ff_hot_low
   * - sampling-instant steps (steps), least to greatest
     - 47.5 to 77.5 ps
     - 54.9 to 70.4 ps
     - ff_hot_low, ff_hot_low
   * - root switch margin to the window (root_window)
     - 60 ps or more
     - 68.5 ps
     - ff_wcs_cold
   * - Q settled before y falls
     - 60 ps or more
     - 72.2 ps
     - ss_bcs_hot
   * - halves' high time
     - 45 % or more
     - 47.5 %
     - ss_bcs_hot
   * - select settled before the next root load
     - 60 ps or more
     - 266 ps
     - ss_bcs_hot
   * - held-sample error less its error at 0.6 V (hold)
     - -6 to 6 mV
     - -2.45 to 3.14 mV
     - ss_bcs_cold, ff_hot_low
   * - largest voltage across a terminal pair in th (hold)
     - 1.65 V or less
     - 1.622 V
     - ss_cold_high
   * - trim step at the track-and-hold input (trim)
     - 1.8 to 6 mV
     - 1.895 to 4.64 mV
     - ss_bcs_cold, ff_hot_low
   * - offset left after calibration (cal)
     - -4 to 4 mV
     - -3.10 mV
     - ss_bcs_hot
   * - comparator strobes to DONE (cal)
     - 64 or fewer
     - 26
     - every crossed corner
   * - DEC valid ahead of its capturing edge (cal)
     - 150 ps or more
     - 505 ps
     - ss_bcs_cold

Two cases failed in the first run of this set and were mended in the circuit. The trim step
fell to 1.73 mV at ss_bcs_cold and 1.77 mV at ss_cold_high, under the 1.8 mV that keeps the
trim range over 28 mV, so every capacitor of sa_latch's trim, reference and half-step
chains was made 12 % longer. The thinnest margins left are the terminal voltage in th at
ss_cold_high (28 mV under its limit) and the trim step at ss_bcs_cold (0.095 mV over its
limit). The set was run again on the circuit of commit 69a1c3f, with Q's keeper and the resized
pi_core, and every row above held.

The mismatch samples were not run at these corners, so the calibration residual there is
from the nominal run alone.
