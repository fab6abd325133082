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

## Results

The table is signoff's `spec/table.md` from `bash .ci/run` in a fresh clone of commit
e6f2fa1, whose verdict was SIGNOFF OPEN: every row that is missed or not measured is
listed in `signoff/pending` with its reason. pi_core is drawn, and every testbench
simulates its extracted netlist (capacitance only). Every other block is simulated from its
schematic with estimated wire loads, which the table calls "on the schematic". The model,
the flow and the logic's bench around the model are not built yet, so their rows are not
measured. The stretch rows are missed at fast_cold, where the steps run from 51.9 to
71.5 ps.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest of the 16 sampling-instant steps | at least 47.5 | 51.938 | ps | fast_cold | 51.938 | 57.841 | met on the schematic |
| largest of the 16 sampling-instant steps | at most 77.5 | 71.542 | ps | fast_cold | 66.508 | 71.542 | met on the schematic |
| share of mismatch samples whose 16 steps all lie within 62.5 +/- 25 ps | at least 0.95 | 0.95 |  | slow_cold, mean of 40 samples | 0.95 | 0.975 | met on the schematic |
| smallest step, stretch goal of 62.5 - 8 ps | at least 54.5 | 51.938 | ps | fast_cold | 51.938 | 57.841 | missed on the schematic (stretch) |
| largest step, stretch goal of 62.5 + 8 ps | at most 70.5 | 71.542 | ps | fast_cold | 66.508 | 71.542 | missed on the schematic (stretch) |
| comparator strobes from reset release to the done flag | at most 64 | 26 | strobes | typ sample 1 | 26 | 26 | met on the schematic |
| offset left at the track-and-hold input after calibration | at least -4, at most 4 | -2.8666 | mV | slow_hot sample 4 | -2.8666 | 1.3042 | met on the schematic |
| offset at the track-and-hold input before trim, printed only | no limit | -18.565 | mV | typ sample 1 | -33.061 | -5.9485 | measured on the schematic (stretch) |
| located shift of an edge moved 250 ps later, typical | at least 187.5, at most 312.5 | 250 | ps | typ | 250 | 250 | met on the schematic |
| located shift of an edge moved 250 ps later | at least 187.5, at most 312.5 | 250 | ps | typ | 250 | 250 | met on the schematic |
| held-sample error less its error at 0.6 V, largest over 0.2 to 1.0 V | at most 6 | 2.522 | mV | fast_cold | 1.8495 | 2.522 | met on the schematic |
| held-sample error less its error at 0.6 V, smallest over 0.2 to 1.0 V | at least -6 | -2.8087 | mV | slow_cold | -2.8087 | -1.9317 | met on the schematic |
| total power | at most 8 |  | mW |  |  |  | not measured |
| largest model error on the 16 sampling instants, slow ramp | at most 10 |  | ps |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| on-chip variation derate applied to the slack below | at least 5 |  | % |  |  |  | not measured |
| setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| largest voltage across any terminal pair in th, gate to bulk under inversion excepted | at most 1.65 | 1.5596 | V | fast_cold | 1.331 | 1.5596 | met on the schematic |
| decision valid ahead of the logic clock | at least 150 | 694.74 | ps | slow_cold | 694.74 | 1535.6 | met on the schematic |
| root switch inside the window where both halves are low, least margin to its edges | at least 60 | 65.844 | ps | fast_cold | 65.844 | 166 | met on the schematic |
| trim step at the track-and-hold input | at least 1.8, at most 6 | 2.2581 | mV | slow_cold | 2.2581 | 3.7903 | met on the schematic |

The analog part draws 5.45 mW at typical during a sweep (power bench, same run); the
logic's share is not estimated yet. `doc/locate_typ.png`, written by
`python3 -m casweep.plots` from the same run's locate bench at typical, shows the two EDGE
readings, 28 and then 0, 250 ps apart.

![Located edge at typical](doc/locate_typ.png)

### Mismatch

The steps testbench prints each sample's worst step error (its largest distance from
62.5 ps) in its log. Over the 40 samples of the same run the worst step error ranged
from 9.1 to 27.5 ps at slow_hot (39 of 40 within 25 ps) and from 9.9 to 29.5 ps at
slow_cold (38 of 40), which meets the 0.95 bar at both corners, at slow_cold exactly.
The random step error comes mostly from mux16 (about 6 to 7 ps sigma against its 3 ps
budget, most of it from the first NAND's data NMOS and the output NAND's PMOS of each
half, steps testbench at commit 4ea6f20) and from pi_core (3.35 to 3.75 ps for its worst
step after its resizing, pi_phases testbench with 20 samples). Each failing sample fails
on step 7, which carries 6.1 ps of systematic error at slow_cold and 2.5 ps at slow_hot
in the nominal runs (`doc/design_notes.rst`). The root stayed at least
78 ps inside its window in every sample. The divider node Q settled less than 60 ps before
y fell in 7 of the 40 slow_hot samples (50 ps at the least), under the plan's 60 ps,
although the root, which Q times, still switched 155 ps or more inside its window there.

### pi_core, schematic and extracted

pi_core is drawn by `layout/pi_core.py` (`make layout`), which also writes the picture
below. Its configuration `signoff/pi_core.toml` reports zero DRC errors with the kit's
KLayout deck, an LVS match and 11,279 um2, and holds pi_core's own 16 phase steps,
loaded by multiplexer gates, within 62.5 +/- 15 ps at every corner. Both of its planted
faults, a ring resistor landed on the wrong neighbour (caught by LVS) and a stage 2 mixer
half fed from the wrong stage 1 phase (caught by the step row), are caught in the same run.
Its input buffers, output inverters and stage 2 ring resistors were enlarged to cut its
random step error (`doc/design_notes.rst`), at the cost of a wider pattern at fast_cold.

| Corner | Schematic steps (ps) | Worst error | Extracted steps (ps) | Worst error |
|---|---|---|---|---|
| typ | 58.4 to 69.7 | 7.2 | 57.7 to 65.5 | 4.8 |
| slow_hot | 59.0 to 66.1 | 3.6 | 57.5 to 66.2 | 5.0 |
| slow_cold | 59.4 to 68.7 | 6.2 | 57.5 to 71.6 | 9.1 |
| fast_cold | 51.7 to 66.2 | 10.8 | 53.0 to 70.6 | 9.5 |

The schematic figures come from `make rings` at commit 78ed72a, the extracted ones from
`signoff/pi_core.toml` in the CI run above. The schematic misses the plan's 62.5 +/- 8 ps
at fast_cold since the resizing.

![pi_core layout](doc/pi_core_layout.png)

### Resistor rings

The phase interpolator's resistor rings are what sets casweep apart. The table gives the
16 phase steps of pi_core alone on the schematic, loaded by multiplexer gates, with its
rings and with a copy from which `benches/make_norings.sh` removes them. The figures come
from `make rings` at commit 78ed72a.

| Corner | Steps with rings (ps) | Worst error | Steps without rings (ps) | Worst error |
|---|---|---|---|---|
| typ | 58.4 to 69.7 | 7.2 | 54.1 to 74.5 | 12.0 |
| slow_hot | 59.0 to 66.1 | 3.6 | 49.4 to 83.4 | 20.9 |
| slow_cold | 59.4 to 68.7 | 6.2 | 38.7 to 103.0 | 40.5 |
| fast_cold | 51.7 to 66.2 | 10.8 | 54.8 to 68.3 | 7.7 |

The rings cut the worst step error by a factor of 1.7 at typ and by 6 at the slow
corners. At fast_cold the copy without rings is more even. The fast_cold pattern grew
when the output inverters were made 0.16 um long to cut their mismatch, because their
PMOS weakens most there and moves the inverters' threshold (`doc/design_notes.rst`), and
the rings do not take that out.

### Comparator

No row judges the comparator's kickback and decision time, so they come from
`make comparator` (kick and dec testbenches, sa_latch with its SR latch on the schematic)
on the circuit of commit e1aefcb. The kick is the change of HOLD at the decision and 300 ps later; the
delay runs from the strobe to DEC at 0.5 mV and 10 mV of overdrive.

| Corner | Kick at the decision (mV) | Kick 300 ps later (mV) | DEC after strobe, 0.5 mV (ps) | DEC after strobe, 10 mV (ps) |
|---|---|---|---|---|
| typ | 5.44 | -0.04 | 392 | 298 |
| slow_cold | 1.66 | 0.75 | 731 | 531 |
| fast_cold | 8.67 | -0.94 | 247 | 191 |

### Crossed corners

`doc/crossed_corners.rst` gives each block's shortest testbench at the crossings of
process, supply, temperature and passives that the locked corners leave out (`make
crossed`). Every row was met there after the trim step was widened.

### CPU time

The whole `bash .ci/run` above took 26 minutes on 8 cores and 10,265 CPU seconds (10,226
user and 38 system, `/usr/bin/time` on the whole run), within the 14,000 CPU seconds that
keep a two-core machine inside CI's two hours. The machine's speed varies from run to
run: the locate testbench, which has not changed since, took 307 to 490 s a run here and
448 to 706 s in the run of commit d7b4142, which took 14,549 CPU seconds in all (13,492 at
commit 69a1c3f). The testbench changes since then save about 8 % of a whole run, an
estimate from single decks run outside CI: the steps testbench needs 6 % fewer Newton
iterations, each over 4 % fewer transistors, and the cal testbench about a fifth less CPU
time (`doc/design_notes.rst`). The rest of the difference is the machine. At the speed of
the d7b4142 run, the whole run would take about 13,300 CPU seconds.

The steps testbench is most of it. Its runs are held to a 10 ps step limit, because 12.5
to 20 ps limits put steps 1.5 to 2.4 ps off a converged run, and each of its Newton
iterations evaluates about 670 PSP transistors, half of them in mux16, in 4.0 to 4.6 ms.

| Bench | Simulated | Time per run (s) | Runs in CI |
|---|---|---|---|
| steps | 40 ns, whole sampling path and the steps driver | 76 to 153 | 84 |
| cal | 115 ns, front end and logic | 14 to 35 | 36 |
| locate | 228 ns, whole circuit and logic | 307 to 490 | 4 |
| power | 206 ns, whole circuit and logic | 337 | 1 |
| hold | 35 ns | 12 to 17 | 4 |
| trim | 22 runs of about 10 ns | 26 to 41 | 4 |
| pi_phases (pi_core.toml) | 9 ns, pi_core extracted | 7 to 13 | 4, plus 4 for a fault |
| logic | Icarus reset test and sequence check | 1 | 1 |

Each time is the span from a run's deck to its log in the same CI run, in which every
core ran one single-threaded simulation.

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
| `make comparator` | the comparator's kickback and decision time at three corners, in `build/comparator.log` |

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
