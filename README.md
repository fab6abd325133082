# casweep

casweep is an equivalent-time edge sampler, a hard IP block for a power-management chip on
IHP SG13G2. It samples a converter's attenuated switch node once every 2 ns, moves the
sampling instant in 62.5 ps steps across the 2 ns period, and reports the step at which the
switch node rises through a threshold, so that the controller can tune dead time.

A two-stage inverter phase interpolator (pi_core) makes 16 phases from the chip's 1 GHz
four-phase clock. The outputs of each stage are tied to their neighbours through rings of
rppd resistors, which even out the spacing of adjacent phases. A NAND-tree multiplexer
(mux16) selects one phase, a divide-by-2 (sampclk) turns it into the sample clock, and a
bootstrapped track-and-hold (th) and a trimmed StrongARM comparator (sa_latch) decide
whether the sample lies above the threshold pin VTH. The calibration and sweep logic
(casweep_ctrl) trims the comparator at start-up and steps the phase during a sweep.

```
 CK0..CK270 --> pi_core --8 even--> mux16 even half --+
                 (rppd rings) --8 odd--> odd half ----+-- root --y--> sampclk --S----> th --HOLD--> sa_latch --> sr_latch --> DEC
                                          ^    ^        ^               |  +--CKC (strobe) ------------^
                                        SELE  SELO   rootsel <---------+  +--CKL --> casweep_ctrl --TRIM, CAL--+
                                          +-----+-------+---- ROOT, SELE, SELO ------/        DONE CAL_SAT EDGE FOUND TICK
 SW (50 ohm) --> th        VTH (vthcap, 10 pF on chip) --> th, sa_latch
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CK0, CK90, CK180, CK270 | input | 1 GHz four-phase clock, rail to rail |
| SW | analog input | attenuated switch node, 0.2 to 1.0 V, from 50 ohm |
| VTH | analog input | 0.6 V threshold from a source of 200 ohm or less, decoupled inside the IP by 11.6 pF of MIM (vthcap) |
| RST_N | input | asynchronous reset, low active; its release starts calibration |
| SWEEP | input | while high after calibration, the edge search runs; when it falls the phase is kept and the next sweep starts from it |
| DONE | output | calibration finished, at most 27 strobes after reset release (26 in the cal bench) |
| CAL_SAT | output | calibration ended on code 0 or 31 |
| EDGE[4:0] | output | position of the last located rising edge, in 62.5 ps steps |
| FOUND | output | the last completed sweep saw a rising crossing |
| TICK | output | toggles after every completed sweep |
| DEC | output | raw comparator decision |

Only differences of EDGE are meaningful, taken modulo 32 as ((E2 - E1 + 16) mod 32 - 16)
steps, because the origin is set by the divider's state. A reset returns the phase to
position 0 and can move that origin, so EDGE values from before and after a reset must not
be compared.

Calibration draws about 37 uA from VTH through the switch that samples it. Through 200 ohm
the pin stands 6 to 8 mV low at DONE and is back within 0.5 mV of its source 6 to 8 ns
later, which the trimmed offset tolerates (cal bench, every corner). A source of higher
resistance leaves the pin low for longer after DONE, and the calibration residual is then
not guaranteed.

The logic captures DEC on the falling CKL, which comes with the next sample, because at
ss, -40 C and 1.08 V the comparator resolves 0.9 to 1.0 ns after its strobe. Each trim bit
therefore skips the read that still belongs to the previous trial code, and then takes a
majority of three. `doc/timing.rst` gives the sample period's timing at each corner.

@@RESULTS@@

## Getting started

You need the sign-off command `signoff`, which judges every figure against the
specification. It is installed on the project's machines and is not part of this
repository. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, one command sets up everything and runs the main job, the whole
circuit locating an edge at typical, with a plot of the two sweeps in
`doc/locate_typ.png`:

    make locate

The tests, which install what is missing and then run `make test` (unit tests, then
`signoff run` on every configuration in `signoff/`), are run by:

    bash .ci/run

Other targets:

| Target | What it does |
|---|---|
| `make rtl` | builds the logic's co-simulation images |
| `make layout` | draws pi_core (`layout/pi_core.py`) into `build/layout/pi_core.gds` and `doc/pi_core_layout.png` |
| `make reset-test` | runs the logic's Icarus reset test and sequence check |
| `make rings` | pi_core's steps with and without its resistor rings at the four corners, in `build/rings/steps.txt` |
| `make crossed` | the shortest bench of each block at the crossed corners of `benches/crossed.toml`, in `build/crossed.log` |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, the top level casweep.sp, estimated wire loads in wires.sp |
| layout/ | pi_core's layout generator |
| benches/ | ngspice testbenches, their stimulus and the logic's co-simulation wrapper |
| rtl/ | casweep_ctrl and its submodules, co-simulation wrappers |
| tb/ | Icarus reset test and sequence check of the logic |
| casweep/ | Python measurement code |
| signoff/ | sign-off configurations (casweep.toml for the whole design, pi_core.toml for the drawn interpolator), the specification's limits, the pending list |
| doc/ | design review, design notes, sample-period timing, crossed corners, plots |
| tests/ | unit tests and their cases, planted faults in tests/faults/ |
