Skew sweep
==========

``irlpi sweep`` repeats the experiment of the reference paper on the RC bus
that ``irlpi bus`` built: the victim switches once, the aggressors switch
with a skew against it, and the victim delay is measured at every skew of a
list. The skew is the time of the aggressor inputs' threshold crossing less
that of the victim clock's, so a positive skew switches the aggressors later.
The skew moves the aggressor inputs only. The victim clock source is the same
at every skew of a sweep.

::

    irlpi sweep --skew -100ps:200ps --step auto
    irlpi sweep --bus ICGx3 --skew -2200ps:1000ps --step 20ps --direction same --victim-edge rise --active 3 5

Options
-------

==================  ===================================================  =========================
option              meaning                                              default
==================  ===================================================  =========================
``--bus``           bus folder in ``WORK/bus``                           the one written last
``--skew``          skew range ``LOW:HIGH`` with units                   required
``--step``          skew step with its unit, or ``auto``                 auto
``--direction``     ``same`` or ``opposite`` aggressor edge              both
``--victim-edge``   ``rise`` or ``fall`` at the victim wire              both
``--active``        aggressor wires that switch, by index                every aggressor
==================  ===================================================  =========================

The range must lie within ``domain.skew_ps`` of the study file, and it always
ends on its high value, so a step that does not divide it adds one shorter
interval at the top. ``auto`` is half the mean of the rise and fall delays of
a kit INVx1 at the corner with a 20 ps input slew, which is the resolution of
the paper's phase interpolator. Its load is a second INVx1 gate at transistor
level, not a capacitor, and the output of that gate is left open. The command
prints the step with the run that measured it. An index that is the victim,
lies outside the bus, is negative or is given twice is refused with its value
named. Aggressors that do not switch are held where the switching ones start.

``same`` switches the aggressor wires the way the victim wire goes, and
``opposite`` the other way. Each pair of direction and victim edge is a case,
and each case has one file, ``WORK/sweep/BUS/CASE.csv``, with a ``CASE.json``
beside it that holds every range swept into the file, the runs that made its
points, the quiet and settled figures and the curve summary.

Runs
----

Each point is one transient of the whole bus with the victim driver at
transistor level, the deck of ``irlpi bus`` with switching aggressor inputs.
The points of a case share one circuit and are cut into chunks of at most
four, with at least as many chunks as workers, and each chunk is one ngspice
session that steps through its points with ``alterparam``. Every finished
point is cached under a key of its deck, so a stopped sweep resumes where it
left off, and each cached point keeps the name of the run that made it.
Progress is printed as points done of points asked. On a terminal the line is
rewritten in place. In a log a line is written for every tenth of the points,
or when a minute has passed since the last line. The closing line counts the
sweep points, references included, apart from the other runs of the command
(receiver load and auto step). A point that fails, or a
cache entry that cannot be read or lacks a figure, stops the sweep with the
point named, and no point is given a value it did not measure.

The victim clock starts late enough that the aggressors of the lowest skew
start after the first 20 ps of the run, on a 50 ps grid. Every run keeps a
5 ps maximum time step. The step was chosen on a net other than the default
ICGx3 net, where a 1 ps step moved the delay change by at most 0.15 ps at five
skews from -150 to 250 ps, for 3.5 times the CPU time. On the default ICGx3
net, at skews of 23 and 58 ps, the 5 ps step put the delay 0.18 ps from a
second simulation at a 0.2 ps step (same direction, victim rising), and a 1 ps
step moved the delay change by at most 0.14 ps over the four cases. A run
ends when the victim and every aggressor far end have settled, eight time
constants of their nets after their edges.

Measurement
-----------

The victim's quiet state is checked before the earliest stimulus edge, victim
clock or aggressor input, and both ends of the victim wire must lie within
0.1 percent of the supply of their rail there. Aggressors that switch before
the victim clock pull the victim wire off its rail by up to a few hundred
millivolts by the time its clock moves. That offset is read at the start of
the victim clock ramp and recorded as the disturbance of the point, and it is
not an error.

Each point records:

======================  ===========================================================
column                  meaning
======================  ===========================================================
``skew_ps``             aggressor skew
``delay_ps``            victim clock to the last threshold crossing of the receiver
``delay_change_ps``     delay less that of the quiet run
``near_delay_ps``       victim clock to the last threshold crossing at the driver pin
``near_slew_ps``        driver-pin slew around that crossing
``far_delay_ps``        victim clock to the last threshold crossing at the far end
``far_slew_ps``         far-end slew around that crossing
``crossings``           threshold crossings of the receiver output
``glitch_peak_mv``      peak of the receiver output back toward its start, with
                        more than one crossing
``disturbance_mv``      far-end offset from its rail at the start of the victim
                        clock ramp
``lead_ps``             victim clock start after the first 20 ps of the run
``run``                 the run that simulated the point
``ladder``              wire model of the bus, ``rc``
``bus_digest``          digest of the bus record the point was run on
======================  ===========================================================

A slew runs from the last crossing of its first threshold before the delay
crossing to the first crossing of its second threshold after it, so noise
long after the edge is not read as a slow edge.

Every case has two quiet runs with no aggressor switching. In the quiet run
the aggressors are held where they start, and the delay change is taken
against it. In the settled run they are held where they end. The two differ
by a few picoseconds, because an aggressor inverter holds its wire through its
PMOS on one side and its NMOS on the other. A curve therefore tends to the
settled change at its low end and to zero at its high end.

The susceptible window runs from the first point more than 1 ps off the
settled change to the last point more than 1 ps off zero, with each edge
placed by linear interpolation. A curve whose change at either end of its
range lies more than 1 ps from the value it tends to has not closed its
window, and the command and the case file say so with the value. Late
aggressors can push the receiver back across its threshold after the victim
has settled. Such a point counts more than one crossing and its delay runs to
the last, so a curve whose glitch crosses the receiver threshold at every late
skew cannot close.

Case files
----------

A sweep adds its points to the case's file, in order of skew. A skew that the
file already holds is run again with the lead it was run with, so its deck is
the same and its figures come from the cache, and the row must agree with the
file: every figure of the row, written as the file writes it (six significant
digits, skew and lead to the femtosecond), must be the text in the file. The
quiet and settled runs of a lead that the file holds must give its record's
figures exactly. A disagreement stops the command with the case and skew
named, before any file is written. Every row thus keeps the run that first
simulated it.

The lead of the new skews is the shortest lead of the file that serves them,
or the one that the range needs when none does. A file can therefore hold rows
of more than one lead, and each row's delay change is taken against the quiet
run of its own lead. The summary settles at the settled change of the lowest
skew's lead.

A file takes rows of one bus record digest and one ladder only. A bus built
again carries another digest, even with the same figures, because the digest
covers the record's run name, and the sweep moves the case's file to
``WORK/sweep/BUS/superseded/LADDER_DIGEST/`` (the first 12 digits of the
digest), starts a new file and names the old one in its ``supersedes`` entry.
A file written before rows carried a digest is moved to
``superseded/no_digest/`` in the same way. A file that cannot be read, or whose
record does not match its rows, is refused with the file and line named before
the first run.

Checks
------

``tests/test_sweep_runs.py`` runs the default DFFHQNx1 net at -100, 0 and
100 ps in one session. The point at -100 ps passes the quiet check and shows a
disturbance above 100 mV, and the delay change at 0 ps agrees within 0.1 ps
with the same two runs as decks of their own, without ``alterparam``.
``tests/test_step.py`` compares the auto step with the INVx1 tables of the
committed library. ``tests/test_skew_fault.py`` runs the default ICGx3 net at
a skew where the aggressors have long settled and at -200 ps, where the
measured curve is steep and differs from its mirror image, and checks that
the victim clock source is the same at every skew. The planted fault
``skew_on_victim`` moves the victim clock instead and fails it.

Results
-------

The release run is ``tools/sweep_release.sh``, part of the main job, and
``reports/sweep_rc.md`` gives every case with the run that made it. It sweeps
the case table of ICGx3 and both directions and edges of the other five
drivers on the default 300 um net at a 20 ps step, and every curve of the
study closes within the study's skew span. The x1 drivers hold their wire
weakest. Their windows open about 3 ns before the victim clock, and in the
opposite rising case late aggressors pull the receiver back through its
threshold from 380 ps on, so that window closes only near 1.7 ns.
