Crossed corners
===============

The signed-off corners pair a slow process with low supply and a fast process with high
supply, at both ends of the temperature range, and move the resistors and capacitors with
the transistors. The crossings below are the other cases that the supply, temperature and
process ranges allow. Each block's shortest testbench was run once at each of them,
outside CI, with `make crossed` on the circuit of commit e3c2c00 (`benches/crossed.toml`,
nominal runs without mismatch). pi_core is the extracted layout, every other block the
schematic.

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
   * - ss_hot_high
     - ss
     - 1.32
     - 125
     - wcs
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
   * - tt_cold_low
     - tt
     - 1.08
     - -40
     - typical
   * - tt_cold_high
     - tt
     - 1.32
     - -40
     - typical
   * - tt_hot_low
     - tt
     - 1.08
     - 125
     - typical
   * - tt_hot_high
     - tt
     - 1.32
     - 125
     - typical
   * - ff_cold_low
     - ff
     - 1.08
     - -40
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ff_hot_high
     - ff
     - 1.32
     - 125
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32
     - -40
     - wcs

signoff/pi_core.toml also runs pi_phases at ff_hot_high in CI, where pi_core's phases
spread furthest.

Results
-------

Every row of the project that these testbenches print was met at every crossed corner.
The table gives the worst value over the twelve and where it occurred.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
   * - pi_core steps alone (pi_phases), least to greatest
     - 47.5 to 77.5 ps
     - 57.4 to 69.6 ps
     - ff_hot_low, ff_hot_high
   * - sampling-instant steps (steps), least to greatest
     - 47.5 to 77.5 ps
     - 57.4 to 70.3 ps
     - ff_hot_high, ff_hot_high
   * - root switch margin to the window (root_window)
     - 60 ps or more
     - 67.6 ps
     - ff_wcs_cold
   * - Q settled before y falls
     - 60 ps or more
     - 74.4 ps
     - ss_bcs_hot
   * - halves' high time
     - 45 % or more
     - 47.6 %
     - ss_bcs_hot
   * - select settled before the next root load
     - 60 ps or more
     - 266 ps
     - ss_bcs_hot
   * - held-sample error less its error at 0.6 V (hold)
     - -6 to 6 mV
     - -2.45 to 3.44 mV
     - ss_bcs_cold, ff_hot_high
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
     - -3.08 mV
     - ss_bcs_hot
   * - comparator strobes to DONE (cal)
     - 64 or fewer
     - 26
     - every crossed corner
   * - DEC valid ahead of its capturing edge (cal)
     - 150 ps or more
     - 713 ps
     - ss_bcs_cold

The steps at each crossing, least to greatest, in picoseconds:

.. list-table::
   :header-rows: 1

   * - Corner
     - pi_core alone (pi_phases)
     - Sampling instants (steps)
   * - ss_cold_high
     - 58.4 to 68.2
     - 60.2 to 67.1
   * - ss_hot_high
     - 58.5 to 68.9
     - 58.1 to 69.2
   * - ss_bcs_cold
     - 58.2 to 65.9
     - 59.7 to 65.4
   * - ss_bcs_hot
     - 59.3 to 65.6
     - 59.0 to 65.7
   * - tt_cold_low
     - 57.9 to 68.3
     - 60.2 to 66.5
   * - tt_cold_high
     - 59.3 to 65.1
     - 59.8 to 65.5
   * - tt_hot_low
     - 60.1 to 67.0
     - 59.4 to 67.6
   * - tt_hot_high
     - 58.9 to 66.8
     - 58.4 to 67.3
   * - ff_cold_low
     - 61.0 to 64.4
     - 60.9 to 63.8
   * - ff_hot_low
     - 57.4 to 66.4
     - 57.5 to 66.7
   * - ff_hot_high
     - 57.7 to 69.6
     - 57.4 to 70.3
   * - ff_wcs_cold
     - 58.6 to 67.8
     - 59.2 to 66.0

The thinnest margins are the terminal voltage in th at ss_cold_high (28 mV under its
limit) and the trim step at ss_bcs_cold (0.095 mV over its limit).

The mismatch samples were not run at these corners, so the calibration residual there is
from the nominal run alone.
