# AVERS

AVERS (Arc, Voltage and Environment Regression Sampler) characterises the lpflow cells of the
sky130_fd_sc_hd library from their transistor netlists. It reads a cell's netlist, works out its
function, pins, rails and arcs, runs ngspice at a corner and writes NLDM Liberty that OpenSTA and
Yosys read. Every number it writes comes from its own ngspice runs. The kit's Liberty is read only
for its header (units, thresholds, slew derate, driver waveform) and for each cell's index grids.

## Set-up

Two commands do all of it on a machine that has the tools below:

    make demo     # builds the venv, discovers two cells, writes build/lib/tt_025C_1v80/avers.lib for cells.txt
    make test     # pytest, the library, the leakage library and the sweep written afresh, the mapping, signoff run, then the pending list

`make test` is the command that CI runs (`.ci/run`, which installs `make` and `patch` first).

The set-up needs the package registry (PyPI), because `make setup` builds `.venv` and installs AVERS
and its packages into it with pip. `make demo` then characterises the six cells of `cells.txt` from
their Magic extractions. On a terminal a progress bar counts the ngspice jobs, and elsewhere a line
is printed as each job ends. In CI on two cores (`.ci/run` in a fresh clone at commit e4139e5,
2026-12-21), `make lib` took 383 s for the extractions and 31 ngspice jobs, `make leak` 4 s, pytest
316 s, `avers sweep` of the three cells of `cells-ci.txt` 982 s for 35 ngspice jobs (13 of the first
design, 2 of the temperature cross-check, 12 of four rounds of added points and 8 of the crossover
checks) and 192 targets fitted five times each (683 s of fits summed over targets, against 1041 s of
ngspice analysis), `make map` 3 s, `signoff run` 121 s, and the whole run 31 min 37 s. The sweep's
budget on two cores is 16 min, and this run took 16.4 min. A second clean-clone run at commit 3a51174,
with the same code, took 19.3 min for the sweep (1156 s, 793 s of fits, 1238 s of analysis) and
36 min 23 s in all, because run times on this machine vary by about a fifth from one hour to the next.
Most of the `make lib` time goes to internal power, whose runs must last until the supply current
has settled (see Method). A second `make demo` in the same folder took 16 s, with every job served
from the cache.

`make bench` writes the sample and the sweep again with `--no-cache` and prints each ngspice job's
wall time, model load, the analysis time of its measured transients, of its coarse runs that find a
window and of the runs thrown away (a run with too few points on its edge or too short a tail, run
again), how its windows were found and the ratio of wall time to load plus measured time. Its
last line gives the thrown-away analysis as a share of all transient analysis, against a target of
5%. It is a benchmark and gates nothing.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch, one thread a run |
| Magic 8.3 | C-only extraction of the kit's layout |
| sky130A PDK at `$PDK_ROOT` | netlists, layouts, LEF, the shipped Liberty header and the device models (`libs.tech/combined`) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA (`sta`) | reads the written Liberty in the tests, through the scripts in `sta/` |
| Yosys 0.69 | maps the designs of `tests/cases/` onto every written and committed Liberty (`synth/map.ys`) |
| Python 3.11 | networkx, sympy, numpy, scipy, scikit-learn, joblib, threadpoolctl, matplotlib, liberty-parser, click, rich |

Every package that AVERS depends on is served by PyPI, liberty-parser included, so none is replaced.

## Commands

| command | what it does |
|---|---|
| `avers discover CELL` | prints the function, pins, pg_pins with pg_type, related power and ground pins, every arc with related_pin, timing_type and timing_sense, then the OFF transistors on each supply-to-ground path of every input state, each state's minimal leakage groups and the cell's groups (`--json` for JSON) |
| `avers extract CELL` | Magic extraction of the kit's layout with coupling capacitance and no resistance, into `build/extracted/CELL.spice` with the kit's port order |
| `avers lib cells.txt --at 1.8V,25C` | characterises the listed cells at one corner and writes `build/lib/<corner>/avers.lib` and `avers.json` |
| `avers leak cells.txt --corner tt` | takes the leakage of every input state of the listed cells at one corner, checks each state's operating point against discovery, and writes `build/leak/<corner>/avers_leak.lib`, `avers_leak.json` and `report.md` |
| `avers sweep cells.txt --vdd 1.4:1.95 --temp -40:125 --samples 40 --seed 7` | runs the listed cells' arcs and leaking states over a box of supply and temperature, fits each target with scikit-learn, gates the fits at held-out points and writes `build/sweep/<box>/` |
| `avers gate build/sweep/<box> --lib LIB` | gates a sweep's written models again at its held-out points, scans its crossovers again and replays their direct checks, holds its left-out targets and failing checks to `signoff/pending` (`--pending`) and checks both cross-checks |
| `python -m avers.mapping LIB...` (`make map`) | maps the adder and the latch design of `tests/cases/` onto each Liberty with Yosys and judges the log |
| `avers predict build/sweep/<box> --at 1.55V,85C` | prints every written target of a sweep at one supply and temperature, flagged where it is extrapolated (`--json` for JSON) |

The options `--jobs N` (ngspice processes at once, default the cores), `--netlist extracted|kit`
(default `extracted`) and `--out DIR` (default `build`) may stand before or after the command, and
where both are given the one after the command is used. `lib` takes `--process` (default `tt`, and
only a process the kit ships a Liberty of) and `--no-cache`, which runs every deck again and stores
what it gives. `lib` and `leak` take `--prob A=0.9,SLEEP=0.1`, each input's probability of being 1
(0.5 for a pin not named), which weights `cell_leakage_power`. A pin named applies to every listed
cell that has it, and a pin that no listed cell has is an error. `cells.txt` holds one full cell name
a line, and `#` starts a comment. `avers --version` prints the version.

| exit status | meaning |
|---|---|
| 0 | done, and every listed cell written |
| 1 | a bad input, a missing tool, a failed simulation or a cell left out, with one line starting `avers: error:` for each |
| 2 | a usage error from the option parser (an unknown option, a missing argument), with its usage text |
| 130 | interrupted (Ctrl-C), with one line and nothing written |

Files are written under a temporary name and renamed. A cell whose runs fail is left out of the
library, named on stderr and in a comment line of the Liberty (`/* Left out: ... */`), and the
command exits with status 1. `avers lib` ends with the library's full path and a line that counts
the ngspice jobs simulated and those taken from the cache, with their arc steps.

A command holds a lock on its `--out` folder while it runs, so a second `avers` on the same folder
stops at once with one line that names the holder's process and command. An interrupt stops the
queued jobs and kills the running ngspice processes. The workers and their ngspice processes end
with the avers process, `kill -9` included, because each is started with the kernel's parent-death
signal.

`avers leak` takes its corner as `--corner`, either a corner the kit ships (`tt_025C_1v80`) or a
process alone, which means that process at 1.80 V and 25 C (`--corner tt` is `tt_025C_1v80`). Any
other point is given as `--at 1.55V,85C` with `--process`, as for `avers lib`. Each cell is one
ngspice job with one model load, cached as `avers lib`'s jobs are, and it measures each state through
the same code as `avers lib`. The library holds each cell's area, pg_pins, pins (direction, related
power and ground pins, function, power_down_function, isolation and clock attributes), the latch
group, one `leakage_power` group a state and `cell_leakage_power`, and no capacitance or timing.
`avers_leak.json` and `report.md` give for each state its probability, the current drawn from each
rail, well and input in pA, the total in the kit's leakage_power_unit (nW), the state's minimal
groups and the path check's figures. A failed run or a failed path check is an error that names the
cell, the state and the path, and then nothing is written.

`avers runtime` is not built yet and stands on `signoff/pending`.

## Limits of the written library

- Leakage is written for every input state, and for each stored bit of a latch's holding states.
- One test case is a listed miss, marked as an expected failure so that it does not fail CI. The fall
  energy of clkinvkapwr_2 at 0.122474 ns and 0.0427662 pF is 2.1% from a hand integral of the KAPWR
  current alone, over the 2% of that check, because the output PMOS's nwell junction returns 1.46 fJ
  through VPB, which the written figure counts as supply energy. Against every supply current together
  the figure agrees to 0.01% (`tests/test_internal_power.py`).
- An input pin's `internal_power` holds only the edges that move no output, one group for each state of
  the other pins with its `when` (A of isobufsrc_4 while `SLEEP`). The kit writes one table without
  `when` instead. An edge that moves an output is counted once, in the output's group.
- At enable slews of 0.5 and 1.5 ns the latch's min_pulse_width is shorter than the enable's full
  ramp, so the shortest pulse that still works is a clipped triangle. The kit's own figures there equal
  the ramp's duration.
- A holding state's `.op` is converged only to ngspice's default `abstol` of 1e-12 A, while the latch's
  rail currents there lie between 1e-13 and 1e-10 A. Started from the end values of a different write,
  the same state's figures moved by up to 7.4e-4 of the total and 1.1e-3 on one rail at the sweep's far
  corners, and by 2.4e-5 at tt_025C_1v80. A run at `reltol=1e-6`, `abstol=1e-16` and `vntol=1e-9` gave
  one value for both starts, 4e-3 from either default result at 1.4 V and 125 C. The leakage of the
  holding states is therefore known to a few parts in a thousand, and the tolerances are not yet
  tightened.
- ABC's `read_lib` refuses a library of fewer than three cell classes, so a library of one or two
  cell functions cannot be mapped onto (the one-cell library of `tests/cases/cells_one.txt` gives
  `Library with only 1 cell classes cannot be used`).

## Mapping

Yosys maps two designs of our own onto every Liberty that CI writes (`build/lib/*/avers.lib`) and
every one committed under `libs/`. `tests/cases/adder_mux.v` is a four-bit adder with a 2-to-1 mux,
and `tests/cases/hold_latch.v` a latch on `q` that is transparent while `en` is high. `make map` runs
`synth/map.ys` through `python -m avers.mapping` once for each design and Liberty, in a run folder
under `build/map/` that keeps the filled script, the log and the mapped netlist. The script reads the
Liberty with `read_liberty -lib`, then runs `synth`, `dfflibmap`, `abc`, `opt_clean`, `stat` and
`write_verilog`.

Before Yosys runs, the cell functions are checked for functional completeness by Post's criterion,
and the latch design also needs a cell with a latch group. A library that fails is named with the
reason ("monotone and preserves 0 and 1, so it cannot make an inverter"). A run fails on a Yosys
error, a non-zero exit, a missing `stat` section, a `$_` cell left unmapped or a warning. Two
warnings are let through by their exact text: `Latch inferred for signal` for the latch design's own
`q`, which Yosys prints for every RTL latch, and ABC's `The network is combinational`, which ABC's
script prints for every design without flip-flops. The latch must map onto the library's latch cell
(inputisolatch_1).

A refined power table names a `power_lut_template` of its own size (`avers_power_9x7`), as the delay
tables do. ABC's Liberty reader aborts on a table whose indices outrun its template, while OpenSTA
reads it without a word, so the writer parses every library it writes and refuses one whose table
does not match its template's axes and points.

## Sweep

`avers sweep` samples a box of supply and temperature at one process (`--process`, default `tt`).
The first design holds the box's four corners, its four edge midpoints and Latin hypercube points
seeded by `--seed`, `--samples` in all (16 to 400). The held-out set is max(20, samples/2) points of
a second hypercube seeded by seed + 1000, eight of them moved onto the box's edges, two to an edge.
Ten held-out points proved too few: a target written at one seed missed at another seed's points.
Points are rounded to 1 mV and 0.1 C. A held-out point that falls on a training point, or a candidate
point (below) that falls on either, is moved by 1 mV, or by 0.1 C when it lies on a supply edge, and
two equal training points are an error. The reference corner is found by `avers lib`'s rule at the
box's centre (tt_025C_1v80 for the defaults) and gives the header and the grids. It is run as one
more point, inside the box or not, that neither fits nor gates anything, so the cross-check against
`avers lib` can run for every box. A box that reaches outside 1.28 to 1.95 V or -40 to 125 C is swept
and flagged as extrapolated.

The targets are:

| target | where | value |
|---|---|---|
| delay, slew | each arc and output edge, at kit index 1, 4 and 7 of index_1 and of index_2 (nine points) | s, as in `avers lib`'s tables |
| leakage | each input state (each stored bit of a latch's holding states) | current drawn from each rail above 0 V, sign kept; the state's total is their sum |

Setup, hold and pulse width are not swept. The steps are `avers lib`'s own decks, with rails,
inputs, load and `option temp` set in each step, its echoed temperature and rails checked, and its
window predicted from the sub-grid's earlier points. A sweep step writes no supply currents, so its
run stops once the output edge has settled and the input has crossed its threshold. Its time step is
at most 1/30 of the output edge, half as fine as `avers lib`'s, because the sweep did not fit in CI's
hour at 1/60 (row W2 of the design review), and a run is accepted only with at least 25 points on its
output edge (20 in `avers lib`). The sweep's jobs for the reference corner and eight
training points of the six cells, run at both limits on the tree that became commit aee4eab, differed by at
most 0.45% (5.7 ps) in any delay or slew. A job holds one
input pin (or the leakage) of one cell over a block of at most 960 transients, and loads the models
once.

Each target is fitted on its own over (V, T), on the training points alone:

- Timing is fitted in linear space on standardised (V, T) and values, because a delay can be
  negative. The candidates are ridge on a polynomial of degree 2, 3 or 4 (`RidgeCV`) and a Gaussian
  process (constant times an anisotropic RBF plus white noise with a floor of 1e-10, normalised
  values, 1e-6 on the kernel's diagonal, no restarts, a fixed seed).
- Leakage is fitted rail by rail on (V, 1/T, V/T, log T), T in kelvin, in log space of
  max(|I|, 1e-3 pA) with the sign of the rail's values above that floor, or in linear space where
  those values change sign. The candidates are ridge of degree 1 or 2 and the same Gaussian process.
- The model is chosen by shuffled 5-fold cross-validation scored by the gate's own measure, the
  smallest largest out-of-fold error winning and a tie (within 1e-9) going to fewer parameters. A fit
  fails only when the optimizer run that it keeps reports failure or its log-likelihood is not finite,
  and a failed candidate is out of the choice. A run that L-BFGS-B ends in a line-search stall is
  probed first. Each hyperparameter is stepped by 0.001 (in log units) either way within its bounds,
  and the run counts as converged when no step lowers the objective, taken again at the returned
  theta, by more than L-BFGS-B's own relative tolerance (2.2e-9). A stall at a minimum comes from
  roundoff, and whether it happens depends on the host's BLAS kernels. ConvergenceWarnings and the
  stalls taken as converged are recorded with the target.

The first design is not the last. After each fit, the chosen candidate's five fold models of every
target are evaluated at 1000 candidate points (a hypercube seeded by seed + 2000), and a target's
disagreement at a point is the range of its five predictions over the gate's bound there, taken at the
whole-set model's value. A cell whose largest disagreement exceeds 0.5 gets a round of eight added
training points, at most `--rounds` rounds (default 4, 0 to 10):

- The points are picked by falling disagreement (the largest over the cell's targets), each at least
  1/20 of the box's diagonal (in units where each side of the box is 1) from every training point the
  cell has, earlier rounds included, and from the others of its round. Without the earlier rounds in
  that rule, a point added in one round sits in one fold's test set, that fold still disagrees there,
  and the same point wins again.
- A round runs one ngspice job for the cell, holding its leakage states and every input pin's arcs at
  the eight points, so a round placed by a leakage target gets leakage values there. When every deck
  still read the whole model library, 32 round jobs of one a pin spent 293 s loading models against
  236 s of transients. Then every target of the cell is fitted again and the disagreement taken again.
- Rounds stop when the cell's largest disagreement is 0.5 or less, or at the limit, and a target
  still disagreeing then is gated as it stands. The cross-validation score chooses the model only,
  because it rises as hard points join the folds and so cannot tell when to stop.
- Held-out points take no part in the choice of points.
- Every ngspice job and fit of the sweep shares one pool of workers. A cell's fits start as soon as its
  own jobs have ended, and its next round as soon as its fits have, so one cell's work never waits for
  another cell's round. The crossover checks run after every cell's rounds.

The gate compares each fitted target with the direct run at every held-out point. Timing must be
within 5% or 2 ps and a state's total leakage within 5% or 0.5 pA, whichever is larger, the
specification's bound for points that a fit never saw. A target that misses is left out of
`models.joblib` and must stand on `signoff/pending` as `brief:sweep:CELL/ARC/EDGE/QUANTITY` or
`brief:sweep:CELL/STATE/leakage` with its error. `avers gate` fails on a written target that misses,
on a left-out target without its row, on a row whose target passes and on either cross-check:

- the sweep's run at the reference corner against `avers lib`'s table at kit index (4, 4) of every
  arc and edge, delay and slew, within 0.1%;
- one transient whose temperature is set by `option temp` after a step at another temperature,
  against a separate ngspice process whose deck sets `.temp`, within 0.1%.

`avers gate` also scans every crossover again from the stored models and plays every direct check of
the next section again on its recorded runs, and fails where either differs from `sweep.json`. A
failing check must stand on `signoff/pending` as `brief:inversion:CELL/ARC/EDGE` (the finer direct
sweep as `brief:inversion:finer-sweep`) with its figures.

The sweep writes `sweep.json` (box, seed, every point of the first design, the reference corner, each
cell's rounds with their points and the largest disagreement before and after, and for every target
its values, model, cross-validation scores, failures, warnings and held-out worst, median and worst
point), `models.joblib`, `report.md` with the rounds and a text histogram of held-out errors per quantity,
`histograms.png` with the same, `inversion/` with a plot of d(delay)/dT against supply for each
arc-edge, and `jobs.json` for `make bench`. All are written in a side folder
that then takes the output folder's place. A `--rounds` other than 4 adds `_Nrounds` to the folder's
name. `make sweep` sweeps the three cells of `cells-ci.txt` (clkinvkapwr_2, isobufsrc_4 and
inputisolatch_1, the hardest to fit) over the default box with 40 samples and seed 7, then runs
`avers gate`. `make sweep-all` does the same for the six cells of `cells.txt` under `build/all`, and
`make sweep-report` copies its report and the gate's lines to `reports/sweep.md`.

## Temperature inversion

At low supply a cell's delay falls as it warms, because the threshold voltage drops faster than the
mobility, and at high supply it rises. `avers sweep` reports, for each arc-edge, the supply V* at
which d(delay)/dT changes sign, and checks it against direct runs.

- d(delay)/dT is taken from the fitted delay at 25 C by a central difference of +-1 C. It is scanned
  over the box's supplies in 5 mV steps, and every sign change is refined by `scipy.optimize.brentq`
  (to 1 uV). A zero on a scanned supply is a root where the signs on its two sides differ or where it
  lies at an end of the range. An arc-edge with no sign change is reported as "none" with its sign.
  A sign of + means that the arc is slower hot.
- V* is reported at each of the nine sub-grid points, because it moves with slew and load, and
  checked at the centre (kit index 4, 4).
- A direct difference is the delay at 50 C less the delay at 0 C, from two transients with one window
  and one time step. The window and step come from the fitted delay and slew at both temperatures, so
  the two share them: the run lasts the larger delay plus eight output edges past the input's
  threshold, and its largest step is a sixtieth of the shorter edge. The figure is taken at a third of
  that step. The spread is its larger change at half and at the whole of the step, because the steps
  of a half and a whole share grid points and agree more closely than the real numerical error (row
  Z1 of the design review). A difference decides a sign only where it is more than three times its
  spread, and an undecided sign fails its check.
- For each V* at the centre, direct differences at V* - 0.05 V and V* + 0.05 V must each show the
  fit's sign there, and the two must differ. The two supplies stay inside the box and short of
  halfway to a neighbouring crossover. Up to four bisections on V then bracket the direct crossover,
  ending early at a middle whose sign is undecided, and the direct V* is interpolated linearly in the
  last bracket. The direct runs give the 0 to 50 C difference, whose crossing lies a few mV from the
  d(delay)/dT root, so the direct V* is held to the fit's own crossing of that difference. It is
  accepted within twice the fit's worst held-out error of that delay (an error on each of the two
  delays) over the direct slope of the difference.
- An arc-edge with no crossover at the centre must show its reported sign in direct runs at both ends
  and the middle of the box's supplies. A crossover on the box's edge cannot be checked and fails.
- The first crossover that passes its check is run again as a finer direct sweep, up to 21 supplies
  10 mV apart around the fit's crossing, within the same bounds as the sign checks. Its one sign
  change, interpolated linearly, must lie within the same tolerance. It runs the same simulator and
  netlist again, more densely.
- The direct runs go in rounds, one ngspice job for each cell a round, and are cached as every other
  run is. A box that does not hold 0 to 50 C reports no crossover and fails `avers gate`.

In the six-cell sweep at commit aca2d44 (`avers sweep cells.txt --vdd 1.4:1.95 --temp -40:125
--samples 40 --seed 7`, the sweep that `make sweep-all` runs), three of the 20 arc-edges had a
crossover at the centre, and the other 17 kept one sign over the box. Every direct check passed. The
largest spread of the 67 direct differences was 0.028 ps.

| arc-edge at kit index (4, 4) | d(delay)/dT root | fit's 0 to 50 C crossing | direct at the lower check | direct at the upper check | direct crossover | tolerance |
|---|---|---|---|---|---|---|
| clkbufkapwr_8 A-X/rise | 1.7471 V | 1.7505 V | -0.760 ps at 1.6971 V | +0.206 ps at 1.7971 V | 1.7734 V | 101.0 mV |
| inputisolatch_1 D-Q/rise | 1.7337 V | 1.7382 V | -1.901 ps at 1.6837 V | +0.274 ps at 1.7837 V | 1.7679 V | 105.2 mV |
| inputisolatch_1 SLEEP_B-Q/rise | 1.8325 V | 1.8324 V | -1.418 ps at 1.7825 V | +1.183 ps at 1.8825 V | 1.8315 V | 7.4 mV |

The finer direct sweep of clkbufkapwr_8 A-X/rise (21 supplies from 1.6505 to 1.8505 V) put its sign
change at 1.7723 V. The full table, with the crossovers at the other sub-grid points, is in
`reports/sweep.md`. Against the sweep of ten held-out points and no rounds (CI at commit 8a1ddc3),
two tolerances grew twentyfold (4.9 to 101.0 mV and 6.5 to 105.2 mV), and the fitted crossings of
those two arc-edges moved 22 and 30 mV from the direct ones, where they had been within 2.3 mV. The
tolerance is twice the delay fit's worst held-out error over the box divided by the slope. Both
delays at the centre now take a degree-4 ridge, whose worst held-out errors (0.47 and 1.14 ps, at
inner points) set their tolerances. SLEEP_B-Q/rise went the other way, from 116.0 to 7.4 mV, with a
Gaussian process.

`avers predict` evaluates the written models at one point. A point outside the sweep's box, outside
-40 to 125 C or outside the kit's supplies (1.28 to 1.95 V) is flagged: one warning line naming each
reason, and `extrapolated` with its `extrapolation` in the JSON.

## Method

- Discovery reads the rails from the netlist (a port on PMOS sources is power, on NMOS sources
  ground, on bodies only a well), splits the netlist into channel-connected components, reduces each
  pull-up and pull-down by series and parallel steps and composes the output function with sympy.
  Arcs and their side states come from the Boolean difference, timing_sense from the cofactors.
  Sleep pins are found by the kit's names (SLEEP, SLEEP_B) and confirmed by function.
- Parallel fingers (same kind, gate net and pair of channel nets) count as one transistor, named P1, P2, ...
  and N1, N2, ... in a fixed order (PMOS first, then by gate and channel nets), so the kit's SPICE and the
  extracted netlist give the same names. Every simple channel path from a power rail that reaches a device
  (VPWR or KAPWR) to a ground rail is listed, and in each input state each transistor on it is ON or OFF. A
  path with every transistor ON is a short and an error. The search stops with an error past 1000 paths.
- The minimal leakage groups of a state are every smallest set of OFF transistors that cuts all of the
  state's paths, after section 2.3 of the lead paper. The cell's groups are the distinct groups over all
  states, numbered in transistor order. nand2_1 gives three: both PMOS, the NMOS gated by A and the NMOS
  gated by B.
- `cell_leakage_power` is the sum over states of the state's probability times its leakage, with inputs
  independent (section 2.1 of the lead paper). Every input is taken at a probability of 0.5 unless
  `--prob` gives it, and in a latch's holding states P(Q) is P(D).
- Every leakage step echoes the voltage of every net of the cell (ports and inner nets) from its own
  `.op`, keyed by the net's index because the extracted inner nets carry `#` in their names.
  `avers leak` holds each state's operating point against discovery on every supply-to-ground path:
  - every transistor that discovery calls OFF has a gate drive of at most 10% of the supply (NMOS:
    gate less the lower channel net, PMOS: the higher channel net less the gate);
  - every transistor it calls ON has its gate within 10% of the supply of the rail that turns it on
    (NMOS: the path's power rail, PMOS: its ground rail);
  - the OFF transistors, together with the ON ones whose gate drive is under half the supply, hold at
    least 90% of the path's rail voltage.

  The ON transistors under half the supply of gate drive are followers. An ON transistor in series with
  an OFF one follows its source to within a threshold of its gate and carries only the OFF one's
  leakage. In nand2_1 at tt (the kit's netlist), state A=1 B=0, the stack node sits at 1.50 V, so the
  OFF NMOS holds 83% of the rail and the NMOS above it the remaining 0.30 V. No single transistor's
  |Vds| is bounded: in state 00 the lower NMOS holds only the stack node, 0.048 V. The report gives
  both shares and each transistor's |Vds|, and wells are reported apart from rails, because they carry
  junction and GIDL current rather than channel current.
- A storage loop among the stages is opened at one node, and that node's next value is tabulated over
  the inputs and its own held value. A loop whose next state is E&D | !E&Q (or the same with !E) is a
  latch with data_in D and enable E. Any other loop, a second loop, or an output that is not the stored
  bit while the latch is transparent is an error that names the cell and the loop's next state. The
  stored bit takes the output's name in `when` strings (`D&!SLEEP_B&Q`), and the output's function is
  `IQ`. lpflow_inputisolatch_1 is transparent while SLEEP_B is high, and SLEEP_B is its clock pin.
- A latch has two transparent states (Q = D) and a holding state for each D and each stored Q. Its
  arcs are D to Q (combinational while transparent), the enable to Q on the opening edge (non_unate,
  with D opposite the stored bit), setup and hold of D against the closing edge, and min_pulse_width of
  the enable. In a holding state P(Q) is P(D) when states are weighted.
- A latch's stored bit is written by a transient and never assumed. The latch opens with D at the bit,
  closes, and then D moves to the state's level, each with the kit's fastest edge and 400 ps apart. An
  enable-to-Q step runs this sequence before its measured edge, and Q must still sit at the stored rail
  when that edge starts. A holding state's leakage is an `.op` with `.nodeset` on both storage nodes at
  the end values of such a sequence. ngspice takes the new values through `alterparam` and `reset`, and
  because `reset` also restores the netlist's sources and temperature, every source and the temperature
  are set again after it. Each stored bit is written once a corner: the first holding state of the bit
  runs the sequence, and the other follows it at once on the same nodesets with only its sources set
  again, although its own D ends at the other level. A reset parses the netlist again, and `make bench`
  counts that as model load. Every latch leakage line carries v(Q) and the input-pin voltages, and a line
  that differs from its state fails the step.
- Each cell runs as one ngspice job for each related pin, with the models loaded once. The first job
  also takes the leakage of every input state. Decks are templates under `src/avers/decks/`.
- The measured transient of an arc step runs at a time step of at most a sixtieth of the output edge. The
  edge's times are extrapolated from two earlier points of the same slew row or load column (the first
  three points of each sweep run a coarse transient to find them). Where the measured run leaves fewer
  than 20 points on the edge, or a tail shorter than twice the edge, the step falls back to a coarse
  transient and runs again, and the fallback is counted. A run placed by a coarse transient that still
  falls short runs again, placed by its own edge times, at most twice. The second rerun steps at half
  of what its edge times give. The last run is measured as it is, so a step still short of points on
  its edge fails in the measurement. `make bench` counts every run given up in this way as thrown
  away. Every step ends with `destroy all`, because ngspice slows with every plot it holds. Delay and
  slew are measured in numpy at the header's thresholds, with the input edge taken from the header's
  `normalized_driver_waveform`.
- Every deck reads the kit's models from the lines of one section of `libs.tech/combined/sky130.lib.spice`
  (the process's, such as `tt`), with that section's includes named by absolute path. A `.lib FILE
  SECTION` line took 6 to 9 s a deck to load (8.1 s on a deck of one resistor), and the one section's
  lines load the same models in about a second (0.5 s on that deck). Both give the same drain current to the last
  printed digit (`tests/test_kit.py`), and clkinvkapwr_2 written by `avers lib` at tt_025C_1v80 came out
  identical to the committed sample.
- The table of each arc is simulated on the kit's grid with every midpoint added. A midpoint is kept
  as a table point where bilinear interpolation misses it by more than 2% or 0.5 ps, whichever is
  larger, at most three a axis. `avers.json` gives the worst miss left between points.
- A latch's setup and hold of D against the closing edge, and the enable's min_pulse_width, are found
  by bisection on the kit's own constraint grids for the cell, with each output loaded by the first
  load of its own delay table. A setup trial fails on a wrong stored value or on a D to Q delay more
  than 10% over the relaxed delay (D moving long before the close). A pulse-width trial fails the same
  way on its enable to Q delay against a wide pulse, and the table takes the wider of Q rising and Q
  falling. A hold trial has no delay to push out, so it fails on a wrong stored value or on Q moving
  more than 10% of the supply from its rail after the close. Trials step at most 5 ps.
- Each bisection round is one ngspice job that runs three trials inside every open bracket, so a
  rebuild is served from the cache round by round. A point stops when its bracket is within half of 5%
  or 2 ps, whichever is larger, and the passing end is written. A point still open after 10 rounds is
  an error. At the middle point of every constraint table a deck of its own then runs the written
  value plus and minus 5% or 2 ps, which must pass and fail. The results are in `avers.json` under
  `direct_checks`, and a failed check leaves the cell out.
- Every output edge must start and end within 10% of the supply of its rails, or the step fails.
- Pin capacitance is the charge drawn from the input source over the swing, at the fourth slew of the
  kit's grid and the smallest load, taken from the same transients. An input edge that moves no output
  in any state (a latch closing) takes it from that edge's own steps, described below.
- Internal power is defined as in the kit's tables. It is the energy drawn from the supplies (each
  rail source's voltage times its current) from the start of the measured edge to the end of the run,
  less the mean supply leakage of the states before and after the edge over the same time, less half
  of C*V^2 of the load on every output edge. `fall_power` therefore sits near minus C*V^2/2 at large
  loads. `rise_power` and `fall_power` follow the output edge, on the grid of the arc's timing tables,
  and take the worst side state.
- Every arc step writes the current of every rail and input source. Its run ends at the first of the
  rules below. These can hold while an inner node still settles by subthreshold current, and the
  energy of that tail is not counted, so `fall_power` of isobufsrc_4 related to SLEEP at the smallest
  slews and loads is lower than the event's whole energy. The power at the end is taken as the mean
  over the last 10% of the run, because the trapezoidal method rings in source currents, and the run
  has settled when one of these holds:
  - that power, held for as long again as the run has lasted, would add at most 0.5% of the energy
    moved (the integral of the absolute supply power);
  - the second half of the run past the input edge's start added at most 0.5% of it;
  - that power is at most 0.1% of the run's peak supply power.

  The second and third are needed because a node charged by subthreshold current draws a current that
  falls only as 1/t, for tens of nanoseconds (A of inputiso0n_1 rising while SLEEP_B is low). The
  measured run never stops before the input edge has ended plus 20 ps. Each step runs one transient
  whose stop time is 32 times its predicted length past the edge's start. `stop when time > T` halts it
  at the predicted length, which leaves two output edges and 20 ps after the predicted edge (four in a
  run without energy). Where the current has not settled, or the measured edge has less than two of
  its widths and 20 ps after it, the stop moves on by a factor of 2^(1/4) and the same transient goes
  on with `resume`, at most 20 times (`extended` in the result line). No part of a run is simulated
  twice. A run that has not settled by its last stop fails the step. The deck decides where to stop
  with the same integrals as the measurement, each taken over the points at or after its start.
- An input edge that moves no output in a state (A of isobufsrc_4 while SLEEP is high, D of the latch
  while it holds) gets steps of its own at every slew of the pin's kit grid, one from each such state.
  A holding latch has its bit written first. Each run ends 200 ps after the input edge and is made
  longer in the same way, and its supply energy less leakage gives the pin's `internal_power` in that
  state.
- Leakage of a state is the total power drawn from every source (rails, wells and inputs) at
  `gmin=1e-15`. Liberty gets one `leakage_power` group a state. The split per rail is in `avers.json`.
- An extracted netlist is written with its capacitors sorted by net pair and value, so two extractions
  give the same bytes. Beside it, `CELL.stamp.json` holds Magic's version and the SHA-256 of every
  layout file, the extraction script, Magic's technology files and the kit's netlist. A netlist whose
  stamp is missing, damaged or different is extracted again, whatever the file dates say.
- Runs are cached in `build/cache` by a hash of the deck, every file it reaches through `.lib` and
  `.include`, and the ngspice version. Raw result lines and waveforms are stored, and they are
  measured again on every read. An entry that cannot be read or whose measurement fails is named in
  a warning line, moved to `build/cache/damaged/` and simulated again. A waveform row that does not
  hold every field in full, up to its newline, fails the step.
- The header and the index grids come from the reference corner, the shipped corner of the same
  process nearest in supply, then in temperature, then first by name. `avers lib` prints it, and it
  is named in a comment line of the Liberty and as `reference_corner` in `avers.json`.
- A supply at or below 0 V or a temperature at or below -273.15 C is an error, and so is a supply
  that is not a whole number of 10 mV or a temperature that is not a whole number of degrees, because
  the corner's name (`tt_025C_1v80`) names its build folder and library. A supply outside the
  shipped corners (1.28 to 1.95 V) or a temperature outside -40 to 125 C is simulated but flagged as
  extrapolated, with a warning line from `avers lib`, a comment line in the Liberty and
  `extrapolated` with its reason (`extrapolation`) in `avers.json`.
- Numbers copied from the kit's header keep every digit the kit gives. Index points are written to
  11 significant digits, and exactly where rounding would leave an index non-increasing.

The design review and its covering tests are in `doc/design_review.rst`.

## Sign-off

`signoff run signoff/avers.toml` judges the written Liberty against fresh ngspice runs on its own
Magic extraction of the kit's layout (the specification's `parasitics = "c"`). The specification is
`signoff/avers.limits.toml`. What is not met or not built yet stands in `signoff/pending`, a row
each, and only a run whose last line is `SIGNOFF PASS` is signed off.

The project's own checks that signoff does not make are in `tests/`. The planted faults are patches
under `tests/faults/`, listed as `[[fault]]` entries in `signoff/avers.toml`.

The OpenSTA scripts under `sta/` take the library from the `AVERS_LIB` environment variable, so they
can be run by hand from the repository root:

    AVERS_LIB=libs/tt_025C_1v80/avers.lib sta -no_init -exit sta/power_one_cell.tcl
