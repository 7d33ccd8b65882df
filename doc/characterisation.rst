Characterisation
================

``irlpi char`` measures the timing tables and pin capacitances of the cells in
``irlpi/char/cells.toml`` with ngspice 45 on the kit's extracted transistor
netlists, and writes one Liberty library for each cell
(``WORK/lib/CORNER/CELL.lib``). Each library carries the full header of its
corner, so that a single cell can be rebuilt and compared file by file.

Cells and arcs
--------------

======================  =====================  ============================================
cell                    kind                   arcs
======================  =====================  ============================================
DFFHQNx1_ASAP7_75t_R,   flip-flop              CLK to QN ``rising_edge``; D
DFFHQNx3_ASAP7_75t_R                           ``setup_rising`` and ``hold_rising``; CLK
                                               ``min_pulse_width`` high and low
SDFHx1_ASAP7_75t_R      scan flip-flop         CLK to QN ``rising_edge``; D, SI and SE
                                               ``setup_rising`` and ``hold_rising``; CLK
                                               ``min_pulse_width`` high and low
DHLx2_ASAP7_75t_R       latch, open while      CLK to Q ``rising_edge``; D to Q
                        CLK is high            ``combinational``; D ``setup_falling`` and
                                               ``hold_falling``; CLK ``min_pulse_width`` high
ICGx1_ASAP7_75t_R,      clock gate             CLK to GCLK ``combinational``; ENA and SE
ICGx3_ASAP7_75t_R       (``latch_posedge_      ``setup_rising`` and ``hold_rising``; CLK
                        precontrol``)          ``min_pulse_width`` high and low
INVx1_ASAP7_75t_R,      inverter (bus          A to Y ``combinational``
INVx2_ASAP7_75t_R       receiver and
                        aggressor driver)
======================  =====================  ============================================

Every arc has cell_rise, rise_transition, cell_fall and fall_transition over
input slew and load, and an ``internal_power`` group with rise_power and
fall_power over the same grid. Every constraint has rise_constraint and
fall_constraint over the constrained and related slew. Every input gets
``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, and an
``internal_power`` group over slew for each side state of the cell table that
is measured for power (not marked ``power = false``). Its ``when`` names the
output level of its run, except where the stored level follows the pin itself
(ENA of the clock gates with CLK and SE low, SE with CLK and ENA low). An edge
in any other quiet state matches no group, so a power tool takes no internal
energy for it. Examples are D of the flip-flops with CLK low and QN low, most
D, SE and SI states of SDFHx1, SE of the clock gates with CLK and ENA high,
ENA of the clock gates with SE high, and CLK of the flip-flops falling with D
unlike the stored level. Every cell gets a ``leakage_power`` for each state of
its inputs and stored level, and ``cell_leakage_power``. The output gets
``max_capacitance``, which is the last point of the load index.

The function of each cell is declared in the cell table: the stored level
``S`` takes the value of a data function (D, ``(SE*SI)+(!SE*D)`` or
``ENA+SE``), and the output is a function of the inputs and ``S`` (``!S``,
``S`` or ``CLK*S``). The Liberty groups follow from it: ``ff`` for the
flip-flops, ``latch`` for DHLx2, and for the clock gates a ``statetable`` with
the internal node ``IQ``, ``state_function : "CLK & IQ"`` on GCLK and the
``clock_gate_*_pin`` attributes.

Where an arc or a constraint has several side states (the other data inputs of
the scan flop, or ENA and SE of a clock gate), every state is simulated and
the slowest delay, the longest transition, the largest energy and the longest
constraint of each grid point are written.

Netlists and models
-------------------

The cell is taken from the kit's ``asap7sc7p5t_28_R.sp`` with its ``PM_``
parasitic subcircuits. Two edits make ngspice accept it: each device name gets
an ``N`` prefix so that it binds to the OSDI model, and ``W=`` is dropped
because BSIM-CMG sizes by ``nfin``. The edited copy is written to the work
folder. Every deck includes ``7nm_TT.pm`` and loads ``bsimcmg.osdi`` from the
run folder's ``.spiceinit``. The temperature is the kit header's (25 C at tt)
and the supply is its operating-condition voltage (0.70 V).

All decks use the KLU solver. With the default Sparse 1.3 solver the DC
operating point of DFFHQNx1 ends in NaN node voltages for some input states,
with or without an ``.ic``.

Transients converge on currents of 100 pA (``abstol``). At the default 1 pA
the clock gates took four times the Newton iterations, and no current that a
transient measures is that small. Their ``gmin`` is 1e-11 S, because at the
default 1e-12 S a quiet stretch of an ICGx1 transient stopped on a timestep
too small. A 1e15 ohm ``rshunt`` on every node cured that too, but left the
output of DFFHQNx3 1 mV off its rail just after the ``.ic`` was released, so it
is not used. The leakage operating points converge on currents of 10 pA.

Every input ramp is written as eight straight pieces, so that the solver takes
at least eight steps across it. With a single piece, a 10 ps D ramp of DHLx2
into 368.64 fF stopped on a timestep too small.

Thresholds
----------

The thresholds, units and slew derate are read from the header of the kit's
``asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`` and written unchanged.

=====================================  =========
attribute                              tt
=====================================  =========
input and output threshold (rise, fall)  50 %
slew thresholds (rise, fall)           10 % and 90 %
``slew_derate_from_library``           1
time, capacitance, voltage units       1 ps, 1 fF, 1 V
=====================================  =========

Delay runs from the input's 50 percent crossing to the output's. Transition
is the time between the slew thresholds divided by the derate.

Stimulus
--------

The related pin is driven by a straight ramp whose 10 to 90 percent time is the
table's slew, so the full ramp lasts 1.25 times the slew. It starts at 20 ps.
The other inputs are held at a rail. No ``normalized_driver_waveform`` is
written, so a reader of the library assumes the same straight ramp.

The output drives an ideal capacitor of the table's load, behind a 0 V source
that measures the load's charge. The simulation window and the maximum time
step follow a rough edge rate ``output_ps_per_ff`` from the cell table (8 for
DFFHQNx1, 3 for DFFHQNx3, 2 for INVx2). With the estimated edge
``T = 5 ps + output_ps_per_ff × load``, the maximum step is ``T / 20`` held
between 0.1 ps and 5 ps, and the window ends ``100 ps + 8 T`` after the ramp.
A longer step than 5 ps let the clock edge outrun the solver on large loads
(timestep too small). The window is long enough for the output to pass 99.5
percent of its swing, where the last current sample is taken; a rising INVx1
output under 368.64 fF had reached only 99.1 percent at ``100 ps + 4 T``.

For an inverter the input edge is the opposite of the output edge, for a
positive-unate arc (D to Q of the latch, CLK to GCLK) it is the same edge, and
for an edge-triggered arc it is the clock edge named by the timing type.

Output current
--------------

Every delay-table transient also records the current into its load, so the
library carries the cell's composite current source data without further runs.
The current is read where the output passes fixed fractions of its swing, 30
of them from 0.2 to 99.5 percent, denser near both rails, as the time of the
passage and the current through the 0 V source in series with the load at that
time. Below half the swing the last passage before the output reaches 90
percent of its swing is taken, and above it the first passage after 10
percent, so that a bump ahead of the edge is not sampled. Samples at fixed
voltages fall where the current changes fastest and repeat within the solver's
tolerance on another machine, where samples at the engine's own time steps
would not.

Each timing group with delay tables gets ``output_current_rise`` and
``output_current_fall``, with one ``vector`` for every point of the delay
grid, on the template ``output_current_template (current)`` (input slew, load,
time).

====================  ==========================================================
attribute             content
====================  ==========================================================
``reference_time``    the input's 50 percent crossing, in ps from the start of
                      the input ramp
``index_1``           the input slew (one value)
``index_2``           the load (one value)
``index_3``           sample times, in ps from the start of the input ramp
``values``            current in mA, positive into the load on a rising output
                      and negative on a falling one
====================  ==========================================================

The time axis starts at the input ramp, so every vector of one slew has the
same reference time. That holds for the clock gates' CLK to GCLK arc too,
whose edge starts later under a larger load because it follows a prior edge.
The vector at a grid point comes from the side state whose delay is written
there. A run whose samples are not strictly increasing in time, or whose
current has the wrong sign for its edge, fails.

The trapezoidal integral of a vector leaves out the 0.2 percent of the swing
before its first sample and the 0.5 percent after its last. Where the current
collapses near the rail, two samples far apart overstate the charge between
them, which put INVx1 3.7 percent over the load's charge at 5120 ps and
0.72 fF until 0.92, 0.95 and 0.96 were added to the fractions.

State setting
-------------

A run starts from its stored state in one of two ways. The plain way sets it
in the DC operating point by an ``.ic`` on the storage node that the cell table
names, without ``uic``. The extracted netlists number their nets, so each node
is given by a device terminal on it, chosen so that the node takes the level of
the cell's data function.

=====================  ===========  ==========================================
cell                   node         net
=====================  ===========  ==========================================
DFFHQNx1, DFFHQNx3     ``N_M11_g``  slave latch, input of the QN inverter
SDFHx1                 ``N_M15_g``  slave latch, input of the QN inverter
DHLx2                  ``N_M6_d``   output of the keeper inverter, level of Q
ICGx1, ICGx3           ``N_M3_d``   latch node, input of the GCLK NAND
=====================  ===========  ==========================================

The DC point does not leave every node where a real clock edge does. A node
between two series devices that are off after the edge floats, and keeps the
charge that the edge coupled onto it. In DFFHQNx3 with CLK low and D high,
``N_M18_d`` sits at 0.826 V after the clock has stored a 0, against 0.671 V
1 ps into a run from the DC point with the storage node set (run
start-tt-20261221T122731Z,
``reports/clocked_start.md``). Setup and hold measured from the DC point came
out optimistic by up to several picoseconds (see Setup and hold).

The clocked way reaches each start (the input levels and the stored level at
the beginning of a run) once by real edges, in a clocked run:

#. The run begins from the opposite stored level, set by ``.ic``, with the
   data inputs at the levels nearest to the start's that store the wanted
   level.
#. The clock closes the storage and returns (a flip-flop, and a latch or
   clock gate whose start is opaque), or opens it once where the start is the
   transparent phase of a latch or clock gate. The storing edge switches the
   output.
#. The data inputs move to the start's levels one at a time.

Every edge is a 20 ps ramp followed by 200 ps of settling, into 1.44 fF. At the
end ngspice writes every node voltage of the circuit (``wrnodev``), and those
voltages are the ``.ic`` of every run from that start, on every node of the
cell and on its output. Such a run begins where the clocked run ended and does
not pay for its edges. A clocked run fails when its output is off its rail
before the first edge (0.1 percent of the supply) or off the stored level's
rail at the end (2 percent), and when the cell table's storage node is not at
the stored level within 2 percent of the supply, which catches a node that
does not hold the state. A storage node that the netlist lacks stops the run
with ngspice's message naming it.

Constraint and pulse-width trials always take the clocked way (see Setup and
hold). Delay and energy runs take it for a cell whose delays move by more than
0.5 ps between the two starts at one grid point, 40 ps and 5.76 fF, on every
arc that starts from a set state. The clock gates' CLK to GCLK arc is not
compared, because it follows a prior edge of CLK in both (see Internal power).
The two starts compared as follows, in run start-tt-20261221T122731Z and with
the same figures in the characterisation run char-tt-20261221T141006Z.
Delays are in ps, and no transition moved by more than 0.07 ps.

========  =========  ====  =============  =============
cell      arc        edge  DC point       clocked
========  =========  ====  =============  =============
DFFHQNx1  CLK to QN  rise  85.931         86.029
DFFHQNx1  CLK to QN  fall  85.250         85.670
DFFHQNx3  CLK to QN  rise  85.442         85.539
DFFHQNx3  CLK to QN  fall  93.545         94.009
SDFHx1    CLK to QN  rise  87.671-87.698  87.782-87.804
SDFHx1    CLK to QN  fall  87.295-87.306  87.709-87.736
DHLx2     CLK to Q   rise  61.798         61.914
DHLx2     CLK to Q   fall  59.755         60.360
DHLx2     D to Q     rise  44.986         44.428
DHLx2     D to Q     fall  49.467         49.244
========  =========  ====  =============  =============

SDFHx1 gives the range over its four side states. DHLx2's delay and energy
tables therefore start clocked, and the flip-flops keep the DC point, whose
CLK to QN fall comes 0.41 to 0.46 ps early. Each library's banner says which
start its delay runs took. Against run char-tt-20261221T024234Z, DHLx2's CLK
to Q fall delays grew by 0.57 to 0.88 ps over the whole table and its D to Q
rise delays shrank by 0.42 to 0.69 ps, while its other delays and every
transition moved by less than 0.25 ps.

DHLx2 reaches the starts of its constraint trials through its transparent
phase, in one opening edge of CLK. At 320 ps constrained and 80 ps related
slew its setup and hold moved by -0.50 to +0.62 ps between a search from the
DC point and one from the clocked state (same run and report).

For the DFFHQN cells the CLK to QN tables read as follows.

==============  ====  =============  ============
output edge     D     slave before   QN before
==============  ====  =============  ============
QN rising       0     1              0
QN falling      1     0              1
==============  ====  =============  ============

Every run is checked before its figures are used. A run fails when

* the output is more than 0.1 percent of the supply (0.7 mV) from its starting
  rail at 20 ps, when the measured edge begins;
* the output is more than 2 percent of the supply from the other rail at the
  end of the window, which catches a wrong stored value or a short window;
* the output's threshold-to-threshold time spans fewer than 10 maximum time
  steps.

A failed run gets no value. Its deck and log are kept in ``WORK/failed`` and
``irlpi char`` exits non-zero.

Grids
-----

The slew index is the kit's (5, 10, 20, 40, 80, 160 and 320 ps). The load
index starts from the kit's (0.72 to 46.08 fF) and is doubled at its top until
it covers the largest net of the study domain in ``study.toml``. That net is
taken at the longest length (held-out lengths included), with both neighbours
at Miller factor 2, plus the input capacitance of the largest receiver.

The wire's ground and coupling capacitance per micron are those of
``irlpi bus`` in its default context (M7 over M6 and under M8), with the
ground and coupling capacitance of a wide wire from the cross-section fitted
to the rules (see the bus page). This bound only sizes the load index, and
``irlpi reduce`` will refuse any net beyond the index. For the study domain
the largest net is 500 um of 0.032 um wire at 0.032 um spacing, 238.3 fF by
this bound, and the receiver INVx2 adds 1.17 fF (239.5 fF in run
char-tt-20261221T044610Z). The load index therefore ends at 368.64 fF with
ten points. The 0.16 um wire comes to 204.9 fF with the fitted section, and
came to 343.5 fF while its whole ground capacitance was scaled with width,
and the index was the same.

Constraint and pulse-width tables use the kit's slew index in both axes, 7 by
7 points. On the earlier 3 by 3 grid (5, 40 and 320 ps) of run
char-tt-20261220T202617Z, ``irlpi check constraints`` found 118 of its 284
setup, hold and pulse-width points between grid points beyond 5 percent or
2 ps, by up to 9.3 ps (ICGx1 low pulse width at 120 ps) and 8.3 ps (SDFHx1 SE
setup), in run check-constraints-tt-20261221T021057Z. On the 7 by 7 grid every
point lay within the bound while trials started from the DC point (run
check-constraints-tt-20261221T024239Z). With trials from the clocked state,
the full list of run check-constraints-tt-20261221T132131Z found one of its
705 points beyond it: SDFHx1 SE setup rise at 30 ps constrained and 120 ps
related slew, where the table read 10.10 ps against a direct 7.73 ps, 2.37 ps
pessimistic. The worst of the two side states changes between 80 and 160 ps
of related slew there, and bilinear lookup of the larger of two surfaces
overshoots at such a crossing. The SE setup table therefore takes a log
midpoint in each axis (28.3 ps constrained and 113.1 ps related, an 8 by 8
grid). On the library of the release run char-tt-20261221T141006Z, the full
list of run check-constraints-tt-20261221T144018Z, from an empty cache of its
own, found all 705 points within the bound, that one at +0.64 ps. On the
committed libraries (runs char-tt-20261222T061036Z and, for the inverters,
char-tt-20261222T062336Z), the full list of run
check-constraints-tt-20261222T070941Z, with eight energy points of the bus
inverters added, found all 713 points within the bound
(``reports/constraint_check.md``).

The bus inverters (``receivers`` and ``aggressor_drivers`` of ``study.toml``)
read far-end slews of a nanosecond and more in every timed path, so their slew
index is doubled at its top until it covers the slowest far end of the
domain. That far end is measured in ngspice. Each driver of the study switches
the longest wire of every width and spacing of the domain, with the coupling
to both neighbours grounded at the study's Miller factor, into the largest
receiver at its largest load, and the longest 10 to 90 percent far-end time
is taken. The ladder has 20 sections and the time step is at most 5 ps,
because only the doubling step that covers the slew has to be right.
In run char-tt-20261221T044610Z the slowest far end was 3002 ps (ICGx1
rising on 500 um of 0.032 um wire at 0.032 um), so the bus inverters' slew
index ends at 5120 ps.

The bus inverters' internal energy bends with the input slew and with the
ratio of input to output edge, because their short-circuit current does. On a
table doubled in both axes, bilinear lookup read INVx1 fall_power at 960 ps
and 34.56 fF 20 percent above a direct run, and INVx1 and INVx2 were 7 to
11 percent high at 3840 ps and 138.24 fF. A finer slew axis alone or a finer
load axis alone removed only half of that. Their slew index therefore steps
by a quarter of a doubling past 320 ps (380.5, 452.5, 538.2, 640, ... 4305 and
5120 ps, 23 points) and their load index by half a doubling throughout (0.72,
1.018, 1.44, ... 260.7 and 368.64 fF, 19 points), the added points rounded to
four significant digits. On the tables of run char-tt-20261222T062336Z,
``irlpi check constraints`` (run check-constraints-tt-20261222T062407Z, full
list) found the arc energies of both edges within 1.9 percent at both points
and at the kit-range points. Where the falling output's energy changes sign
its value is a few hundredths of a fJ, and lookup between two loads can miss
it by more than 5 percent while missing by a few thousandths of a fJ
(``signoff/pending``).

Pin capacitance
---------------

Pin capacitance is charge over swing. The pin is driven by a 20 ps ramp that
follows an opposite edge of the same pin 200 ps earlier (see Internal power),
and the current of its source is integrated from the start of the ramp to
200 ps after its end. Each side state listed in the cell table is run for both edges,
and the largest value is written as ``rise_capacitance`` or
``fall_capacitance``. ``capacitance`` is the larger of the two.

================  ============================================
pin               side states
================  ============================================
CLK               D = 0 with the slave at 0, D = 1 with the
                  slave at 1, so that QN does not switch
D                 CLK = 0 with the slave at 0, CLK = 1 with the
                  slave at 0 and at 1
================  ============================================

A unit test compares the charge over swing of D (CLK = 0) with the mean of the
AC small-signal capacitance at 141 biases 5 mV apart across the supply. The two
must agree within 5 percent.

Runs
----

Each point of a table is one ``tran`` inside an ngspice ``.control`` block
with ``alterparam`` and ``reset``, so the models load once for each ngspice
session. The points of a table are cut into chunks of at most four, with at
least as many chunks as workers, and each worker owns a run folder
(``WORK/run/workerN``). A command holds a lock on its work folder
(``WORK/lock``, with its process id and command line) for as long as it runs,
and a second command on the same folder is refused. Each point is cached as
soon as its chunk returns. The cache key hashes the deck with every included
path replaced by the digest of that file's contents, the swept value, the
ngspice version and the digest of ``bsimcmg.osdi``, so the key does not depend
on where the work folder or the kit lies. Each point's marker in the deck
carries its key, and the log of a chunk is read only when every marker is that
of its own deck. A cache entry holds its key, its point and a SHA-256 digest of
its figures. An entry that cannot be read, has the wrong shape, holds a
non-finite figure or does not match its key, point or digest stops the
command with the file named. On Ctrl-C or SIGTERM the waiting chunks are
dropped, every running ngspice process is ended by its id, and the finished
points stay in the cache. The ngspice processes stay in irlpi's process group,
so a kill of the whole group ends them too.

The setup, hold and pulse-width searches of every cell advance together, one
trial of each started search in every round, so that a round keeps every
worker busy.

The committed library was written by
``irlpi --work build/release32 char --all --corner tt --lib build/lib32 --jobs 7``
and copied to ``lib/tt``. Run char-tt-20261222T061036Z of that command, from
an empty work folder, simulated 20694 points and read 96 from the cache, all
of them decks that the same run had already simulated: points of the
one-point comparison of the delay starts that the tables hold again, clocked
runs that a delay start, a leakage start and a constraint start share, and
the trial that each cell holds to its clocked form. It took 25718 s of ngspice
CPU time and 3840 s of wall time on 7 workers. INVx1 and INVx2 were then
written again on their finer index by run char-tt-20261222T062336Z of
``irlpi --work build/release33 char --cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R --corner tt --lib build/lib33 --jobs 4``
(1842 points, 486 s of ngspice CPU time). Each file's banner names its run.
One edge whose current vectors miss their charge was left out (see Output
current).

Against the library of run char-tt-20261221T165504Z, which took its leakage
from the supply current on the real resistances, only the leakage and the
internal energy moved. The energy moved by at most 0.0011 fJ (SDFHx1
rise_power), because every energy takes the state's leakage off.

The release run before it, char-tt-20261221T141006Z, used the same method
with a window of ``100 ps + 4 T``. Against it the delay, transition and
constraint tables moved by less than 1e-4 of their values, and the internal
energy by up to 3.8 percent (DFFHQNx3 fall_power), because the longer window
holds more of the output's tail.

Setup and hold
--------------

Setup and hold of each data input are found by a root search on the offset
between the 50 percent points of the input and the clock edge that closes the
storage (rising for the flip-flops and clock gates, falling for the latch).
The span reaches 100 ps plus half of both ramps on either side of the clock.
Its passing end, the relaxed end, leaves the input settled 100 ps away from
the clock ramp, and its delay is the one that the pushout is measured
against. The load is 1.44 fF. Every trial starts from the node voltages that a
clocked run of its start leaves (see State setting). The other data inputs
are held at each level under which the searched input decides the stored
value, and the longest result is written.

A trial is judged in one of three ways.

* Switch: the output must end at its new level (within 2 percent of the
  supply), and its delay to the last crossing of the output threshold must be
  at most 10 percent above the delay at the passing end of the bracket. The
  10 percent pushout is the usual definition of a constraint in a timing
  library, and it keeps the written time away from the steep part of the
  delay curve, where a little less margin costs a lot of delay.
* Still: the output must never leave its rail by more than 10 percent of the
  supply, and must end on it.
* Pulse: the output must rise to within 2 percent of the supply and fall back,
  with the same 10 percent pushout on its rising edge.

A trial whose output is off its rail before the clock edge is an error, not a
failed trial.

==================  ===========================  =====================  ==========
cell                trial                        delay measured from    judged by
==================  ===========================  =====================  ==========
flip-flop           setup and hold               rising clock           switch
latch               setup                        data edge              switch
latch               hold                         (none)                 still
clock gate          setup and hold storing 1     rising clock           switch
clock gate          setup and hold storing 0     (none)                 still
==================  ===========================  =====================  ==========

The flip-flop's stored level starts at the inverse of the value to be stored,
so that its output switches at the clock. The latch's and the clock gate's
stored level starts at the value of their data before the searched input
moves, as a transparent latch holds it. For DFFHQNx1 the tables read as
follows.

==========================  ==================  ==============  ============
table                       D edge              value stored    QN
==========================  ==================  ==============  ============
setup rise_constraint       0 to 1 before CLK   1               falls
setup fall_constraint       1 to 0 before CLK   0               rises
hold rise_constraint        0 to 1 after CLK    0               rises
hold fall_constraint        1 to 0 after CLK    1               falls
==========================  ==================  ==============  ============

The still judgement of the clock gate makes a trial fail as soon as GCLK
glitches while gated off. Without it, an ENA edge that lands while the latch
is still deciding passes a runt pulse onto GCLK, the latch still ends at the
right value, and a bisection that looks only at the stored value accepts the
offset (reports/icg_runt.md).

The search keeps a bracket whose low end fails and whose high end passes,
and ends when the bracket is 0.1 ps wide. The written value is its passing
end, so it lies on the safe side of the boundary by at most 0.1 ps. A trial
that stored the right value also gives an excess, ``1 - 0.1 / p``, where ``p``
is its pushout (for a still trial, its largest move over the supply). The
excess is zero at the limit and negative on the passing side. The pushout near
a capture boundary grows roughly as the inverse of the distance to the offset
where capture fails, so the excess is nearly straight in the offset. The
bracket narrows as follows.

* Both ends have an excess: regula falsi, the root of the line through the
  two ends, with the Illinois step (an end that stays for a second time
  running has its excess halved).
* The failing end stored the wrong value and has no excess: halving.
* The last two steps did not halve the bracket between them, as where the
  excess is flat on one side of the boundary: halving, so that three steps
  always halve it.
* Each trial keeps 0.05 ps from both ends, and once the bracket is narrower
  than 0.2 ps it lies within 0.1 ps of both, so that the next trial ends the
  search.

The grid is 7 by 7 over the constrained and related slews of the kit's slew
index. A table that bends between those points takes more of them from the
cell table (``constraint_grid``), so far SDFHx1's SE setup (see Grids). The
middle point of each table (40 ps and 40 ps on the 7 by 7 grid) is searched
over the whole span, its first two trials at both ends. Every other point
starts from a guess from finished neighbours nearer the middle:

=====================================  ==========================  ===========
point                                  guess                       first step
=====================================  ==========================  ===========
off the middle row and column          plane through the three     0.5 ps
                                       neighbours nearer the
                                       middle
on a middle line, two or more steps    line through the two        2 ps
out                                    before it
next to the middle                     the middle's value          4 ps
=====================================  ==========================  ===========

The first trials are the relaxed end and the guess. The bracket then steps
away from the guess by the first step, doubled at each widening, until one end
passes and the other fails. A table is therefore searched in waves out from
its middle (seven on a 7 by 7 grid), and the searches of every table and cell
advance together, one trial each a round. A bracket that reaches the failing
end of the span while that end passes, a relaxed end that fails, ten
widenings without a straddle and 54 trials without a final bracket (two first
trials, ten widenings and three steps for each of the 14 halvings from the
widest span) each stop the run with an error naming the search. A trial that
stops the solver (a timestep too small where the data edge meets a corner of
the clock ramp) runs once more at half the maximum step, and a second failure
stops the run.

In run char-tt-20261221T141006Z the 2874 searches of the six release cells
took 6.07 trials on average and at most 19, against 14 for the 12-step
bisection that the tables used before (``reports/constraint_search.md``). On
DFFHQNx1 the setup and hold tables took 5.35 to 5.88 trials on average and the
pulse-width tables 8.71 and 10.14. A point guessed from a plane of three
neighbours took 4.81 trials on average, from a line of two 7.71 and next to the
middle 9.20. The search does not pay at the middle points, which search the
whole span and took 12.73 trials on average, 26 of the 90 as many as the
bisection or more. It pays least on the pulse-width tables, whose seven points
are guessed from a line or from a single neighbour (8.6 to 10.7 trials).

Every DFFHQNx1 value was held to a 12-step bisection of the same definition
from the same clocked states (``tools/search_report.py``, run
bisection-tt-20261221T142700Z). 220 of the 224 values lie within 0.1 ps of it,
and all 224 within the bisection's own final bracket, which is up to 0.244 ps
wide at the largest slews. The four beyond 0.1 ps are 0.102 to 0.171 ps below
the bisection, all where its bracket is wider than 0.12 ps, and they stand in
``signoff/pending``.

One trial of each cell is held to the clocked run it stands for. The first
switching hold search of the first data input (else setup) at 320 ps
constrained and 80 ps related slew is run at its result twice: from the stored
node voltages, and behind the clocked run itself as one long transient. The two
delays must agree within 0.1 ps, or the run stops. In run
char-tt-20261221T141006Z they agreed as follows.

========  =============================  ======  ==========  ===============
cell      trial (at 320 and 80 ps)       offset  from the    after the clock
                                                 state
========  =============================  ======  ==========  ===============
DFFHQNx1  D hold fall                    10.03   80.1428     80.1430
DFFHQNx3  D hold fall                    12.35   98.2841     98.2840
SDFHx1    D hold fall, SE and SI low     -3.519  82.4668     82.4670
DHLx2     D setup fall                   49.81   78.5448     78.5448
ICGx1     ENA hold fall, SE low          -65.15  31.3077     31.3077
ICGx3     ENA hold fall, SE low          -64.74  35.4494     35.4490
========  =============================  ======  ==========  ===============

Offsets and delays are in ps, and the largest difference is 0.0004 ps.

Measured from the clocked state, the setup and hold tables moved against
those of run char-tt-20261221T024234Z, which started every trial from the DC
point (new less old, over every value on the kit's grid).

========  ======  ============  =====================================
cell      mean    range         largest rise
========  ======  ============  =====================================
DFFHQNx1  +1.02   -0.09, +3.19  D setup fall at 320 and 320 ps
DFFHQNx3  +1.05   -0.14, +3.16  D setup fall at 320 and 320 ps
SDFHx1    +1.52   -0.26, +6.39  D hold fall at 320 and 5 ps
DHLx2     -0.02   -1.17, +0.83  D hold fall at 10 and 320 ps
ICGx1     +0.05   -1.81, +1.82  ENA hold fall at 160 and 320 ps
ICGx3     +0.05   -1.66, +1.85  ENA hold fall at 320 and 320 ps
========  ======  ============  =====================================

The flip-flops' tables grew almost everywhere, so the DC point had made them
optimistic. The pulse-width tables moved by -0.85 to +0.91 ps, except SDFHx1's
low pulse, which grew by up to 2.34 ps. Part of every difference below about
0.2 ps is the resolution of the old bisection.

Pulse width
-----------

The minimum pulse width of CLK is found the same way, over a span from 1 ps to
100 ps plus twice the clock ramp, each point of the seven-point table guessed
from the one or two nearer its middle. The width is taken between the
50 percent points. A pulse narrower than its ramp is cut to a triangle with
the same slopes, so that its 50 percent points still lie the width apart. Every combination of the
data inputs is tried, and the widest result is written.

===========  ==========================================  =====================================
cell         high pulse (``rise_constraint``)            low pulse (``fall_constraint``)
===========  ==========================================  =====================================
flip-flop    the rising edge must store the data         the master must take the data before
             (switch)                                    the clock rises again (switch)
latch        the open latch must pass the data and        not written
             keep it (switch)
clock gate   an enabled gate must pass a full pulse       the latch must take an enable of 1
             (pulse)                                     before the clock rises (switch)
===========  ==========================================  =====================================

Leakage
-------

Leakage is the power that every source delivers in a DC operating point of
each state of the inputs and the stored level, written with its ``when``
condition. ``cell_leakage_power`` is the mean over the states.

The operating point runs on a copy of the cell whose parasitic resistors are
all multiplied by 100. They carry only leakage, so at their real values
(1e-5 to 170 ohm) their drop is a few nanovolts, and the supply's branch
current is then below the solver's round-off. On the real values the
SDFHx1 state ``!CLK * !D * !SE * !SI * QN`` gave 336.7 pA with KLU and 293.8 pA
with Sparse at node voltages that agreed to 0.1 mV. Multiplied by 100 the drop
stays at microvolts. On the library of run char-tt-20261222T061036Z every
state lies within 0.69 percent of ``irlpi check leakage`` (Verification,
Leakage), where the library of run char-tt-20261221T165504Z, taken on the real
resistances, missed 5 percent in 48 of 90 figures and SDFHx1 by up to
23.8 percent.

Nothing is held in the operating point. A storage cell's nodes start
(``.nodeset``) from the voltages that a clocked run into that state leaves
(State setting), because a latch that the clock
keeps closed settles to either level from a neutral start. With the storage
node held by a source instead, the master latch of a flip-flop with CLK high
settled opposite in some states and fought the source with microwatts. The
output and the storage node must both end within 10 percent of the supply of
the state's levels, and a state that does not fails the run.

A transient after an ``.ic`` does not serve here. Floating nodes between two
off devices settle over nanoseconds, and in a trial on DFFHQNx1 (CLK high,
D low, QN high) the supply current of such a transient stayed 140 pA above the
operating point's for 19 ns, against a leakage of 210 pA.

Internal power
--------------

The energy of the CLK to QN arc comes from the delay runs themselves. It is
the charge from VDD times the supply over the window, less the cell's own DC
leakage in the state before the edge (the ``leakage_power`` of that state)
times the window's length, and less VDD times the charge into the load when QN
rises. The load hangs behind a 0 V source, so its charge is measured directly
and is not taken as CV². Energies are written in fJ (capacitance unit times
voltage unit squared).

The supply current of the transient is not used for the leakage. At the first
point of a window it jumps with the input, and in the input-energy runs it
still carries the tail of the preceding edge. Taking the DC leakage in its
place moved the input energies by up to 0.009 fJ, about 2 percent (DHLx2 CLK
fall when !D * !Q, between runs char-tt-20261221T023454Z and
char-tt-20261221T024131Z), and the arc energies by less.

The CLK to GCLK arc of the clock gates is measured after an opposite clock
edge, as the input energies below are, with eight rough edge times for GCLK
to settle before the measured edge. From the ``.ic`` point its rise energy
came out 16 percent above a clocked long run at 30 ps and 4.32 fF, and its
fall energy 5.6 percent (run check-constraints-tt-20261221T023804Z on the
tables of char-tt-20261221T023454Z), because the DC operating point puts the
latch's floating nodes elsewhere than a real clock edge leaves them.
The flip-flop and latch arcs are measured from the ``.ic`` point, where their
energies lie within 2 percent of the long runs (run
check-constraints-tt-20261221T024239Z).

The energy of each input is taken from its capacitance runs at every point of
the slew index, in each side state of the table above, with the same
subtraction of leakage and no load term, because QN does not switch. A
side-state run in which QN moves by more than 10 percent of the supply fails.

Each measured input edge follows an opposite edge of the same pin, 200 ps
after that edge's ramp, and the window runs from the measured edge for its
ramp and 200 ps more. An internal node that floats in the side state (in the
master's input stage while the clock is high) keeps the charge that a real
edge couples onto it, a little above the supply. The DC operating point under
an ``.ic`` puts that node at the supply instead, so an edge measured from the
``.ic`` point pays to restore it, and one measured after a real edge does not.

This settles the D and SI energies of SDFHx1 with the clock high, where the
library and signoff's second simulation disagreed by factors of 10 and 6.
In run char-tt-20261220T202617Z, whose input edges started from the ``.ic``
point, D of SDFHx1 when CLK * !SE * !SI * QN had 0.0949 fJ on its fall and
-0.0594 fJ on its rise at 5 ps, a sum of 0.0355 fJ, while signoff's second
simulation gave a sum of 0.0037 fJ. Measured after a real edge the fall is
0.0605 fJ and the rise -0.0593 fJ, a sum of 0.0012 fJ (run
char-tt-20261221T024234Z), and the long runs of
check-constraints-tt-20261221T024239Z repeat both edges within 0.5 percent at
7.5 and 240 ps. SI when CLK * !D * SE * QN went the same way, from a fall of
0.1085 fJ and a sum of 0.0285 fJ to 0.0808 fJ and 0.0008 fJ, against
signoff's 0.0045 fJ. The library's earlier fall energies were wrong, 57 and
34 percent high, and signoff's sums are the nearer ones.

The rise and fall energies of such an input are of opposite sign and nearly
cancel, so their sum is a few thousandths of a fJ and depends on how long the
node is left to leak between edges. Each edge is held to 5 percent by
``irlpi check constraints``, which repeats it in a long run that reaches the
state by clocking and toggles the pin twice, and signoff compares the sum of
the two only roughly.

ENA of the clock gates while SE holds the latch (``!CLK * SE * !GCLK``) moves
a few 1e-5 fJ an edge, which a transient at these tolerances does not
resolve. Its table and the long run differed by up to 5.0e-5 fJ on a direct
1.1e-5 fJ (run check-constraints-tt-20261221T024148Z), far outside
5 percent, so that state is measured for capacitance only
(``power = false`` in the cell table), no ``internal_power`` group is
written for it, and it stands in ``signoff/pending``.
