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
a kit INVx1 driving one INVx1 input at the corner, with a 20 ps input slew,
which is the resolution of the paper's phase interpolator. The command prints
it with the run that measured it. An index that is the victim, lies outside
the bus, is negative or is given twice is refused with its value named.
Aggressors that do not switch are held where the switching ones start.

``same`` switches the aggressor wires the way the victim wire goes, and
``opposite`` the other way. Each pair of direction and victim edge is a case,
and each case is written as ``WORK/sweep/BUS/CASE.csv`` with a
``CASE.json`` beside it that holds the command, the run, the bus, the step,
the quiet and settled figures and the curve summary.

Runs
----

Each point is one transient of the whole bus with the victim driver at
transistor level, the deck of ``irlpi bus`` with switching aggressor inputs.
The points of a case share one circuit and are cut into chunks of at most
four, with at least as many chunks as workers, and each chunk is one ngspice
session that steps through its points with ``alterparam``. Every finished
point is cached under a key of its deck, so a stopped sweep resumes where it
left off, and each cached point keeps the name of the run that made it.
Progress is printed as points done of points asked. A point that fails, or a
cache entry that cannot be read or lacks a figure, stops the sweep with the
point named, and no point is given a value it did not measure.

The victim clock starts late enough that the aggressors of the lowest skew
start after the first 20 ps of the run, on a 50 ps grid. Every run keeps a
5 ps maximum time step. On the default net a 1 ps step moved the delay change
by at most 0.15 ps at five skews from -150 to 250 ps, for 3.5 times the CPU
time. A run ends when the victim and every aggressor far end have settled,
eight time constants of their nets after their edges.

Measurement
-----------

The victim's quiet state is checked before the earliest stimulus edge, victim
clock or aggressor input, and both ends of the victim wire must lie within
0.1 percent of the supply of their rail there. Aggressors that switch before
the victim clock pull the victim wire off its rail by up to a few hundred
millivolts at its own clock edge. That offset is recorded as the disturbance
of the point, and it is not an error.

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
``disturbance_mv``      far-end offset from its rail at the victim clock edge
``run``                 the run that simulated the point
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
