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

The table is written by `python3 -m casweep.spectable markdown` from signoff's
`spec/table.md` of `bash .ci/run` in a fresh clone of commit 37aa30f, whose verdict was
SIGNOFF PASS for both configurations, with one project row on the pending list
(mid_sweep_reset, under Known limitations). pi_core is drawn, and every testbench that
contains it simulates its extracted netlist (capacitance only).
Every other block is simulated from its schematic with estimated wire loads. signoff's own
table says "on the schematic" for every row of this configuration, so the last column
names the netlist behind each row instead: the schematic, the schematic with pi_core
extracted, the model (whose parameters come from block simulations with pi_core
extracted), the logic's RTL in Icarus, or the routed logic. The stretch rows are met at
every corner, with the steps within 59.1 to 67.0 ps.

| Row | Limit | Worst | Unit | Where | Status | From |
|---|---|---|---|---|---|---|
| smallest of the 16 sampling-instant steps | at least 47.5 | 59.088 | ps | slow_hot | met | schematic with pi_core extracted |
| largest of the 16 sampling-instant steps | at most 77.5 | 67.029 | ps | slow_cold | met | schematic with pi_core extracted |
| share of mismatch samples whose 16 steps all lie within 62.5 +/- 25 ps | at least 0.95 | 0.95 |  | slow_hot, mean of 40 samples | met | schematic with pi_core extracted |
| smallest step, stretch goal of 62.5 - 8 ps | at least 54.5 | 59.088 | ps | slow_hot | met (stretch) | schematic with pi_core extracted |
| largest step, stretch goal of 62.5 + 8 ps | at most 70.5 | 67.029 | ps | slow_cold | met (stretch) | schematic with pi_core extracted |
| comparator strobes from reset release to the done flag | at most 64 | 26 | strobes | typ sample 1 | met | schematic |
| offset left at the track-and-hold input after calibration | at least -4, at most 4 | -2.8666 | mV | slow_hot sample 4 | met | schematic |
| offset at the track-and-hold input before trim, printed only | no limit | -18.565 | mV | typ sample 1 | measured (stretch) | schematic |
| located shift of an edge moved 250 ps later, typical | at least 187.5, at most 312.5 | 250 | ps | typ | met | schematic with pi_core extracted |
| located shift of an edge moved 250 ps later | at least 187.5, at most 312.5 | 187.5 | ps | slow_hot | met | schematic with pi_core extracted |
| held-sample error less its error at 0.6 V, largest over 0.2 to 1.0 V | at most 6 | 2.522 | mV | fast_cold | met | schematic |
| held-sample error less its error at 0.6 V, smallest over 0.2 to 1.0 V | at least -6 | -2.8087 | mV | slow_cold | met | schematic |
| total power | at most 8 | 7.4556 | mW | typ | met | schematic with pi_core extracted, logic synthesised |
| largest model error on the 16 sampling instants, slow ramp | at most 10 | 6.0678 | ps | typ | met | model, from the schematic with pi_core extracted |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | typ | met | RTL in Icarus |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | met | RTL in Icarus |
| violations left after detailed routing | at most 0 | 0 |  | typ | met | routed logic |
| on-chip variation derate applied to the slack below | at least 5 | 5 | % | typ | met | routed logic |
| setup slack, slow corner | at least 0 | 0.0023 | ns | typ | met | routed logic |
| hold slack, slow corner | at least 0 | 0.0908 | ns | typ | met | routed logic |
| setup slack, fast corner | at least 0 | 0.1125 | ns | typ | met | routed logic |
| hold slack, fast corner | at least 0 | 0.1157 | ns | typ | met | routed logic |
| largest voltage across any terminal pair in th, gate to bulk under inversion excepted | at most 1.65 | 1.5596 | V | fast_cold | met | schematic |
| decision valid ahead of the logic clock | at least 150 | 694.74 | ps | slow_cold | met | schematic |
| root switch inside the window where both halves are low, least margin to its edges | at least 60 | 65.15 | ps | fast_cold | met | schematic with pi_core extracted |
| trim step at the track-and-hold input | at least 1.8, at most 6 | 2.2581 | mV | slow_cold | met | schematic |
| largest error of the model's located shift over full sweeps, with kT/C noise estimated from .noise | at most 62.5 | 62.5 | ps | typ | met | model, from the schematic with pi_core extracted |

signoff files the logic's rows, which run once, under typ. The row whose figure is the
model's located-shift error is the project's own: it holds the model's worst located
shift within one step at every corner, so that a slip that moves the model's parameters
fails it.

The locate testbench places its edge at the same time at every corner, not midway between
two of that corner's sampling instants. At slow_hot its threshold crossing falls within
a few picoseconds of an instant (read from the held samples of that run), so the two
sweeps resolve it on either side of that instant and the located shift reads 3 steps
(187.5 ps), one step off, as the row allows. The other corners read 4 steps.

`doc/locate_typ.png`, written by `python3 -m casweep.plots locate` from the same run's
locate testbench at typical (`make plots`), shows the two EDGE readings, 28 and then 0,
250 ps apart.

![Located edge at typical](doc/locate_typ.png)

### Power

The power testbench runs the whole circuit with the logic at typical (1.2 V, 27 C, 1 GHz
clock, a sample every 2 ns) and averages over exactly one sweep between two TICK toggles.
The analog part is the supply current of the whole circuit in ngspice, 5.33 mW. The
logic's share, 2.13 mW, is estimated in the same run by `casweep/logic_power.py`:
casweep_ctrl is synthesised onto the kit's standard cells (`rtl/synth.tcl`), the logic's
inputs of that run are replayed on the gate netlist in Icarus with the kit's cell models,
and OpenSTA reports the power of the sweep's activity at the typical Liberty corner. The
estimate has no clock tree and no placed wires, which it leaves out (a rough figure for
a tree over these flip-flops is 0.1 to 0.3 mW, not simulated). OpenSTA counts the
flip-flops' clock-pin energy twice (`doc/design_notes.rst`), about 1 mW too much, so the
logic's share as printed is an upper bound. The total is 7.46 mW against 8 mW.

### Model

`casweep/model.py` predicts where the logic locates an edge. The sampling instant of
position p (0 to 31) is the aperture plus p x 62.5 ps plus the error of phase p mod 16.
The held sample is the switch node at that instant plus kT/C noise of the hold capacitor,
and DEC is 1 where it exceeds VTH plus the offset left after calibration. The 32 decisions
of a sweep are searched as the logic does: as a circle, for the rise from 0 to 1, the
lowest where there are several.

The parameters come from block simulations at each corner (`casweep/model_bench.py`), with
pi_core extracted. The table gives them from the prediction testbench of the run above. A
23 ns run of pi_core, mux16, rootsel, sampclk and th, with each half's select held on each
code for one sample, gives each phase's delay, th on a ramp gives its own aperture, the
cal testbench gives the offset after calibration, and .noise on th in track mode,
integrated, gives the noise. The noise is therefore an estimate from .noise. The
prediction testbench then sweeps an edge across the 2 ns period in 1 ps steps and moves it
by +/-62.5, +/-250, +/-500 and +/-875 ps, across the wrap in both directions, with that
noise. The aperture is given modulo the 1 ns clock period, because the origin of EDGE is
not fixed.

| Corner | Aperture (ps) | Phase errors (ps) | Offset (mV) | Noise, from .noise (mV rms) | Worst located-shift error (ps) | Share within one step |
|---|---|---|---|---|---|---|
| typ | 223.4 | -3.9 to 3.4 | -0.71 | 0.128 | 62.5 | 1.0 |
| slow_hot | 848.4 | -7.8 to 7.3 | -2.32 | 0.144 | 62.5 | 1.0 |
| slow_cold | 776.7 | -4.0 to 3.6 | -0.21 | 0.108 | 62.5 | 1.0 |
| fast_cold | 855.2 | -3.1 to 3.5 | 0.79 | 0.119 | 62.5 | 1.0 |

Located shifts come in whole steps, so an edge whose two positions fall either side of a
phase boundary reads one step off, which is the 62.5 ps in every row. No case reads more
than one step off. The model testbench compares the model's 16 sampling instants with the
whole circuit's at typical: the whole circuit with the logic samples a 2 ns sawtooth
from 0.2 to 1.0 V through 50 ohm, each instant is read from the held voltage, corrected
for th's held error at that level, and the two sets agree within 6.1 ps (limit 10).
The planted slip that moves a model figure swaps two data inputs of mux16's even half
(ph4 and ph6). It puts phase errors of about +/-125 ps into the model, and the predicted
error grows to 1875 ps at every corner, with 83 % of the cases within one step,
which the project's row model_located (at most one step) catches.

### Logic

casweep_ctrl (`rtl/`) is checked by the logic testbench (`tb/logic.sh`), which runs three
simulations in Icarus: the reset test, which fails on any output left unknown after reset,
the sequence check in SystemVerilog, and the self-checking cocotb testbench around the
model (`tb/test_casweep_ctrl.py`). In the cocotb testbench the model decides DEC from the
trim code and from the phase that the logic's root and half selects pick. DEC changes
700 ps after each strobe and is captured on the next falling CKL, as in the circuit. The
testbench prints each check by name as it runs.

| Case | Checks | Result in the run above |
|---|---|---|
| offsets from code -2 to 33, beyond both ends of the trim range: final code and CAL_SAT | 36 | passed, DONE after 27 strobes each |
| DONE within 64 strobes | 1 | passed |
| noisy decisions near the boundary between codes 18 and 19: each bit follows the majority of its three votes | 24 | passed |
| edges swept across the period: EDGE against the model's search of the same decisions | 16 | passed |
| shifts of +/-62.5, +/-250, -500 and +/-875 ps, across the wrap in both directions | 8 | passed |
| no edge, switch node held low and then high: FOUND low, EDGE kept | 2 | passed |
| SWEEP paused and restarted | 1 | passed |
| RST_N in mid-sweep: reset values, calibration again, sweep | 3 | passed |
| select sequence of every test: the phase moves by at most one position a strobe | 6 | passed |

The planted logic slip (`tests/faults/last_vote_trim.patch`) makes each trim bit follow
the last of its three votes instead of their majority, and the noisy calibrations fail
4 checks in the same run.

### Logic through the stock flow

`make flow` (`flow/run.sh`) takes casweep_ctrl through the kit's stock OpenROAD flow
(`flow/config.mk`) on one thread. The constraints (`flow/constraint.sdc`) state CKL at
2 ns, every output within 1.0 ns of the rising CKL at the port, clock tree included, as
the testbenches delay the logic's outputs, and DEC valid 150 ps before the falling CKL that
captures it and held until 0.2 ns after the falling CKL that strobed it. RST_N and SWEEP
are asynchronous and enter synchronisers. The routed block is then timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5 %
derate on both early and late paths.

| Figure | Run above |
|---|---|
| violations left after detailed routing | 0 |
| setup slack, slow corner | +0.0023 ns |
| hold slack, slow corner | +0.0908 ns |
| setup slack, fast corner | +0.1125 ns |
| hold slack, fast corner | +0.1157 ns |
| cells, fill excluded | 402 |
| cell area | 7,394 um2 |
| die | 140 x 140 um, core 100 x 100 um |

The setup slack at the slow corner is thin. The path is DEC's own input path, whose window
at that corner lies between its hold and its setup, about 120 ps wide, because the clock
tree delays the capturing register's clock by about 0.4 ns. `doc/design_notes.rst`
gives what closed it.

### Mismatch

The steps testbench prints each sample's worst step error (its largest distance from
62.5 ps) in its log. Over the 40 samples of the run above the worst step error ranged
from 7.9 to 25.9 ps at slow_hot (38 of 40 within 25 ps) and from 7.8 to 23.9 ps at
slow_cold (40 of 40), which meets the 0.95 bar at both corners, at slow_hot exactly.
The random step error comes mostly from mux16 (about 6 to 7 ps sigma against its 3 ps
budget, most of it from the first NAND's data NMOS and the output NAND's PMOS of each
half, steps testbench at commit 4ea6f20) and from pi_core (3.34 ps at slow_cold and
2.60 ps at slow_hot for its worst step, pi_phases testbench with 20 samples,
`doc/design_notes.rst`). The two failing samples, draws 5 and 6, miss by 0.9 and 0.4 ps
on steps 6 and 2, whose systematic error is 0.9 and 2.5 ps in the nominal run. Their
steps alternate long and short, as a skew between the even and the odd half gives.
The root stayed at least 86 ps inside its window in every sample. The divider node Q
settled less than 60 ps before y fell in 5 of the 40 slow_hot samples (56 ps at the
least), under the plan's 60 ps, although the root, which Q times, still switched 152 ps
or more inside its window there.

The fixed seeds leave the yield at slow_hot without a sample to spare, so the steps
testbench was also run on 40 other draws at both slow corners (seed 4242, the command of
`make mismatch-seed SEED=4242` run with five cores, on the circuit of commit e3c2c00).
`python3 -m casweep.mismatch` summarises both. One slow_cold draw of seed 4242 fails at
start-up rather than on its steps: a runt pulse on y brought the first strobe forward,
the first ROOT change reached rootsel after the load meant to take it, and the sweep's
first step took two phases (126.3 ps). Its other 15 steps lie within 43.4 to 78.9 ps
(`doc/design_notes.rst`).

| Draw | Corner | Within 25 ps | Worst step error, mean (ps) | Sigma (ps) | Worst (ps) |
|---|---|---|---|---|---|
| fixed seeds, run above | slow_hot | 38 of 40 | 15.51 | 4.57 | 25.85 |
| fixed seeds, run above | slow_cold | 40 of 40 | 13.92 | 4.18 | 23.94 |
| seed 4242 | slow_hot | 40 of 40 | 13.91 | 3.87 | 23.36 |
| seed 4242 | slow_cold | 39 of 40 | 13.81 | 8.86 | 63.76 |

### mux16

mux16 is still the NAND tree of the run above (spice/mux16.sp is unchanged since commit
7065179). Its own figures come from two targets that run outside CI, both run on this
schematic when they were added in commit bba76b0. `make mux16-delays` drives each input
like pi_core's outputs, loads y with rootsel and sampclk, and gives each input's delay to y.

| Corner | Delay, least (ps) | Delay, most (ps) | Largest difference between adjacent inputs (ps) |
|---|---|---|---|
| typ | 514.69 | 514.96 | 0.22 |
| slow_hot | 798.64 | 799.88 | 1.22 |
| slow_cold | 695.51 | 696.52 | 1.01 |
| fast_cold | 353.79 | 354.07 | 0.23 |

`make mux16-mismatch` runs the steps testbench at slow_cold on signoff's 20 fixed samples
with the kit's mismatch switched off in every device outside mux16, and pi_core from its
schematic. Each step less the nominal run's same step has a sigma of 7.27 ps, each
sample's worst has a sigma of 4.39 ps, and the largest is 23.07 ps. The plan's budget for
mux16 is 3 ps. A first one-hot candidate, with every phase through the same gates, is
described in `doc/design_notes.rst` with the figures that keep it out of the circuit so far.

### pi_core, schematic and extracted

pi_core is drawn by `layout/pi_core.py` (`make layout`), which also writes the picture
below. Its configuration `signoff/pi_core.toml` reports zero DRC errors with the kit's
KLayout deck, an LVS match and 11,124 um2, and holds pi_core's own 16 phase steps,
loaded by multiplexer gates, within 62.5 +/- 15 ps at every locked corner and at
ff_hot_high (fast transistors, 1.32 V, 125 C, bcs passives), where its phases spread
furthest. Both of its planted faults, a ring resistor landed on the wrong neighbour
(caught by LVS) and a stage 2 mixer half fed from the wrong stage 1 phase (caught by the
step row), are caught in the same run. Its input buffers, output inverters and stage 2
ring resistors were enlarged to cut its random step error, and the devices that fight on
the timed edge of each mixer were narrowed so that the mixed phases stay centred over
process, supply and temperature (`doc/design_notes.rst`).

| Corner | Schematic steps (ps) | Worst error | Extracted steps (ps) | Worst error |
|---|---|---|---|---|
| typ | 57.4 to 69.7 | 7.2 | 60.1 to 65.6 | 3.1 |
| slow_hot | 57.2 to 68.9 | 6.4 | 59.4 to 65.4 | 3.1 |
| slow_cold | 56.5 to 64.8 | 6.0 | 59.1 to 67.7 | 5.2 |
| fast_cold | 58.9 to 70.9 | 8.4 | 58.5 to 66.5 | 4.0 |
| ff_hot_high | not run | | 57.6 to 69.6 | 7.1 |

The schematic figures come from `make rings` at commit e3c2c00, the extracted ones from
`signoff/pi_core.toml` in the CI run above (commit 37aa30f). The mixers were sized on the
extracted layout, whose wiring loads the stage 1 outputs. Without that wiring the
schematic misses the plan's 62.5 +/- 8 ps at fast_cold.

![pi_core layout](doc/pi_core_layout.png)

### Resistor rings

The phase interpolator's resistor rings are what sets casweep apart. The table gives the
16 phase steps of pi_core alone on the schematic, loaded by multiplexer gates, with its
rings and with a copy from which `benches/make_norings.sh` removes them. The figures come
from `make rings` at commit e3c2c00.

| Corner | Steps with rings (ps) | Worst error | Steps without rings (ps) | Worst error |
|---|---|---|---|---|
| typ | 57.4 to 69.7 | 7.2 | 43.0 to 78.6 | 19.5 |
| slow_hot | 57.2 to 68.9 | 6.4 | 48.7 to 82.3 | 19.8 |
| slow_cold | 56.5 to 64.8 | 6.0 | 42.3 to 97.3 | 34.8 |
| fast_cold | 58.9 to 70.9 | 8.4 | 45.0 to 76.7 | 17.5 |

The rings cut the worst step error by a factor of 2.1 to 3.1 at typ, slow_hot and
fast_cold, and by 5.8 at slow_cold.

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

`doc/crossed_corners.rst` gives each block's shortest testbench at the twelve crossings of
process, supply, temperature and passives that the locked corners leave out (`make
crossed`, commit e3c2c00). Every row was met at each of them. The steps lie within 57.4
to 70.3 ps there, the widest at ff_hot_high.

### CPU time

The last whole `bash .ci/run`, in a fresh clone of commit 37aa30f with an empty HOME, took
44 minutes on 8 cores and 17,423 CPU seconds (17,296 user and 127 system, `/usr/bin/time`
on the whole run). It is the run of the results table above. The machine's speed varies
by up to a factor of two between runs: the same circuits took 28 minutes and 11,639 CPU
seconds in one run and 58 minutes and 23,325 CPU seconds in another. The table gives each
testbench's time per run, the span from a run's command file to its last log in the same
run, from `python3 -m casweep.runtimes build/signoff/casweep` (and `build/signoff/pi_core`).
Every core ran one single-threaded simulation or the flow.

| Testbench | Simulated | Time per run (s) | Runs | Sum (s) |
|---|---|---|---|---|
| steps | 40 ns, whole sampling path and the steps driver | 101 to 192 | 84 | 10,447 |
| cal | 115 ns, front end and logic | 21 to 52 | 36 | 1,276 |
| locate | 228 ns, whole circuit and logic | 570 to 902 | 4 | 2,824 |
| power | 206 ns, whole circuit and logic, and the logic's estimate | 604 | 1 | 604 |
| hold | 35 ns | 22 to 33 | 4 | 110 |
| trim | 22 runs of about 10 ns | 36 to 52 | 4 | 174 |
| model | block runs, then 134 ns of the whole circuit and logic | 613 | 1 | 613 |
| prediction | block runs and the model's full sweeps | 97 to 194 | 4 | 531 |
| flow | stock OpenROAD flow and timing at two corners | 186 | 1 | 186 |
| logic | reset test, sequence check and cocotb testbench | 3 | 1 | 3 |
| prediction with the mux16 slip (fault) | as prediction | 100 to 165 | 4 | 511 |
| logic with the last-vote slip (fault) | as logic | 4 | 1 | 4 |
| pi_phases (pi_core.toml) | 9 ns, pi_core extracted | 10 to 21 | 5, plus 5 for a fault | 140 |

The run passed the 30 minutes aimed at, and the steps testbench (60 % of the CPU time)
and the locate testbench (902 s for its slowest run) took it there. The testbenches that
the model, the logic's cocotb testbench and the flow added, with their faults' reruns,
took 1,848 s, 17.7 % of the steps testbench's 10,447 s in the same run, within the fifth
allowed them. pi_phases at ff_hot_high, with its rerun for the fault, added about 30 s.
The mux16 targets (`make mux16-delays`, `make mux16-mismatch`) and `make crossed` run
outside CI and took none of it. The steps testbench is held to a 10 ps step limit,
because 12.5 to 20 ps limits put steps 1.5 to 2.4 ps off a converged run, and each of its
Newton iterations evaluates about 670 PSP transistors, half of them in mux16, in 4.0 to
4.6 ms.

## Known limitations

- mux16's random step error, 7.27 ps sigma at slow_cold with mismatch in mux16 alone
  (`make mux16-mismatch`), is more than twice its 3 ps budget, so the mismatch yield at
  slow_hot is met with no sample to spare on the fixed seeds (38 of 40). The first
  one-hot candidate gives 4.62 ps in the same measurement and was kept out of the circuit
  for its timing margins and phase load (`doc/design_notes.rst`).
- A reset in mid-sweep sets both halves' selects to code 0 at once, so the half that the
  root listens to can change its select while it drives y. No testbench runs this on the
  transistors, and it stands on the pending list.
- In 5 of the 40 slow_hot mismatch samples the divider node Q settles less than 60 ps
  before y falls (56 ps at the least), under the plan's 60 ps, although the root, which Q
  times, still switches 152 ps or more inside its window there.
- The steps testbench starts its sweep during start-up. In one slow_cold draw of seed 4242
  a runt pulse on y moved the first strobe, the root took the first ROOT change one strobe
  late, and the first step read 126.3 ps. Nothing bounds this start-up race yet.
- The locate testbench places its edge at one time for every corner, so outside typical it
  does not sit midway between two sampling instants, and at slow_hot the located shift
  reads one step short (187.5 ps, within the row's one step).
- The logic's share of power is an upper bound, about 1 mW high, because OpenSTA counts
  the flip-flops' clock-pin energy twice (see Power above).
- The logic's setup slack at the slow corner is 2.3 ps.
- The model is compared with the whole circuit at typical only, as the specification
  asks. At the other corners its parameters come from the same block simulations but are
  not compared with a whole-circuit run.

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
| `make crossed` | the shortest bench of each block at the twelve crossed corners of `benches/crossed.toml`, in `build/crossed.log` |
| `make comparator` | the comparator's kickback and decision time at three corners, in `build/comparator.log` |
| `make flow` | casweep_ctrl through the stock OpenROAD flow into `build/flow`, and its figures |
| `make mismatch-seed SEED=N` | the steps testbench's 40 mismatch samples at both slow corners (`SEED_CORNERS`) on seed N, summarised in `build/seedN.txt` |
| `make mux16-delays` | each input's delay through mux16 to y and the largest difference between adjacent inputs at the four corners, with mux16 driven like pi_core's outputs and loaded by rootsel and sampclk, in `build/mux16-delays.txt` |
| `make mux16-mismatch` | the steps testbench at slow_cold on 20 samples with mismatch in mux16 alone and pi_core from its schematic, and the spread of the steps against the nominal run, in `build/mux16-mismatch.txt` |
| `make steps-schematic` | the steps testbench at the four corners on the schematic, in `build/steps-schematic` |
| `make plots RUN=FOLDER` | the datasheet's plots in `doc/` from a whole sign-off run's folder and `build/steps-schematic` |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, the top level casweep.sp, estimated wire loads in wires.sp |
| layout/ | pi_core's layout generator |
| benches/ | ngspice testbenches, their stimulus and the logic's co-simulation wrapper |
| rtl/ | casweep_ctrl and its submodules, co-simulation wrappers |
| tb/ | the logic's testbenches: Icarus reset test, sequence check, cocotb testbench around the model |
| flow/ | the logic's stock OpenROAD flow: configuration, constraints, flow script and timing script |
| casweep/ | Python model, model bench, measurement code and plots |
| signoff/ | sign-off configurations (casweep.toml for the whole design, pi_core.toml for the drawn interpolator), the specification's limits, the pending list |
| doc/ | datasheet, design review, design notes, sample-period timing, crossed corners, plots |
| tests/ | unit tests and their cases, planted faults in tests/faults/ |

The datasheet, written for you as a user of the IP, is [doc/datasheet.rst](doc/datasheet.rst).
