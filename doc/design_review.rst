Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases on the default 300 um M7 net by hand calculation and small linear
models. Every finding was accepted and the plan was changed. A second reading
of the plan and the requirements gave the cases C1 to C5, which were not
simulated by their authors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With all of a segment's capacitance at one node the 300 um ladder
       converges as 1/N and never settles to 0.1 ps within four doublings.
     - high
     - Pi sections with half the capacitance at each end, which converge as
       1/N².
     - ``tests/test_bus.py``: the default wire settles at 20 segments (10 to 20
       moved 0.154 ps and 20 to 40 moved 0.038 ps). The count used is the one
       before the doubling that moved less than 0.1 ps.
   * - R2
     - The Ceff iteration starts at the total capacitance (78 fF quiet,
       152 fF opposite) beyond a load index that ends at 46.08 fF, and
       OpenSTA extrapolates silently.
     - high
     - ``study.toml`` declares the domain and ``irlpi char`` doubles the load
       index until it covers the largest net at Miller factor 2. The reduce
       step refuses a net beyond it.
     - ``tests/test_index.py``: a net just inside is covered and one just
       beyond is refused, and the study domain fits the index it sizes.
       ``tests/test_reduce_ceff.py``: the Ceff iteration refuses a net just
       beyond the load index.
   * - R3
     - ``--width 0.16um`` with spacing as pitch minus width gives a negative
       spacing.
     - high
     - Spacing defaults to the LEF spacing table's value for the width
       (0.072 um at 0.16 um) and a smaller one is refused. The narrow wire
       keeps the wide baseline's centre pitch.
     - ``tests/test_layers.py`` reads the spacing table on both sides of the
       0.033 um row, and ``tests/test_bus_geometry.py`` builds the 0.16 um bus
       at 0.072 um and refuses 0.071 um and 0.05 um.
   * - R4
     - A state edge 0.5 ns before the measured edge leaves a 570 ps time
       constant far from settled.
     - medium
     - State set in the DC operating point by ``.ic`` on the storage node, and
       every run fails when its output is more than 0.1 percent of the supply
       from its rail at the measured edge.
     - ``tests/test_delay.py``: the rail limit just inside and just past, and
       an ngspice run of DFFHQNx1 whose state edge is moved late fails.
       ``tests/test_bus.py`` does the same with the DFFHQNx1 victim on the bus.
   * - R5
     - The exact Hoer and Love formula loses its digits beyond a few hundred
       microns, and the simple Grover forms go indefinite at wide widths.
     - medium
     - Long-bar formulas with exact geometric mean distances.
     - Planned with the RLC ladder: Neumann integration at the extremes of
       length, width and aspect ratio.
   * - R6
     - A prepared netlist rewritten at the same path hits a stale cache entry.
     - medium
     - The cache key hashes the contents of every included file.
     - ``tests/test_cache.py``: one changed byte of an included file misses
       the cache.
   * - R7
     - The release cells need 2 to 7 CPU-hours, against 2 CPU-hours for CI on
       two cores.
     - high
     - A release run is committed, CI rebuilds DFFHQNx1 and compares it
       through ``[[rebuilt]]``.
     - ``tools/check.sh`` prints the time of every stage.
   * - R8
     - A 101-point sweep in one control loop runs on one core and keeps every
       plot.
     - high
     - Chunks of at most four points, at least as many chunks as workers,
       ``save`` of the measured nodes and ``destroy all`` after each point.
     - ``tests/test_runner.py``.
   * - R9
     - Six drivers, five widths, eight counts, four positions and six loads
       need about 580,000 runs for a 1 ps surrogate.
     - high
     - The surrogate's domain is the sweep's own cases with skew continuous.
     - Planned with ``irlpi fit``: the unseen-point check.
   * - R10
     - The full case table for six drivers is about 77 CPU-hours with RLC.
     - medium
     - The full table for ICGx3 only, same and opposite direction for the
       others.
     - ``reports/sweep_rc.md``: the RC case table of ICGx3 and both
       directions and edges of the other five drivers, 7646 simulated points
       and 22191 s (6.2 hours) of ngspice CPU on six workers, about 71 minutes
       of wall time (``tools/sweep_release.sh``).
   * - R11
     - Coupled noise pulls the victim back after its first 50 percent
       crossing, so the first crossing shows no delay change.
     - high
     - The last crossing in a window after every aggressor has settled, with
       the crossings counted and glitches recorded.
     - ``tests/test_bus_measure.py``: a receiver waveform that crosses three
       times gives the last crossing, a count of 3 and its glitch peak.
   * - R12
     - A SPEF pi with the receiver on C far loses about 20 percent of the wire
       delay in OpenSTA.
     - high
     - A ``*D_NET`` with a pi at the driver and a series branch to the
       receiver that keeps three moments and the Elmore delay.
     - Planned: OpenSTA's pi and wire delay for both transitions within
       1 percent of irlpi's.
   * - R13
     - A single ramp at Ceff gives ICGx3 a driver slew of 144 ps against
       446 ps on the ladder.
     - high
     - A ramp behind a resistance fitted to the cell's own tables at Ceff,
       which R19 replaced by the cell's own current.
     - ``irlpi check pi-ceff`` at the held-out points. The ramp at Ceff and
       the ramp behind a resistance are reported beside irlpi's figures, and
       on the held-out nets they missed 5 percent or 2 ps in driver-pin slew
       on every net (``reports/pi_ceff.md``).
   * - R14
     - Same-direction aggressors make the victim faster than quiet, so a quiet
       SDF min is not the least delay.
     - medium
     - SDF min is the least RC delay of the sweep.
     - Planned: the SDF triplet against the sweep's extremes.
   * - R15
     - On the default net with ``--skew -100ps:200ps``, aggressors that
       switch first leave the victim far end hundreds of millivolts off its
       rail at the victim's own clock edge, against the 0.7 mV rail check of
       that edge, so every point at or before zero skew fails and the early
       side of the window is never measured.
     - high
     - The quiet state is checked before the earliest stimulus edge, victim
       clock or aggressor input, and the far end's offset at the victim's clock
       edge is kept as the point's disturbance.
     - ``tests/test_sweep_runs.py``: the default DFFHQNx1 net at -100 ps
       passes the check and records a disturbance above 100 mV. In release run
       sweep-tt-20261221T071824Z the four cases of that net were 196 to 239 mV
       off their rail at -100 ps and passed. The early side needed a second
       reference as well. Aggressors held at their final level change the
       quiet delay by 3.0 to 11.1 ps on the six drivers against those held
       where they start (release run of ``reports/sweep_rc.md``), so a curve
       tends to that settled change at its low end (see Sweep).
   * - R16
     - The narrow wire at the wide baseline's pitch (0.032 um at 0.2 um) has
       no coupling, because the M7 over M6 and under M8 rules are zero from
       0.144 um on, so every RC delay change is zero and every RLC departure
       would read as inductive.
     - high
     - A row whose coupling the rules folded into ground gets it back from a
       log-linear fit over the last three non-zero rows, and its fringe gives
       up the same amount. A bus with neighbours whose coupling is still zero
       is refused. The narrow wire now has 0.00467 fF/um to each neighbour.
     - ``tests/test_wire_capacitance.py``: the narrow wire's coupling and the
       file's total by hand (``test_narrow_wire_gets_its_coupling_back``,
       ``test_narrow_wire_keeps_the_file_total``), and the refusals with a
       case just inside each (``test_fringe_just_negative_is_refused``,
       ``test_too_few_rows_for_a_trend_refused``,
       ``test_flat_trend_refused``,
       ``test_neighbours_without_coupling_refused``). The narrow wire's RC
       curve on ICGx3 peaks at -6.44 ps in the same direction and +7.52 ps in
       the opposite (release run sweep-tt-20261221T070023Z,
       ``reports/sweep_rc.md``).
   * - R18
     - Far-end slews reach a nanosecond and more on the study's long wires,
       while the receivers' slew index ended at 320 ps, so every timed path
       would read the receiver beyond its table.
     - medium
     - The slew index of the bus inverters is doubled at its top until it
       covers the slowest far end of the domain, measured in ngspice for
       every driver and net width at the longest length and Miller factor 2.
     - Run char-tt-20261221T044610Z: the slowest far end was 3002 ps
       (ICGx1 rising on 500 um of 0.032 um wire at 0.032 um spacing, Miller
       factor 2), so INVx1 and INVx2 have a slew index to 5120 ps. The
       release run char-tt-20261221T024234Z had found 3261 ps on the 0.16 um
       wire while its ground was scaled with width, with the same index.
       ``tests/test_domain_slew.py`` compares that far end with a linear
       ladder behind the cell's own output resistance.
   * - R19
     - On the default 300 um M7 nets of DFFHQNx1 and ICGx3, a ramp at Ceff, two
       Ceffs or a ramp behind a resistance put the driver-pin slew up to 71
       percent off the transistor cell on the whole bus, and the far-end
       figures inside the bound got there by errors that cancelled.
     - high
     - A current-source driver built from the cell's own characterisation
       currents, written to the Liberty as composite current source tables
       and read back from them, and the moments of the coupled network with
       the quiet neighbours held by their inverters. The textbook results are
       reported beside.
     - ``irlpi check driver`` on the coupled network of each default net, in
       CI on DFFHQNx1: driver-pin delay 256.0 against 252.0 ps in ngspice and
       slew 808.5 against 805.0 ps rising, and ICGx3 52.2 against 50.3 ps
       and 271.9 against 269.3 ps (bus runs bus-tt-20261221T154707Z and
       bus-tt-20261221T154713Z, ``reports/current_source.md``).
       ``irlpi check pi-ceff`` on the 24 held-out nets and the six default
       nets: 240 of 240 figures within 5 percent or 2 ps, where the usual
       model missed every driver-pin slew (``reports/pi_ceff.md``).
   * - R20
     - On the default DFFHQNx1 net (grounded pi 13.6 fF, 1834 ohm, 67.5 fF in
       ``irlpi reduce``)
       the figures held to the bound came from the current source driving
       the whole coupled network, so swapping C near and C far or returning
       the total 81.1 fF as Ceff moved them by 0 ps, and neither planted
       fault could fail the check.
     - high
     - The far-end figures go through the coupled pi and Ceff: the cell's
       current at Ceff drives the pi, and the pi's pin waveform drives the
       coupled network. The driver-pin figures stay with the current source
       on the coupled network, because through the pi they were up to 70
       percent late (ICGx3 at 500 um), and are reported beside.
     - ``tests/test_reduce_faults.py`` on the held-out ICGx3 net at 500 um
       (C near 38.5 fF, C far 95.9 fF, Ceff 45.4 of 134.4 fF rising): the
       swapped pi moves the far-end delay by 92.4 ps and Ceff at the total by
       -59.5 ps against a bound of 19.4 ps, and signoff's planted faults
       ``swap_c_near_far`` and ``ceff_is_total`` fail the check on that
       net. Half the right Ceff moves it by 5.4 ps only, which stands in
       ``signoff/pending``.
   * - R22
     - OpenSTA 3.1.0 and Yosys read ``output_current`` vectors without a
       warning with rise and fall swapped or the currents a thousand times
       too large, sign-off does not judge them, and vectors at the engine's
       own time steps would be about 2 MB an arc and differ between machines.
     - medium
     - Vectors sampled at 30 fixed fractions of the swing. ``irlpi check
       currents`` holds every vector's charge to the load times the supply
       within 1 percent, holds the delay and transition that its running
       charge gives to the tables, refuses a wrong sign, and at one grid point of each
       arc and edge holds OpenSTA's ccs_ceff delay on a split load to the
       table within 5 percent or 2 ps, with dmp_ceff_elmore beside it to show
       that the vectors were used. An edge whose vectors miss the charge is
       left out of the written library and named in its banner.
     - ``tests/test_check_currents.py``: swapped rise and fall fail, currents
       scaled by 1000 fail the charge and move ccs_ceff more than ten bounds,
       and scaled currents on a time axis shortened as much fail ccs_ceff
       alone. A vector tilted so that it keeps its charge fails its own delay
       and transition against the tables. On the libraries of runs
       char-tt-20261222T061036Z and char-tt-20261222T062336Z all 6908 rows
       pass. INVx2's rising vectors are left out (two of 437 hold too much
       charge, 3.3 percent at 80 ps and 0.72 fF) and stand in
       ``signoff/pending``. CI runs the check on every committed library.
   * - R23
     - Constraint trials started from the DC point under an ``.ic``, which
       leaves a floating node between series devices elsewhere than a real
       clock edge does. Bisected from a clocked state, 10 of 48 off-grid
       setup and hold points of DFFHQNx3, SDFHx1 and DHLx2 missed 5 percent
       or 2 ps, all on SDFHx1 and all optimistic (D hold fall at 317 and
       292 ps: 21.12 ps against 15.24 ps), and DFFHQNx3 D hold fall at 320 and
       80 ps gave 12.43 ps against the table's 9.74 ps.
     - high
     - Every constraint and pulse-width trial, and the check's, starts from
       the node voltages that a clocked run of its start leaves. Delay tables
       keep the DC start only where a clocked start moves no delay or
       transition by more than 0.5 ps at 40 ps and 5.76 fF.
     - ``tests/test_constraint.py`` holds the DFFHQNx3 point from the
       clocked start within 0.5 ps of 12.43 ps, and run
       char-tt-20261221T141006Z wrote 12.35 ps there. That run rebuilt every
       constraint table this way, and the check
       of run check-constraints-tt-20261221T144018Z held all 705 of its points
       between grid points to fresh searches within the bound, after SDFHx1's
       SE setup table gained a point in each axis
       (``reports/constraint_check.md``). DHLx2's delay tables start clocked.
   * - R24
     - The Sakurai and Tamaru single-line ratio gave the 0.16 um M7 wire at
       0.072 um spacing 0.181 fF/um of ground, where a field solve fitted to
       the rules gave 0.259 fF/um anchored at them, because the neighbours
       screen the fringe that the isolated-line formula lets grow. The wide
       wire's total was 17 to 24 percent low, and the inductance had only an
       assumed thickness.
     - medium
     - One cross-section (victim between neighbours, the context's layers as
       planes, one dielectric) solved by finite differences and fitted to
       the rules' minimum-width ground and coupling. It gives the wide wire's
       ground and coupling as ratios to the minimum width and the thickness
       written to ``bus.json``.
     - ``tests/test_section.py``: the solve against wide plates (0.03
       percent) and Cohn's shielded strip (0.4 percent), a halved mesh under
       0.5 percent, the fit recovering its own section within 1 percent, and
       the 0.16 um wire at 0.2587 against 0.259 fF/um. The fit (73.6 nm
       thick, heights 63.2 nm, permittivity 3.66) and its residuals are in
       ``reports/wire_capacitance.md``.
   * - R28
     - A clock pulse before every constraint trial costs 1.5 to 2 times a
       trial, and with 13 trials a value of plain bisection the CI sample's
       constraint stage (2173 s of a 3110 s CI on two loaded cores) would
       push CI past 60 minutes.
     - high
     - One clocked run for each cell and start, whose node voltages are the
       trials' ``.ic``, checked once per cell against a fully clocked trial
       within 0.1 ps, and a regula falsi search from a bracket around a guess
       from finished neighbours, with the trial count measured per table.
     - Run char-tt-20261221T141006Z: the stored state and the clocked trial
       agreed within 0.0004 ps on every cell, and a search took 6.07 trials
       on average (5.35 to 10.14 a table on DFFHQNx1) against 14
       (``reports/constraint_search.md``). CI stage times are in every log.
   * - C1
     - ICGx1 with ENA falling just before CLK rises: GCLK passes a runt
       pulse, the latch then settles at the right value and a setup trial that
       checks only delay and stored value passes. An ngspice run of ICGx1 at tt
       (``reports/icg_runt.md``) showed the case in a narrower form. The latch
       goes metastable, and GCLK rises above 10 percent of the supply while the
       right value is stored only within 0.43 fs of the setup edge and 54 fs of
       the hold edge. A stored-value bisection fine enough ends on a 0.65 V
       (setup) or 0.70 V (hold) pulse.
     - medium
     - A trial of a clock-gating cell also fails when GCLK leaves its rail by
       more than 10 percent of the supply while gated off, or gives a clipped
       pulse while enabled.
     - Fixed: the clock-gate trials judge a gated-off GCLK by the still rule
       and an enabled one by its end level and pushout. ``tests/test_constraint.py``
       fails a glitch just past 10 percent and checks trials 0.5 ps either side
       of the written ICGx1 ENA setup and hold.
   * - C2
     - No check holds setup, hold, pulse width and energy to their exact
       bounds, which signoff compares only roughly, so an interpolated setup
       10 ps optimistic between grid slews would ship.
     - high
     - A check of setup, hold, pulse width and energy against direct
       transistor runs at unseen slews and loads, with the specification's
       5 percent or 2 ps.
     - ``irlpi check constraints`` (verification chapter): fresh searches
       and long energy runs between grid points, against ``[direct]`` of
       ``spec/accuracy.toml``. On the 3 by 3 tables of run
       char-tt-20261220T202617Z it found 118 of 284 constraint and
       pulse-width points beyond the bound, by up to 9.3 ps (run
       check-constraints-tt-20261221T021057Z). With the kit's 7 by 7 grids
       and input energies measured after a real edge, all 472 points of the
       release cells and bus inverters lay within it (run
       check-constraints-tt-20261221T024239Z). With trials from the clocked
       state and a full list that adds quarter points, all 705 points of run
       check-constraints-tt-20261221T144018Z lie within it
       (``reports/constraint_check.md``). ENA energy of the clock gates while
       SE holds the latch is left out and listed. CI checks DFFHQNx1, INVx1
       and INVx2 at the short list.
   * - C3
     - SDF interconnect delay without a defined start point loses the part of
       the coupled delay seen at the driver pin, or counts the driver twice.
     - high
     - Interconnect delay is the run's clock-to-far-end delay less the cell
       delay written in the same file, and the sums are checked against
       simulation for min and max at one point.
     - Not built yet. The rule and the check stand in ``signoff/pending``.
   * - C4
     - The plan let a net class that misses the pi and Ceff bound be left out
       and listed, so CI would pass while the main proof fails.
     - high
     - Only a cell, an arc or a corner may be left out and listed. A held-out
       net beyond the bound fails the check, and a failed check fails CI and
       the release job.
     - Fixed in the verification chapter's open-items rule.
   * - C5
     - Same-direction and opposite-direction switching give the surrogate
       identical inputs and different outputs, so one of them is 25 ps or more
       wrong.
     - high
     - Victim edge and aggressor direction, and any other setting that varies
       between the trained cases (such as return type), are inputs and are
       stored in the training table.
     - Not built yet. The rule stands with the ``irlpi fit`` row of
       ``signoff/pending``.
   * - C6
     - The supply's branch current in a leakage DC point is solver round-off,
       so SDFHx1 leakage was written 23 percent high.
     - high
     - Resistors times 100, nodes started from clocked runs, the state
       confirmed.
     - ``irlpi check leakage``, at times 1000 under KLU and Sparse.
   * - C7
     - Bus inverter arc energy read 20 percent high between doubled slew and
       load points (INVx1 fall_power at 960 ps and 34.56 fF).
     - high
     - Slews past 320 ps in quarter doublings, loads in half doublings.
     - ``irlpi check constraints`` at 960 ps, 34.56 fF and 3840 ps,
       138.24 fF.
