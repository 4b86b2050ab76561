Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each row below is a fault that a review showed with a concrete case, the fix now in the design,
and the test or run that covers it. A row whose test is not built yet says so, and its part stands
on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - ``option temp`` followed by ``reset`` in a control loop: ngspice 45 reloads the circuit, so every
       step runs at 27 C with the netlist's sources, and a temperature sweep fits noise.
     - high
     - No ``reset`` in an arc step. Each step alters its rails, inputs and load, then sets ``option temp``,
       then runs. A latch's holding state resets after writing its bit, and then sets every source and
       the temperature again. Every result line echoes the temperature (a B-source on ``temper``) and every rail
       voltage, and a line that differs from its step's keys fails the step.
     - ``tests/test_characterise.py``: one deck steps the inverter through two temperatures and two
       supplies, the echoes match and the delay moves. ``tests/test_measure.py`` rejects forged lines.
   * - R2
     - Latch hold states by ``.op`` settle at Q = D, so two hold states get each other's leakage and
       SLEEP_B to Q with D = 1 never switches.
     - high
     - The stored bit is written by a transient: the latch opens with D at the bit, closes, then D moves.
       Hold-state leakage is an ``.op`` with ``.nodeset`` on both storage nodes at the transient's end
       values, and every leakage line carries v(Q) and the input-pin voltages. An enable-to-Q step runs
       the same writing sequence before its measured edge, and Q must sit at the stored rail when that
       edge starts.
     - ``tests/test_latch_leakage.py``: the two hold states with D = 0 against direct ``.nodeset`` runs
       within 1%, and forged lines rejected. ``tests/test_characterise.py``: the writing sequence and the
       enable steps. ``tests/test_measure.py``: an output off its rail by just over 10% of the supply
       fails. ``signoff run``, check ``arcs``: SLEEP_B to Q delay and slew, and the hold state
       ``D&!SLEEP_B&Q`` leakage, at tt_025C_1v80.
   * - R3
     - Leakage written per rail with ``related_pg_pin`` and again as a total under the same ``when``:
       OpenSTA adds every group whose ``when`` holds, so it doubles the leakage.
     - high
     - One ``leakage_power`` group per state holding the total drawn from every source (rails, wells and
       inputs). The split per rail goes to ``avers.json`` only.
     - ``tests/test_leak.py``: OpenSTA reads the ``avers_leak.lib`` of isobufsrc_4 with A at a static
       probability of 0.9 and SLEEP at 0.1, and its leakage equals the ``cell_leakage_power`` written with
       ``--prob A=0.9,SLEEP=0.1`` within 1% and differs from the equal-probability value by more than 10%.
       ``tests/test_liberty.py``: the same on made-up values, at equal probabilities and by duty.
       ``tests/test_leakage.py`` holds the total and its split to a second ``.op`` with an ammeter on
       every device terminal, within 1%, through ``avers lib``'s steps and through ``avers leak``.
   * - R4
     - Isolation found as "an input that forces every output to a constant" marks an inverter and a
       NAND2 as isolation cells and cannot tell SLEEP from A in the symmetric cells.
     - high
     - Sleep pins are found by the kit's names (SLEEP, SLEEP_B) and confirmed by function.
     - ``tests/test_discover.py`` compares ``is_isolation_cell``, the enable and data pins and
       ``always_on`` with the shipped Liberty for five static cells and NAND2.
   * - R5
     - On 2 cores the plan's budgets add to 50 min before installs and fault copies.
     - high
     - CI builds a fixed sample afresh. Jobs are split by related pin, one model load each. Every stage
       prints its time.
     - ``.ci/run`` and the ``make`` stages print their times. Only tt_025C_1v80 is built so far.
   * - R6
     - A log polynomial fit of clkinvkapwr_2 leakage misses by 58% at (1.40 V, 125 C), and zero or
       negative rail currents cannot be logged.
     - high
     - Per-rail fits in log space on subthreshold features (V, 1/T, V/T, log T), the gate on each state's
       total, and box corners and edge midpoints in the training set. The rule for small rails was later
       replaced by that of row U2.
     - ``make sweep`` in CI gates both states of clkinvkapwr_2 at ten held-out points, four of them on the
       box's edges. ``tests/test_regress.py``: a rail that reads exactly 0 at some points keeps its fit.
   * - R7
     - If the kit is 1.25 times ngspice, the best AVERS value is 16% from the kit, over the 10% median.
     - high
     - Each corner's median is measured. A corner or cell that misses is left out and listed by name with
       its figure. No bound is widened.
     - ``signoff run``, check ``reference``, at tt_025C_1v80. The other corners are pending.
   * - R8
     - gmin changes clkinvkapwr_2 leakage from 4.53 pA to 9.93 pA, so one written value cannot meet two
       settings.
     - medium
     - The decks and the specification both use ``gmin=1e-15``.
     - ``signoff run``, check ``arcs``, leakage items at the configured gmin and at 1e-15.
   * - R9
     - A cache keyed on the top model file's path and size serves stale figures after a change in a file it
       includes or in the measurement code.
     - medium
     - The key is the SHA-256 of the deck, the contents of every file reached through ``.lib`` and
       ``.include``, and the ngspice version. The cache holds raw result lines and waveforms, and the
       measurement runs again on every read.
     - ``tests/test_spice.py``: an edited file two includes deep misses, an unreached one hits, a changed
       threshold gives a new figure from the same entry, and a failed run is never stored.
   * - R10
     - The V and T swap fault changes only predictions, which no signoff item reads.
     - medium
     - The fault is to run the gate on points that the fit did not see, as the project's own command on the
       copied build.
     - ``signoff run``, check ``faults``: ``vt_swapped`` applies ``tests/faults/vt_swapped.patch`` and runs
       ``avers gate`` on the copied sweep, whose stored models then miss at the held-out points, with
       nothing simulated again.
   * - R11
     - Attribution of leakage by ``.op`` drain current can never equal discovery's OFF devices.
     - medium
     - Blocking devices are those OFF with \|Vds\| above 0.1 V, and well currents are reported apart.
     - The per-device bound gave way to the path check of rows T2 and V1, which ``avers leak`` runs on every
       state and path of every cell. ``tests/test_leak.py``: nand2_1 at tt. ``tests/test_leakage.py``:
       ``avers leak`` on clkinvkapwr_2. ``make leak``: the six cells of the CI sample, with wells reported
       apart from rails.
   * - R12
     - Refinement at 2% with no absolute term keeps adding points where a delay crosses zero.
     - medium
     - A midpoint is added where it misses by more than 2% or 0.5 ps, whichever is larger, worst interval
       first, at most three a axis.
     - ``tests/test_tables.py``: a table that crosses zero stops at three points, and cases just either
       side of 2% and of 0.5 ps.

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Setup and hold bisection with "Q finally holds D" as its only criterion converges where the latch
       only just captures, and D to Q there is far longer than the table says.
     - high
     - A setup trial fails on a wrong stored value or on a D to Q delay pushed out more than 10% over the
       relaxed delay, and a pulse-width trial likewise on its enable to Q delay. A hold trial has no delay
       to push out, so it fails on a wrong stored value or on Q moving more than 10% of the supply from
       its rail. Bisection is count-limited and stops within half of 5% or 2 ps. At the middle point of
       every table, a deck of its own runs the written value plus and minus 5% or 2 ps, which must pass
       and fail.
     - ``tests/test_constraint.py``: hand-made Q waveforms just either side of the 10% push-out and the
       10% disturbance, a wrong final value, and the direct check in ngspice at one point for setup and
       hold. Every ``avers lib`` build runs the direct checks and leaves the cell out when one fails.
       ``signoff run``, check ``arcs``: setup, hold and pulse width at one grid point.
   * - S2
     - An arc reported as having no inversion in range is never run directly, so a wrong slope sign at
       one end of the range, or two roots, goes unseen.
     - high
     - For "none in range", direct runs at T = 0 and 50 C at both ends and the middle of the supply range
       must agree with the reported sign, and the fit is scanned in V for more than one root.
     - ``tests/test_inversion.py``: planted fits with one root, two roots, none in range of either sign,
       roots at and just inside or past each end of the range, and a slope that only touches zero; a
       none-in-range check with a wrong sign at each of its three supplies, and one with an undecided
       middle. ``make sweep`` in CI: every arc-edge of ``cells.txt`` is scanned at nine sub-grid points,
       and each of the 17 with no crossover at the centre is run directly at both ends and the middle
       of 1.4 to 1.95 V; ``avers gate`` scans again and plays every check again.
   * - S3
     - A cache that keeps result lines but not waveforms cannot measure delay and slew again on a read, so a
       copied build either simulates again or serves old delays after a change to the measurement.
     - medium
     - Arc waveforms (input, output and input current) are kept compressed in the uncommitted
       ``build/cache`` and measured on every read. The deck names its netlist relative to its run folder,
       so a copied build hits the same entries.
     - ``tests/test_spice.py``: a changed threshold gives a new figure from the same entry, and the
       ``cached_figures`` fault (figures served from the cache unmeasured) fails it. The
       ``vpwr_only_leakage`` fault rebuilds the library in a copy from its cache.

Review of the changes for the second round
------------------------------------------

This review read the changed parts of the plan: freed plots and predicted windows in the decks, the
cache with waveforms, internal power, the reference corner and extrapolation flags, the leakage
command and the inversion scan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - Internal power taken as supply energy less C*V^2 where the supply charges the load. For
       clkinvkapwr_2 at 0.01 ns and 0.3955 pF this gives about 0.008 pJ rising and -0.003 pJ falling,
       where the kit holds 0.6486 and -0.6436 pJ (C*V^2/2 is 0.6407 pJ). Arc steps kept no supply
       current, and a window that closes at the output edge misses a fifth of C*V^2.
     - high
     - Internal energy is the supply energy less leakage less C*V^2/2 on every output edge, as the kit
       defines it. Arc steps write every source current, the window stays open until one of the settling
       rules of the method holds, and input-pin power gets its own window.
     - ``tests/test_internal_power.py``: clkinvkapwr_2's rise and fall energy at 0.122474 ns and
       0.0427662 pF against a hand integral of every supply current of a second run (within 2%), the
       KAPWR current alone (rise within 2%, and fall a listed miss at 2.1%, because the output PMOS's nwell
       junction returns 1.46 fJ through VPB, which the definition counts as supply energy), the kit's entries at 0.01 ns and
       0.3955 pF (within 10%), and OpenSTA's internal power of one isobufsrc_4 against the tables.
       ``tests/test_characterise.py``: C*V^2/2 taken off both edges and leakage over the window, by hand.
       ``signoff run``, check ``arcs``: each pin's rise plus fall energy at tt_025C_1v80.
   * - T2
     - Blocking devices taken as OFF with \|Vds\| above 0.1 V. In nand2_1 state 00 the lower NMOS of the
       stack holds only the stack node (about 0.05 to 0.07 V), so a correct group fails the check, and
       the same holds in every OFF stack.
     - high
     - On each path, every transistor that discovery calls OFF must have its gate off in the ``.op``, and
       the OFF transistors of the path together hold at least 90% of the rail. \|Vds\| of each device is
       reported and never bounded.
     - ``tests/test_leak.py``: nand2_1 at tt through ``avers leak``. In state 00 both NMOS are OFF and
       together hold at least 90% of the rail while the lower one holds under 0.1 V, and in state 11 each
       PMOS holds the rail. ``tests/test_blocking.py``: the limits of the path check (row V1).
   * - T3
     - With ss_n40C_1v60 left out at 12.1%, CI would stay red because a missed kit median fails CI.
     - none
     - No change, because the case is wrong. A corner whose median misses writes no library and stands on
       the pending list by name with its figure, which the specification allows. The reference check then
       has nothing to judge at that corner, so CI can pass.
     - ``signoff run`` in CI with the corner's row listed. The other corners are not built yet.
   * - T4
     - A latch hold state's ``.op`` after the writing transient takes each PWL source at its t = 0 value,
       which is transparent, so the transparent state's leakage is written under a hold state's ``when``.
       An ``.op`` from its own guess settles at Q = D.
     - high
     - The ``.op`` has a ``.nodeset`` on both storage nodes at the transient's end values and every source
       at its hold value. Result lines echo v(Q) and the input-pin voltages, and a mismatch fails the step.
     - ``tests/test_latch_leakage.py``: the two hold states with D = 0 against direct ``.nodeset`` runs
       within 1%, a forged line with a wrong v(Q) or a wrong input voltage rejected, and storage nodes
       that the writing transient leaves off their rails rejected.
   * - T5
     - An inversion check at V* +- 0.05 V sees a 50 C difference of about 0.7 ps on a 180 ps delay
       (isobufsrc_4 A to X at index 4,4), while a fit inside its 5% gate can move V* by 0.13 V, and
       different predicted time steps at 0 and 50 C add their own error.
     - medium
     - Direct runs with one fixed time step and window at both temperatures bracket V* by bisection. The
       fit's V* is accepted within its held-out error on the difference over the slope, and sign checks
       are placed where the difference is several times the run-to-run spread.
     - ``tests/test_inversion.py``: a planted fit 5 mV off the direct crossover with a 10 mV tolerance
       passes and one 10.1 mV off fails, a direct sign that differs from the fit fails, differences at
       exactly and just past three times their spread, an undecided middle that ends the bisection, and
       the finer direct sweep with its crossing in its last interval. ``make sweep`` in CI: the direct
       checks of the three crossovers at the centre and one finer direct sweep. At commit 8a1ddc3 every
       spread was at most 0.023 ps, and every difference at a sign check 0.41 ps or more.

Review of the leakage command and internal power
-------------------------------------------------

V1 was found by running the path check of row T2 against ngspice on the six lpflow cells of ``cells.txt``. V2 to V5
come from one reviewer who had only the requirements and the changed design, and who worked cases with
small ngspice runs of the kit's netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The rule of row T2 on isobufsrc_4 at tt (the kit's netlist, 1.8 V, 25 C, gmin 1e-15), state
       A&SLEEP, path VPWR P2 P3 N2 VGND. The node a_27_297# between P2 (gate SLEEP, OFF) and P3 (gate
       a_419_21# at 0 V, ON) sits at 0.389 V, so P2, the only OFF transistor of the path, holds 1.411 V,
       78% of the rail, and ``avers leak`` fails on a correct discovery of one of the six lpflow cells. P3 has
       followed its source down to its threshold and carries only P2's leakage. nand2_1 state A=1 B=0 is
       the same case on the NMOS side, with the stack node at 1.502 V and the OFF NMOS holding 83%.
     - high
     - The check runs per state and per path. Every transistor that discovery calls OFF has a gate drive
       of at most 10% of the supply (NMOS: gate less the lower channel net, PMOS: the higher channel net
       less the gate). Every transistor it calls ON has its gate within 10% of the supply of the rail
       that turns it on (NMOS: the path's power rail, PMOS: its ground rail), which catches a transistor
       called ON that is really off. The OFF transistors, together with the ON transistors whose gate
       drive is under half the supply (followers), hold at least 90% of the path's rail voltage. The
       share held by each and every transistor's \|Vds\| are reported, and no single transistor is
       bounded. Every net's voltage comes from the same ``.op`` as the state's leakage.
     - ``tests/test_blocking.py``: cases just past 10% gate drive (OFF and ON, NMOS and PMOS), half the
       supply and 90% held, the measured isobufsrc_4 and nand2_1 figures, channel nets in either order,
       the least held path in either order, and a missing or garbled voltage. ``tests/test_leak.py``:
       nand2_1 state A=1 B=0 passes with its follower, and a failed check names the cell, state and path
       and writes nothing. ``make leak`` runs the check on the six cells of the CI sample.
   * - V2
     - A run that ends once the supply power is within 1% of its peak, with the peak read as the largest
       positive power: the latch's D rising while it holds Q = 1 (tt, 0.01 ns, 0.5 fF) pushes charge back
       into VPWR and VPB (-137.8 uW, -2.02 fJ), so the positive peak is 0.023 uW and a 7.6 nW settle after
       the writing sequence keeps the end at 17% of it after four extensions.
     - none
     - No change for this case, because the peak was always taken of the absolute power. The rule now in
       use (row V3) compares energy moved, the integral of the absolute power, so a negative edge energy
       cannot stall it either.
     - ``tests/test_measure.py``: a supply that takes energy back reads negative and passes. Every
       ``avers lib`` build at tt_025C_1v80 writes the latch's D power from these steps.
   * - V3
     - A run that ends at 1% of the peak supply power leaves more than 2% of the energy uncounted where a
       small current has a long tail. The latch's D fall to Q fall at ss_n40C_1v28 (0.01 ns, 0.5 fF) ends
       at 0.85% of its 71.4 uW peak and counts 6.388 fJ of 6.547 fJ, and the latch's D falling while it
       holds Q = 0 at tt (0.01 ns) ends at 0.06% of its peak with 3.3% uncounted.
     - medium
     - The power at a run's end is the mean over its last 10%, because the trapezoidal method rings in
       source currents. The run has settled when that power held as long again, or the second half of
       the run past the edge's start, adds at most 0.5% of the energy moved, or when that power is at
       most 0.1% of the peak. The second half (the reviewer's convergence rule) and the last term are
       needed by nodes charged by subthreshold current, whose current falls only as 1/t for tens of
       nanoseconds. A run that has not settled is made twice as long past the edge's start, at most five
       times, and then fails the step. The last term leaves the reviewer's second case open: a run that
       ends at 0.06% of its peak with a 0.7 ns exponential tail still leaves about 3% uncounted.
     - ``tests/test_measure.py``: a flat tail and a 1/t tail, each just either side of 0.5%, a long flat
       tail either side of 0.1% of the peak, a tail that rings about zero, and garbled supplies. Every
       ``avers lib`` build applies the rule to every arc and input-edge step, and the result lines count
       the extensions. The ss_n40C_1v28 case is not run, because no ss corner is built yet.
   * - V4
     - An input pin's power as the mean over the states in which its edge moves no output. For the latch's
       D at tt (0.01 ns) the rise plus fall energy is 0.099 fJ while it holds Q = 0 and 0.206 fJ while it
       holds Q = 1, each a small difference of two terms near 2 fJ. The mean, 0.153 fJ, is 1.54 times a
       direct run in the first state, past the factor of 1.35 within which the sign-off compares energy.
     - medium
     - An input pin gets one ``internal_power`` group for each state of the other pins in which its edge
       moves no output, with that state as its ``when`` (``!SLEEP_B&Q`` and ``!SLEEP_B&!Q`` for D). An
       edge that moves an output is counted once, in the output's group, so nothing is counted twice.
     - ``tests/test_characterise.py``: unequal energies for the two stored bits and two edges stay apart.
       ``tests/test_internal_power.py``: OpenSTA counts A's group of isobufsrc_4 only while SLEEP is high.
       ``signoff run``, check ``arcs``: each input pin's energy in the state of its ``when``.
   * - V5
     - The path check of row V1 cannot see a path that discovery leaves out. A discovery that drops the
       latch's ``special_nfet`` devices lists 24 paths instead of 48, and every listed path still passes.
     - medium
     - The netlist reader already refuses a device that it does not read, by name, so no device is dropped
       on the way in. Discovery now also fails a cell in which any transistor lies on no supply-to-ground
       path, so a transistor missing from the paths is an error, never a smaller set of groups.
     - ``tests/test_discover.py``: a made-up inverter with an NMOS to a net that goes nowhere fails, and
       the six lpflow cells pass, and unsupported devices are refused by name.

Review of the sweep
-------------------

U1 to U4 come from one reviewer who had the requirements and the rewritten sweep design, and who
worked cases with small ngspice runs of the kit's netlists. W1 and W2 were found by running the sweep
of ``cells.txt`` over the default box with 40 samples and seed 7. W3 and W4 come from a second
reviewer, who had the requirements and the changed design of W1 and W2 and worked cases with small
ngspice runs of the kit's inv_1 and buf_1.
W5 was found by pytest in CI on an AMD EPYC host at commit fe38eda. Its first fix was then reviewed
by a reviewer who had the requirement and the change and ran Gaussian process fits under four
OpenBLAS kernels.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U1
     - Timing fitted in log space. clkinvkapwr_2's A rise to Y fall at 1.5 ns and the smallest load runs
       from +289 ps (1.40 V, -40 C) to -62 ps (1.95 V, -40 C), so 8 of the 40 training delays are
       negative, the log fit stops on NaN and a relative score explodes near zero.
     - high
     - Timing is fitted in linear space on standardised (V, T) and values, and every score is the
       gate's own, the error over 5% or 2 ps, whichever is larger.
     - ``tests/test_regress.py``: a delay from +289 ps to -62 ps is fitted and passes the gate.
       ``make sweep`` in CI gates clkinvkapwr_2 at sub-grid point (7, 1) with the other points.
   * - U2
     - isobufsrc_4 in state A=1 SLEEP=1 draws 152 pA from VPWR at (1.95 V, 125 C) and -3.5e-6 pA or
       exactly 0 cold, so a rule that fits a rail linearly when its values change sign fits the state's
       main rail in linear space, and every held-out total misses.
     - high
     - Each rail is fitted in log space of max(\|I\|, 1e-3 pA) with the sign of its values above that
       floor, and linearly only when those values change sign.
     - ``tests/test_regress.py``: the rail of the failing case keeps its log fit with a positive sign and
       passes, and a rail whose values above the floor change sign is fitted linearly. ``make sweep``
       gates isobufsrc_4's four states in CI.
   * - U3
     - Noise-free data drive the white-noise level to its bound, and scikit-learn warns
       ConvergenceWarning on every Gaussian process fit, so a rule that a fit which does not converge
       is a miss would leave out targets whose held-out error is a third of the bound.
     - medium
     - A fit fails only when the optimizer run whose hyperparameters are kept reports failure, or when the
       log-marginal-likelihood is not finite. Warnings are recorded with the target. The white-noise floor
       is 1e-10, and the held-out gate alone decides misses.
     - ``tests/test_regress.py``: a bound warning is recorded and the target kept, and a forced optimizer
       failure and an infinite likelihood are misses when the Gaussian process is the only candidate.
   * - U4
     - The cross-check against ``avers lib`` at (1.80 V, 25 C) could never run, because no sampled point
       lands there and ``avers lib --at`` takes only whole 10 mV and whole degrees.
     - medium
     - The reference corner is one more named point in the sweep's jobs, used by neither fit nor gate.
     - ``avers gate`` in ``make sweep`` compares every arc-edge's delay and slew at kit index (4, 4) with
       ``avers lib``'s table within 0.1%. ``tests/test_sweep.py``: the comparison just inside and just
       past 0.1%, and a library without the entry.
   * - W1
     - With scikit-learn's default diagonal of 1e-10 and noise-free values, L-BFGS-B stops in its line
       search on roundoff and reports failure in most Gaussian process fits. In the first sweep of
       ``cells.txt`` the chosen candidate then failed on the whole training set for 29 to 30 timing
       targets, which were left out. Fitted by the next candidate, every one of them passes the gate
       (all 382 targets of that sweep are within 0.22 of the bound after the fix).
     - medium
     - The Gaussian process adds 1e-6 to its kernel's diagonal (in normalised values), and a candidate
       that fails on the whole training set is out of the choice, as one that fails a fold is, so the
       next candidate by score is fitted. A target is a miss only when no candidate fits.
     - ``tests/test_regress.py``: a candidate that passes every fold and fails on the whole set leaves the
       choice to the next. ``make sweep`` in CI reports every target's failures in ``sweep.json``.
   * - W2
     - On two cores the sweep's 10305 transients at ``avers lib``'s time step of 1/60 of the output edge
       took 1439 s in CI at commit 13c48d2, and the whole CI run 60 min 25 s, past the 60 minutes that
       CI is allowed. Another CI run shared the machine's other cores for that run's first half hour. The slowest steps are those at 1.5 ns input slew and the smallest load, whose
       fine steps run for the nanosecond before a fast output edge. The run folders also kept every
       step's waveform, 1.5 GB, which each planted fault's copy of the project then copied.
     - high
     - A sweep step runs at most 1/30 of its output edge and keeps the check of at least 20 points on
       the edge. The sweep's jobs for the reference corner and eight training points of all six cells,
       run at both limits on the tree that became commit aee4eab, took 172 s of analysis against 333 s and
       differed by at most 0.45% (5.7 ps) in any delay or slew, against the gate's 5%. Jobs are started longest first, and a run folder
       keeps only its deck and log once its result is cached.
     - ``avers gate`` holds the sweep to ``avers lib`` at kit index (4, 4) of every arc and edge within
       0.1% (0.047% at most in CI at commit 9e87b60, where the sweep took 937 s and CI 42 min 17 s). ``tests/test_spice.py``: a stored run keeps no waveform
       file and a failed one keeps it. ``tests/test_sweep.py``: the sweep's steps use the coarser limit.
   * - W3
     - At 1/30 of the predicted edge, a run is still accepted with 20 points on its edge when the
       prediction was up to 1.875 times too wide. inv_1 with its input falling (20 to 80% output edge
       103.3 ps, at slew 0.1224 ns and 0.0091 pF) then reads a slew 0.109% from a run at 1/60, past the
       0.1% of the cross-check against ``avers lib``, although no requirement is broken. The centre
       point of the sub-grid always runs from a predicted window.
     - medium
     - A sweep run, the crossover checks' direct runs included, is accepted only with at least 25 points
       on its output edge, which kept every case the reviewer tried within 0.061%. A predicted run with
       fewer runs again from a coarse run, and a run placed by a coarse run that still has fewer runs
       again from its own edge times, at most twice, the second time at half the step, before it fails.
     - ``tests/test_measure.py``: 24 and 25 points against the limit of 25, 19 and 24 against 20.
       ``tests/test_windows.py``: the ss fallback of isobufsrc_4 recorded at 61047c2 (18 points at a
       40.1 ps step) is measured with 30 points after one rerun, and a step that can never meet its
       count runs three times and then fails naming itself.
       ``tests/test_sweep.py``: the sweep's steps ask for 25 points. ``avers gate`` in ``make sweep``: the
       cross-check at kit index (4, 4) of all 20 arc-edges.
   * - W4
     - The cache key held the deck, every file it includes and the ngspice version, but not the
       ``.spiceinit`` that every run reads, so a change to it would have served runs made under the
       old one.
     - low
     - The key also holds the ``.spiceinit`` text.
     - ``tests/test_spice.py``: a changed ``.spiceinit`` gives another key.
   * - W5
     - OpenBLAS's Haswell kernels end the Gaussian process fit of the U3 test in an L-BFGS-B line-search
       stall ("ABNORMAL") at the theta where its Sandybridge kernels report convergence, the objective
       equal within 1e-10 of its value. The fit is then a failure on one host and kept on another, and a
       sweep's model choice depends on the host.
     - medium
     - A stall is probed with the objective alone. Each hyperparameter is stepped by 0.001 either way
       within its bounds, and the run counts as converged only where no step lowers the objective by more
       than L-BFGS-B's relative tolerance of 2.2e-9. The base is the objective taken again at the returned
       theta, because scipy returns the last line-search trial's value with it, and the first fix, which
       took that value, rejected true minima. A stall taken as converged is recorded as a warning. At
       commit c855fb1, over 10,908 fits a kernel of three test targets, 5 still end differently between
       the Haswell, Sandybridge, Prescott and Nehalem kernels, where the noise level stalls just above its
       floor and a step towards it lowers the objective by 1.7e-7 to 6.8e-7.
     - ``tests/test_regress.py``: a step just inside and just past the tolerance on either side, a step past
       a bound, an objective that is not finite, a stall reported above its value at theta, another
       failure left unprobed, a converged run reported as a stall kept with its warning, and a stall at
       the starting theta a miss. The file passes under the Haswell, Prescott, Sandybridge and Nehalem
       kernels (``OPENBLAS_CORETYPE``) on that host.

Review of the inversion check
-----------------------------

One reviewer had the requirements and the inversion design as first built, and worked cases on the
sweep of ``cells.txt`` at seed 7 with small ngspice runs of the extracted netlists at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Z1
     - The spread was the change in the 0 to 50 C difference between steps of h and h/2, whose grids are
       nested, so the two agree far more closely than the real numerical error. clkbufkapwr_8 A-X/rise
       at kit index (4, 4) and 1.7722 V gives +0.00372 ps at h/2 and +0.00370 ps at h (a spread of
       1.8e-5 ps, so the sign counts as +), and -0.00041 ps at h/3. Over h/3 to h/32 the difference at
       1.7741 V moves by 0.005 ps against a recorded spread of 8.5e-6 ps.
     - medium
     - The figure is taken at h/3, and the spread is its larger change at h/2 and at h. The step of a
       third shares only every third grid point with the other two.
     - ``tests/test_inversion.py``: the reviewer's case at 1.7722 V is undecided, cases exactly at and
       just past three times the spread from either step, and the larger change in either order.
       ``make sweep`` in CI runs every direct difference at three steps.
   * - Z2
     - The tolerance on V* (twice the worst held-out delay error over the direct slope) can exceed the
       50 mV of the sign checks, and then the comparison cannot fail. inputisolatch_1 SLEEP_B-Q/rise at
       kit index (4, 4) has a tolerance of 116 mV, and its direct crossover lies 32.5 mV from the fitted
       one.
     - medium
     - No change. Where the tolerance is wider than the sign checks, those checks bound the direct
       crossover to within 50 mV of the fit's, and they must pass. The tolerance is the fit's own error
       on the difference by its held-out gate, and an error taken from the direct runs themselves would
       agree with the offset by construction. The report gives the fit's crossing, the direct crossover
       and the tolerance side by side, so a wide tolerance is in plain view.
     - The inversion table of ``reports/sweep.md``, from ``make sweep``.
   * - Z3
     - The fitted V* is the root of d(delay)/dT at 25 C, and the direct V* the root of the 0 to 50 C
       difference. In the seed-7 models the two differ by up to 5.9 mV, and inputisolatch_1 D-Q/fall at
       kit index (1, 7) fails its check against direct answers equal to its own model (1.2 mV against a
       tolerance of 0.9 mV).
     - medium
     - The direct crossover is held to the fit's own crossing of the 0 to 50 C difference (brentq between
       the two sign checks), and both that crossing and the d(delay)/dT root are reported.
     - ``tests/test_inversion.py``: a fit with a (T - 25)^3 term, whose two roots lie 5 mV apart, passes
       against direct answers equal to its own difference.
   * - Z4
     - A crossover near an end of the box is checked outside it: clkbufkapwr_8 A-X/rise at kit index
       (7, 1) has a root at 1.9472 V, so its sign checks would run at 1.9972 V and the finer sweep up to
       2.0472 V, where the expected sign and the window come from extrapolated models.
     - low
     - Sign checks and the finer sweep stay inside the box. A crossover on the box's edge leaves no room
       for a check on its outer side and fails.
     - ``tests/test_inversion.py``: roots 10 mV inside either end ask for no supply outside the box, and
       a root at 1.95 V fails.
   * - Z5
     - Two crossovers less than 0.1 V apart always fail, because each one's sign checks reach past the
       other (1.70 and 1.73 V with direct answers equal to the fit: "sign + on both sides").
     - low
     - The sign checks and the finer sweep of a root reach at most halfway to the next root.
     - ``tests/test_inversion.py``: roots at 1.70 and 1.73 V pass, with checks at 1.65, 1.715 and 1.78 V.

The same review noted that the finer direct sweep runs ngspice again at supplies that the root check
also ran, so it is a denser run of the same simulator and netlist, not an independent one.

Review of run length and mapping
--------------------------------

One review ran Yosys on the committed sample and timed ``avers lib`` on two cores in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - X1
     - Yosys ``abc -liberty`` on the committed tt_025C_1v80 sample aborts (``sclLiberty.c:1255``
       assertion, ABC status 6). Sixteen refined power tables hold 9x7 to 10x10 indices under the 7x7
       template ``power_outputs_1``, and every cell has one. OpenSTA reads the file without a word.
     - high
     - A refined power table names a ``power_lut_template`` of its own size, and the writer parses every
       library before writing it and refuses one whose table does not match its template.
     - ``tests/test_liberty.py``: a 9x7 table gets ``avers_power_9x7`` while a 7x7 one keeps the kit's
       template, a 9x7 table under the 7x7 template and a two-axis table under a one-axis template are
       refused, and nothing is written. ``tests/test_mapping.py`` and ``make map`` in CI: both designs
       map onto the committed sample.
   * - X4
     - ``avers lib`` took 723 to 883 s for six cells on two cores, against 170 s for five before
       internal power, because a run that had not settled was run again from t = 0 at twice the length.
       About half of the arc steps were run again once, and some three times.
     - medium
     - A step runs one transient, halted by ``stop when`` at its predicted length and resumed until its
       supply current has settled, so nothing runs twice. CI writes one corner afresh. A coarser step
       past the output edge was not tried. The largest step is an argument of the ``tran`` command,
       ngspice's source (``traninit.c``) takes it from there again at every resume, and no command
       changes it in between.
     - ``tests/test_run_length.py``: a step resumed from a short first stop matches one transient of the
       same length within 1e-4 in energy, delay and slew, and a step that has not settled by its last
       stop is an error naming it. ``tests/test_internal_power.py``: both edges of a step run this way
       agree with a longer deck of their own within 1%. ``make bench`` before and after.
   * - X5
     - The listed mapping script had no ``dfflibmap``, so the latch was left as ``$_DLATCH_P_`` while
       Yosys exited 0, and Yosys prints ``Latch inferred for signal`` for every RTL latch, so a rule that
       every warning fails could never pass the latch design.
     - medium
     - ``synth/map.ys`` runs ``dfflibmap -liberty``. That warning is let through for the latch design's
       own named signal only, and ABC's note that a network without flip-flops is combinational is let
       through by its exact text.
     - ``tests/test_mapping.py``: the latch maps onto inputisolatch_1, a ``$_DLATCH_P_`` left in
       ``stat`` fails, a latch warning for another signal fails, a library of the buffer alone fails with
       its reason. ``make map`` in CI.

While the resumed runs were built, the deck and the measurement were found to disagree on whether a
run had settled. The deck integrated the supply power times a step at the tail's start, which adds
half an interval there, while the measurement integrates over the points at or after it. On a tail
that rings about zero the two differ by a factor of two, so clkinvkapwr_2 at tt_100C_1v80 (A rising,
0.282311 ns, 0.0005 pF) stopped in the deck and failed in the measurement, and the cell was left out.
The deck now takes each part as a difference of one running integral at the same points, and that
step is resumed once and written.

Review of the sweep's added points
----------------------------------

One reviewer worked the rewritten sweep design offline on three finished sweeps of the landed code
(seeds 7, 20261221 and 20261222). The fold models were refitted with each target's chosen candidate,
and values at added points came from a stand-in fit on the direct points of the three seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Y1
     - The spacing rule held only within a round. An added point sits in one fold's test set, that
       fold still disagrees there, and the same candidate wins again. At seed 7 round 2 re-picked
       (1.402 V, 123.3 C) and (1.942 V, -36.6 C) of round 1, so the sweep would stop on two equal
       points and write nothing.
     - high
     - Every pick keeps 1/20 of the box's diagonal from every training point of its cell, earlier
       rounds included, and from the others of its round.
     - ``tests/test_rounds.py``: with a disagreement that never changes, the second round shares no
       point with the first and keeps the spacing from every earlier point, and a candidate just
       inside the spacing is refused while one just outside is taken. The CI sweep at seed 7.
   * - Y2
     - Rounds stopped on the cross-validation score never stop. The score rises as hard points join
       the folds (isobufsrc_4 !A&!SLEEP from 1.55 to 8.96 after round 2 while its held-out error
       fell), and the first fits flag all six cells at every seed.
     - medium
     - A cell's rounds are flagged and stopped by its largest fold disagreement over the candidate
       pool against half the bound. The score chooses the model only.
     - ``tests/test_rounds.py``: a cell whose disagreement falls from 0.8 to 0.4 after one round gets
       no second, a cell still at 2 stops at the limit of four rounds, and a planted bump gets points
       near it while a smooth cell gets none.
   * - Y3
     - 9.3 to 13 s a point on two cores, 61 first-pass points plus rounds and refits, so a six-cell
       sweep in CI would take 26 to 32 min and CI 54 to 67 min against its 60.
     - medium
     - CI sweeps the three cells of ``cells-ci.txt`` (clkinvkapwr_2, isobufsrc_4, inputisolatch_1).
       ``make sweep-all`` sweeps the six cells, and its report is the one committed under reports/.
     - The CI stage times on two cores, in the closing note of the issue that built the rounds.
   * - Y4
     - Rounds ran one job a cell and input pin, and leakage has no pin. At seed 20261221 every
       round-1 point of isobufsrc_4 and of the latch was placed by a leakage target, which would get
       no value there.
     - medium
     - Every round runs the cell's leakage states with its arcs, in one job a cell.
     - ``tests/test_rounds.py``: a round's one job holds leakage and arc steps numbered through, and
       its values reach every state's rails at the added points.
   * - Y5
     - The larger held-out set falls on training points more often. Over seeds 0 to 1999 the refused
       seeds rise from 15 to 24 at 40 samples and from 79 to 203 at 400.
     - low
     - A held-out or candidate point on a training point is moved by one rounding step, 1 mV, or
       0.1 C on a supply edge so that it stays on its edge.
     - ``tests/test_sample.py``: seed 70, whose held-003 fell on the V hi midpoint, and seed 44, whose
       candidate 461 fell on train-014.

The design put a round's points in one job a cell and input pin and one leakage job a cell. In a
trial of the three cells of ``cells-ci.txt`` at seed 7 on four cores, the 32 round jobs spent 293 s
loading models against 236 s of transients, and the sweep took 17.7 min on two cores, past its 16.
A round is now one job a cell, with the leakage and every pin together, as ``avers lib`` puts the
leakage with the first pin's arcs. Jobs and fits also share one pool, so a cell's fits and next round
start as soon as its own work ends. With both, the sweep still took 18.2 min on two cores with nothing
else running, because every job spent 6 to 9 s reading the kit's models through a ``.lib FILE
SECTION`` line. The lines of that one section, with their includes named by absolute path, load the
same models in about a second (8.1 s against 0.5 s on a deck of one resistor), so every deck now
takes those lines. The GP
kernel's hyperparameters are also read and set directly, which cut the fits by about a fifth and
leaves every fitted number the same. In CI at commit e4139e5 the sweep then took 16.4 min, still
past its 16, with 683 s of fits summed over targets against 1041 s of ngspice analysis.
