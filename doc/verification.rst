Verification
============

Sign-off is the machine's ``signoff`` command, configured in
``signoff/irlpi.toml``. That file includes the locked
``signoff/irlpi.limits.toml`` (kind ``models``, kit ``asap7``, corner tt at
0.70 V and 25 C) and lists the cells, the committed libraries and one
``[[rebuilt]]`` entry. signoff reads every library with OpenSTA and Yosys,
checks the function against the transistors, simulates the delays and slews on
and between grid points, compares pin capacitance roughly, and compares the
delay and slew tables with the kit's. irlpi writes nothing that repeats those
checks. Only a run that ends in SIGNOFF PASS is signed off.

Continuous integration
----------------------

``.ci/run`` runs ``sh tools/check.sh``, which

#. installs irlpi and pytest into ``build/venv``;
#. runs the unit tests;
#. rebuilds DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R and INVx2_ASAP7_75t_R at
   tt afresh in ``build/irlpi``;
#. runs ``irlpi check constraints`` on the committed DFFHQNx1_ASAP7_75t_R,
   INVx1_ASAP7_75t_R and INVx2_ASAP7_75t_R at the short point list, ``irlpi check currents`` on ``lib/tt``, and
   ``irlpi check leakage`` on ``lib/tt`` and on the rebuilt files;
#. builds the default DFFHQNx1 bus, runs ``irlpi check driver`` on it and
   sweeps it from -100 to 200 ps at a 100 ps step;
#. builds the held-out ICGx3 net at 500 um with a receiver load of 16 and
   runs ``irlpi check pi-ceff --playback`` on it and on the default bus;
#. runs ``signoff run signoff/irlpi.toml`` whole, which also compares the
   rebuilt files with the committed ones (1 percent or 0.5 ps);
#. prints ``signoff/pending`` and the time of each stage.

CI fails when signoff fails, when a stage stops with an error, or when the
constraint, current, leakage, driver or pi and Ceff check misses. The other release
cells are characterised by a release run and committed, because
characterising all of them takes longer than a CI run on two cores may.

The project's own checks
------------------------

The bounds of the accuracy checks (pi and Ceff, surrogate, timed paths,
constraints and energy) are the specification's and live once in the locked
``spec/accuracy.toml``. The other rows hold one figure to a second method at
one point, with the tolerance of the unit test that makes the comparison.

=============================  ===============================================  ==========================
check                          compared against                                 bound
=============================  ===============================================  ==========================
pin capacitance                AC small-signal capacitance averaged over the    5 percent, at one point
                               swing (unit test)
setup, hold and pulse width    trials 0.5 ps inside and outside the written     inside passes, outside
                               value, at one grid point of each table of        fails (unit test)
                               DFFHQNx1 and at one point of each new kind of
                               trial of DHLx2, SDFHx1 and ICGx1
clocked start                  DFFHQNx3 D hold fall at 320 and 80 ps against    0.5 ps (unit test)
                               12.43 ps from a second simulation made apart
                               from irlpi
stored state                   one trial of each cell from the stored node      0.1 ps, every
                               voltages against the same trial behind its       characterisation run
                               clocked run
delay start                    each storage cell's arcs at 40 ps and 5.76 fF   0.5 ps picks the start,
                               from the DC point and from the clocked state     every characterisation
                                                                                run
search                         every DFFHQNx1 value against a 12-step           reported in
                               bisection of the same definition                 ``reports/constraint_search.md``
leakage                        ``irlpi check leakage``: DC points of the cell   5 percent, and the two
                               with every parasitic resistor times 1000, under  solvers within 1 percent
                               KLU and Sparse (below)
leakage method                 every DFFHQNx1 state against Sparse with every   1 percent (unit test)
                               resistor times 1000
internal energy                the supply energy of two loads 40.32 fF apart,   3 percent, and the arc's
                               against 40.32 fF times VDD squared (unit test)   energy moves under 15 percent
rail at the measured edge      every characterisation run                       0.1 percent of the supply
Yosys mapping                  ``sta/map.ys`` maps ``sta/small.v`` (four        no warning or error, and
                               flops behind one enable) with the committed      only library cells left
                               DFFHQNx1, ICGx1 and INVx1 (unit test)
load index                     the largest net of ``study.toml``                covers it, or refuses
table lookup                   a table whose corners all differ, off the grid   exact bilinear value
                               in both axes and in the last interval
pi and Ceff delay and slew     ``irlpi check pi-ceff``: the transistor cell on  5 percent or 2 ps
                               the whole bus, at the held-out loads and
                               lengths (Bus net for timing tools, Reduction)
reduction playback             ``irlpi check pi-ceff --playback``: ngspice of   0.01 percent or 0.05 ps,
                               the same linear decks, and the transistor cell   and 5 percent or 2 ps
surrogate delay change         fresh ngspice at unseen points                   1 ps (not built yet)
timed paths                    ngspice on the whole path                        10 percent (not built yet)
constraints and energy         ``irlpi check constraints``: fresh searches      5 percent or 2 ps
                               and long runs between grid points (below)        (energy 5 percent)
output current vectors         ``irlpi check currents``: the charge of every    1 percent (charge), and
                               vector, and OpenSTA ccs_ceff at one point of     5 percent or 2 ps (delay)
                               each arc (below)
current-source driver          ``irlpi check driver``: the table at every       5 percent or 2 ps
                               grid point, and the bus run of each given net
                               (Bus net for timing tools)
network solvers                ngspice of the same linear network (unit         0.01 percent, and 2 fs
                               tests)                                           at the driver's crossings
=============================  ===============================================  ==========================

Constraints and energy between grid points
-------------------------------------------

``irlpi check constraints`` holds the constraint, pulse-width and energy
tables of the written library to direct transistor runs at points that lie
between the grid points of every axis. Each setup, hold and pulse-width point
is a new search with the characterisation's own trials, judgement and clocked
start, over every side state. It takes no guess from the table or from
neighbours. Its search starts at both ends of a span 10 percent wider than the
characterisation's, so that its trial offsets are its own, and ends at the
same final bracket of 0.1 ps. The worst side state is compared with the
table's bilinear value.

Each energy point is a long run that reaches its state by a clock cycle (or a
cycle of the related pin) from the ``.ic`` point, then drives the output both
ways through the arc or toggles the input twice, and measures the second
toggle. The supply's energy over each window is taken less the library's own
leakage of the state the window starts in and, where the output rises, less
the load's charge times the supply. An arc is checked at every pair of its
rise and fall side states, and the worst is compared.

===========  ====================================  ========================
list         constraint and pulse-width points     energy points
             (constrained, related slew in ps)
===========  ====================================  ========================
short (CI)   (7.5, 240), (240, 7.5); pulse 7.5,     arc at 30 ps and
             240                                   4.32 fF; every pin event
                                                   at 240 ps
full         (7.5, 7.5), (7.5, 240), (240, 7.5),   arc at (30 ps, 4.32 fF)
(release)    (240, 240), (30, 120), (120, 30),     and (240 ps, 276.48 fF);
             (5.95, 5.95), (8.41, 190), (190,      every pin event at 7.5
             8.41), (269, 269), (47.6, 23.8);      and 240 ps
             pulse 7.5, 30, 120, 240, 5.95,
             47.6, 269
===========  ====================================  ========================

The points of the short list are midpoints of the first, last and inner
intervals of the kit's slew index and of the load index. An arc whose power
tables reach past the kit's slew index (INVx1 and INVx2) is also checked on
both lists at 960 ps and 34.56 fF and at 3840 ps and 138.24 fF, the midpoints
of the doubled intervals 640 to 1280 ps by 23.04 to 46.08 fF and 2560 to
5120 ps by 92.16 to 184.32 fF, where the far ends of the long nets lie. The full list adds
points a quarter and three quarters of the way through an interval in log
(5.95 and 8.41 ps between 5 and 10, 190 and 269 ps between 160 and 320, 23.8
and 47.6 ps inside), in both axes and in the last interval of each. The check
refuses a point that lies on a table's grid. The bound is ``[direct]`` of
``spec/accuracy.toml``: 5 percent of the direct value, or 2 ps for a time
where that is larger. The check writes
``WORK/check/constraints.csv``, prints the worst point of each cell and
figure, and exits non-zero on a miss or on any run that fails. Its search
repeats a written grid value of DFFHQNx1 within 0.1 ps, and its long run
repeats the written energy of both D edges within 1 percent (unit tests).

Leakage
-------

``irlpi check leakage`` holds every written ``leakage_power`` state and
``cell_leakage_power`` of each library in the folder to DC points that the
solver resolves. Each state is solved on the cell with every parasitic
resistor multiplied by 1000, ten times the characterisation's factor, once
with KLU and once with Sparse, with nothing held and a storage cell's nodes started
from the state's clocked run (Characterisation, Leakage). The two solutions must
agree within 1 percent, and the written figure must lie within 5 percent
(``[direct]``) of their mean. ``cell_leakage_power`` is held to the mean over
the states. A state whose output or storage node ends off its level, a
written state that the cell table does not hold and a state with no written
group all fail. The check writes ``WORK/check/leakage.csv``, prints the worst
state of each cell and exits non-zero on a miss.

Output current vectors
----------------------

``irlpi check currents`` judges the ``output_current_rise`` and
``output_current_fall`` groups of every timing arc that has delay tables, in
each library of the folder at the corner. OpenSTA and Yosys read these groups
without a warning even when rise and fall are swapped or the currents are a
thousand times too large, and sign-off does not judge them.

The charge of each vector, the trapezoidal integral of its current, must equal
the load times the supply voltage within 1 percent. The vectors sample the edge
from 0.2 to 99.5 percent of the swing, so a correct vector holds about 0.7
percent less than the full charge, and the window is in effect 0.3 percent
below that and 1.7 percent above. A vector scaled up by 1.2 percent passes the
charge. The vectors must cover exactly the grid of
the arc's ``cell_rise`` or ``cell_fall`` table. A vector with the wrong sign, a
number that cannot be read or a missing grid point is refused with its file and
line.

Each vector also gives its own delay and transition. Its running charge over
the load, from zero at the first sample as a calculator that reads the vector
builds it, crosses the output threshold and the slew thresholds, and the
crossing times must match the arc's ``cell_rise`` or ``cell_fall`` and
transition tables at that grid point within ``[direct]``. A vector whose
current keeps its charge but leans early or late fails here, which the charge
alone does not catch.

At one grid point of each arc and edge, the ccs_ceff delay of OpenSTA must lie
on the table value within ``[direct]`` of ``spec/accuracy.toml``. The point is
the middle interior slew and the middle interior load of at least twice the
smallest load, the lower one where there are two middles (40 ps and 11.52 fF
on the sequential cells, 761.1 ps and 16.29 fF on the inverters). The load is a
SPEF net in two halves joined by 1 ohm. Without a pi model of positive
resistance whose two capacitances lie on the vector load axis, ccs_ceff falls
back to the table calculation without a warning. The same script runs
dmp_ceff_elmore, and a ccs_ceff delay within 0.0001 ps of it fails, because
the vectors were then not used. Both figures are written.

Every arc is an instance of its own in a generated netlist, and one sta
process reads each library.

=======================  =======================================  ===============================
arc                      set up in OpenSTA                        path reported
=======================  =======================================  ===============================
combinational            side inputs tied by case analysis        from the related input port
rising_edge              clock on the related pin                 from the instance's clock pin
latch data to output     clock on the enable, data 100 ps after   through the instance's data pin
=======================  =======================================  ===============================

Side inputs that hold one level in the first rise and the first fall side
state of ``irlpi/char/cells.toml`` are tied (ENA at 1 and SE at 0 on ICGx1 and
ICGx3, SE and SI at 0 on SDFHx1). A latch's data arc is clocked rather than
tied open, because OpenSTA finds no path through a latch whose enable is a
constant. The delay is the increment at the instance's output pin, taken only
where the line before it is the arc's related pin on an edge that fits the
arc's sense.

The check writes ``WORK/check/currents.csv`` with a row for each vector, each
grid and each ccs_ceff point, and keeps the netlist, SPEF, Tcl and sta log in
``WORK/check/currents/CELL``. It exits non-zero on a miss, and also when a
timing arc lacks a current group or when sta is missing, crashes, runs past
120 s or prints a report that cannot be read. An edge that the
characterisation left out, because one of its vectors missed the charge, passes
only where the library's banner names it, and the row carries that note.

On the libraries of runs char-tt-20261222T061036Z and
char-tt-20261222T062336Z (the inverters) all 6908 rows passed in 1.6 s. The
vectors' own delays lay up to 14.6 ps (INVx1 rise at 1076 ps and 368.64 fF,
of a 92.3 ps bound) and their transitions up to 29.4 ps (the same point, of
163.8 ps) from the tables, ccs_ceff lay 0.05 to 0.41 ps from them, and INVx2's
rising vectors were left out (``signoff/pending``).

Planted faults
--------------

Each planted fault of the specification is a patch in ``tests/faults`` whose
first lines say that it is a deliberate test bug, and a ``[[fault]]`` entry
of ``signoff/irlpi.toml``. ``signoff run`` applies the patch to a copy of the
project and runs the entry's command on a clean and on a patched copy. The
command must pass on the first and fail on the second.

================  ==========================================  ===========================================
fault             patch                                       command
================  ==========================================  ===========================================
skew_on_victim    the skew moves the victim clock, and the    ``tests/test_skew_fault.py``: four runs of
                  aggressor inputs stay at the base time      the default ICGx3 net, the quiet and settled
                                                              references, a skew 2.2 ns early and -200 ps
swap_c_near_far   the pi's C near and C far trade places      ``tests/test_reduce_faults.py``: irlpi's
                                                              figures on the held-out ICGx3 net at 500 um
                                                              with a receiver load of 16, at the pi and
                                                              Ceff bound
ceff_is_total     Ceff stays at the net's total capacitance   as for swap_c_near_far
================  ==========================================  ===========================================

The skew fault test fails when the point 2.2 ns early lies more than 0.5 ps
from the settled run, when the change at -200 ps lies more than 1 ps from the
measured curve, or when the victim clock source differs between skews. The
patch fails all three. Both reduction faults move the far-end delay of the
ICGx3 net past the bound (Bus net for timing tools, Reduction). Each command
also checks that the code it imports is the copy's own. The fourth fault of
the specification, mutual_inductance_sign, comes with the RLC ladder and
stands on ``signoff/pending``.

Open items
----------

``signoff/pending`` holds every figure not yet met and every cell, arc,
corner, step, format, check, finding and planted fault of the specification
that is not built yet, a row each with its reason. Rows keyed ``irlpi:`` are
signoff's own, and rows keyed ``unbuilt:`` are the project's inventory.

Only a cell, an arc or a corner whose model misses its bound may be left out
of the written library. It then stands on the list by name with its measured
error until it passes. An accuracy gate (the kit median, the unseen points and
the timed paths) never stands on the list, and neither does a net of the pi
and Ceff check, because the long resistive nets are the case the tool exists
to judge.

A held-out net that misses the pi and Ceff bound fails as follows.
``irlpi check pi-ceff`` exits non-zero when any of irlpi's driver-pin or
far-end delays or slews on a net lies more than 5 percent or 2 ps from the
transistor cell on the whole bus, and with ``--held-out`` also when a
held-out driver, length or receiver load of the study is not covered. CI runs
the check on the held-out ICGx3 net at 500 um with a receiver load of 16 and
on the default DFFHQNx1 net, and a miss fails CI. The release job runs it on
all 24 held-out nets with ``--held-out`` and on the six default nets, and a
miss fails the job after ``reports/pi_ceff.md`` is written. The row
``reduce:ceff_low_side`` of the list names a limit of what the check can
see, not a net.
