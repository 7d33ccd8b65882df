Bus net for timing tools
========================

The quiet bus of ``irlpi bus`` is reduced in two ways, so that it can be
read by a linear solver and by a static timing tool, and ``irlpi reduce``
turns it into a pi model and an effective capacitance. The coupled network
keeps every wire of the bus as a linear RC ladder with the aggressor drivers
replaced by resistors. The grounded net keeps the victim wire alone, with its
coupling to both neighbours moved to ground at a Miller factor, and is
written as SPEF for OpenSTA. Both are built from the ``bus.json`` of a bus
run, and the module is ``irlpi.reduce``.

Coupled network
---------------

Every wire is cut into the record's segment count of pi sections, exactly as
in the ladder of the bus deck. Each section has its series resistance, and
half of its ground capacitance and half of its coupling to each neighbour at
each end. The victim's driver pin is node 0 and its far end is node
``far``. The victim's nodes come first, and the other wires follow in wire
order. Node names are those of the deck's ladder (``n4``, ``w4_1``, ``f4``
for wire 4).

Each quiet aggressor's near end goes to ground through the output resistance
of its inverter at the rail that the quiet state holds. The bus deck holds
every aggressor input high, so each aggressor wire sits at VSS and is held by
the inverter's NMOS. Each far end is loaded by the receiver's input
capacitance, read from the receiver's Liberty file: ``rise_capacitance`` for
a rising victim edge and ``fall_capacitance`` for a falling one, applied at
every far end. The receiver's own output load is not part of the network.

The grounded network is the same victim ladder with no neighbours, its ground
capacitance raised by the Miller factor times the coupling to both
neighbours. The default factor is 1, for quiet neighbours.

Holding resistance
~~~~~~~~~~~~~~~~~~

The resistance is measured on the aggressor inverter of the record at
transistor level, in two DC runs per rail: the input at one rail, the output
forced first to the other rail and then 5 mV off it, toward the middle of
the supply. The resistance is the offset over the change of output current.
A DC run was chosen over the tail of the current tables of a written
Liberty, because those tables sample a switching edge coarsely as the output
nears its rail.

======================  ============  =============
inverter (tt, 0.7 V)    held at VSS   held at VDD
======================  ============  =============
INVx1_ASAP7_75t_R       1985 ohm      2722 ohm
INVx2_ASAP7_75t_R       1021 ohm      1379 ohm
======================  ============  =============

The small-signal AC impedance of the INVx1 output at VSS is 1979 ohm, within
0.3 percent of the DC figure.

Network check
~~~~~~~~~~~~~

The unit tests hold the network matrices to ngspice. A plain trapezoidal
solver kept with the tests drives node 0 from an ideal ramp behind a
resistance or with a piecewise-linear current, and on a bus of three wires in
four sections its solution agrees with an ngspice run of the same ladder
within 0.01 percent in delay and slew and within 10 uV of a 1 V swing. The
charge per volt that node 0 draws at low frequency equals the victim's ground
and coupling capacitance plus its receiver.

Current-source driver
---------------------

The victim driver is the cell's own output current, read back from its
written Liberty file (``output_current_rise`` and ``output_current_fall``,
see Output current in the characterisation chapter), so the playback bound
covers the file. A vector between grid points is interpolated bilinearly in
slew and load, sample by sample, because every vector samples the same
fractions of the swing. Its times are taken from the reference time.

For one input slew the driver gives the output current as a function of time
and pin voltage. Every table load gives a trajectory of the pin. At the pin's
voltage each load has an arrival time and a current there, and the current is
interpolated in time between the loads whose arrivals bracket the present
time. Late in an edge the cell's current depends on the output voltage alone,
which this form keeps. Interpolating across the loads at one time, where they
sit at different voltages, gave transitions 6 to 8 percent long between grid
loads of INVx1 against ngspice. A pin behind the heaviest load takes that
load's current at its voltage, and a pin ahead of the lightest load takes a
current extrapolated from the two lightest loads, held between zero and the
lightest load's current.

``drive`` steps an arbitrary linear network (nodal conductance and
capacitance, driver at node 0) by the trapezoidal rule in the deviation from
the starting rail and solves the pin equation at every step. A step may move
no node by more than 0.25 percent of the swing and change the pin current by
no more than 5 percent. The run stops once every watched node has passed 90
percent of the swing, and fails after 100000 steps.

``irlpi check driver`` plays the driver back in two ways, each against the
``[direct]`` bound of ``spec/accuracy.toml``:

* into a lumped load at every grid point of every arc and edge of each
  library, against the delay and transition tables of that point, which are
  the transistor cell's own ngspice figures. The driver shapes the current
  between samples so that a lumped table load passes every sample on time,
  so this playback checks the reading, the interpolation and the stepping,
  and passes whatever the currents are. The vectors themselves are judged by
  ``irlpi check currents``;
* on the coupled network of each bus it is given, at the bus deck's clock
  slew, against the driver-pin and far-end delay and slew of the bus run.

An edge whose vectors the characterisation left out gives one row with the
library banner's note. The figures of ``reports/current_source.md`` were made
on the bus runs bus-tt-20261221T154707Z (DFFHQNx1) and
bus-tt-20261221T154713Z (ICGx3) and the libraries of run
char-tt-20261221T165504Z. On the default DFFHQNx1 net the driver pin crossed
50 percent 256.0 ps after the clock rising against 252.0 ps in ngspice, and
OpenSTA's ccs_ceff and dmp_ceff_elmore put it at 288.6 and 315.8 ps.

Reduction
---------

``irlpi reduce`` turns the victim of a bus record into a pi model and an
effective capacitance, and gives the driver-pin and far-end delay and slew of
the victim edge. ``irlpi check pi-ceff`` does the same and holds those
figures to the transistor cell on the whole bus. Both write
``WORK/reduce/NAME.json`` for each record, with every figure in the units
that its ``units`` entry gives.

Moments and pi model
~~~~~~~~~~~~~~~~~~~~

The moments y0 to y3 of the admittance that the driver pin sees are exact.
Node 0 is held at one volt, the voltages of the other nodes are expanded in
powers of s, and each order is one solve with the Cholesky factor of the
conductance matrix without node 0. This is done for the coupled network, with
each quiet aggressor held by its inverter's holding resistance, and for the
victim alone with its coupling grounded at Miller factors 0, 1 and 2, which
is the usual model. The pi model of O'Brien and Savarino follows, with C far
= y2²/y3, C near = y1 - C far and R = -y3²/y2³. Moments whose signs are not
those of an RC load, a network that draws current at DC and a pi without a
positive C near are refused.

On the default 300 um M7 net held by INVx1 (1985 ohm) the coupled pi is
29.05 fF, 5461 ohm and 52.05 fF, where the grounded victim at Miller factor 1
gives 13.6 fF, 1834 ohm and 67.5 fF. Each held neighbour is a resistive wire
that the victim pulls along through its coupling, and the pi puts more of
the load near the driver.

Effective capacitance
~~~~~~~~~~~~~~~~~~~~~

Ceff is iterated against the driver cell's own NLDM tables at the bus deck's
clock slew. The total capacitance is checked against the load index first,
and a net beyond it is refused with the load it would need. The iteration
starts at the total. Each step reads the transition at the present value,
takes a ramp of that transition between the slew thresholds, and sets the
next value to the charge that the pi draws until the ramp reaches the delay
threshold, over that share of the swing. It stops at a change below 0.1
percent, and a value not settled after 20 steps is an error. Lookup is
bilinear inside the grid, and a point outside it is an error.

irlpi's figures
~~~~~~~~~~~~~~~

The figures held to the bound are taken as follows.

* far end: the cell's output current at the clock slew and Ceff, read back
  from its Liberty file, drives the coupled pi. While the pin runs ahead of
  the Ceff run it takes the current that the Ceff run had at the same time,
  and once behind it the current that the Ceff run had at the same voltage.
  The pi's pin waveform then drives the coupled network, solved by the
  trapezoidal rule in numpy, and the far end is measured at the receiver
  input.
* driver pin: the current-source driver (see Current-source driver) on the
  coupled network itself.

The pi and Ceff therefore set the far-end figures. Swapping C near and C far
or taking the total as Ceff moves the far-end delay of the ICGx3 net at
500 um by more than the bound, which the planted faults show. A Ceff that
errs low moves them little, because once the input has settled the cell's
current depends on its output voltage alone. Half the right Ceff moved that
far-end delay by 5.4 ps against a bound of 19.4 ps, so the check cannot see
such an error, and it stands in ``signoff/pending``. The driver pin is
not taken through the pi, because the three moments place too much of a
resistive coupled net at the pin for a strong driver. The Ceff source on the
pi alone put the driver pin of ICGx3 13 to 70 percent late, of DHLx2 6 to 44
percent and of DFFHQNx3 up to 21 percent, and the x1 cells up to 13 percent
at 500 um. Tried before this form, on the default
nets, were the Ceff run's current as a function of voltage alone (DFFHQNx1
falling 7.4 percent early at the pin on the coupled network) and the
time-then-voltage source above on the coupled network (ICGx3 rising 10.9
percent early, because the coupled pi's Ceff of 31.9 fF exceeds the
capacitance that the pin charges by its 50 percent point). A source bounded
by both of the Ceff run's currents was accurate but did not move with Ceff,
so it could not show a wrong Ceff. These figures are given as
``through_pi`` in the record.

The usual model is computed beside on every net. ``ceff_ramp_miller_1``
takes the table's delay and transition at the Ceff of the grounded victim
(Miller factor 1) as a ramp through that ladder, and ``ceff_ramp_miller_0``
and ``ceff_ramp_miller_2`` do the same at Miller factors 0 and 2, which give
the range that the usual model admits. ``ramp_resistance_miller_1`` is the
driver of Dartu, Menezes and Pileggi at that Ceff, a ramp behind a resistance
whose transition grows with load as the table's does and which gives the
table's delay and transition into Ceff, driving the grounded ladder.
``ceff_ramp_coupled`` is the ramp at the coupled pi's Ceff through the
coupled network.

Check and playback
~~~~~~~~~~~~~~~~~~

``irlpi check pi-ceff`` compares the driver-pin and far-end delay and slew of
every method with the record's ngspice figures and gates irlpi's alone, at
5 percent or 2 ps from ``[pi_ceff]`` of ``spec/accuracy.toml``. With
``--held-out`` it also fails unless the records cover every driver, held-out
length and held-out receiver load of ``study.toml``. With ``--playback`` it
writes the reduction's linear decks for ngspice (``linear.sp``), a second
simulation of the numpy solution, and holds ngspice to numpy within 0.01
percent or 0.05 ps and to the transistor cell at the bound. The decks are the
Ceff source's current into the pi, the pi's pin waveform into the whole
coupled network, and the driver's current into the whole coupled network,
each written from the nodal matrices and not from the bus ladder code. On
the two CI nets and the default ICGx3 net ngspice and numpy parted by
0.0173 ps at most.

The receiver load sits on the receiver's output, while the far end carries
the receiver's input capacitance from its Liberty file. The two held-out
loads of a net therefore give the same reduction and differ only in the
ngspice figures, by about 1 ps, so the 24 held-out nets are 12 reductions.

The form of irlpi's figures was chosen on the default nets of DFFHQNx1 and
ICGx3 and on the ICGx3 and DFFHQNx3 nets at the held-out lengths, whose
results were read while the sources above were tried, so those nets are not
unseen by the method. The other 16 held-out nets were first run with the
method as it stands.

CI runs the check with playback on the default DFFHQNx1 net and on ICGx3 at
500 um with a receiver load of 16, the strongest driver of the study on the
longest held-out wire. The release runs all 24 held-out nets (six drivers,
250 and 500 um, receiver loads 2 and 16), each a bus run in a work folder of
its own, and ``tools/pi_ceff_report.py`` writes ``reports/pi_ceff.md`` with
OpenSTA's figures for the same nets beside.

The release form was run on the 24 held-out nets (bus runs
bus-tt-20261221T193935Z to bus-tt-20261221T194458Z, each in
``build/heldout/NAME``) and on the six default nets, with the libraries of run
char-tt-20261221T165504Z. irlpi was within the bound on all 240 figures. The
worst errors over the 30 nets, from ``reports/pi_ceff.md``, were these.

====================  ==============  ===============  ==============  ==============
method                driver-pin      driver-pin       far-end         far-end
                      delay           slew             delay           slew
====================  ==============  ===============  ==============  ==============
irlpi                 +4.1 percent    +3.8 percent     +2.8 percent    +1.9 percent
usual model           +33.1 percent   -75.0 percent    +11.0 percent   -49.2 percent
ramp behind R         +24.6 percent   +86.8 percent    +30.6 percent   -9.1 percent
through the pi        +69.8 percent   -33.7 percent
OpenSTA dmp_ceff      +44.6 percent   +35.6 percent    +18.9 percent   -9.1 percent
====================  ==============  ===============  ==============  ==============

The usual model met the bound on none of the 48 driver-pin slews and on 33 of
the 48 far-end delays of the held-out nets, so it is not enough for sign-off
on these nets, and most of its error is the slew that a single ramp cannot
carry.

SPEF and OpenSTA
----------------

The grounded net is written as one ``*D_NET`` from the driver's output pin to
the receiver's input pin, with every section's resistance and capacitance in
ohm and fF. Its total is the ladder's ground capacitance plus the Miller
factor times both couplings. Pin capacitances come from Liberty, so the SPEF
declares ``PIN_CAP NONE``.

==================  =========================================================
file                content
==================  =========================================================
``bus.v``           the victim driver (``driver``), the net ``victim_wire``
                    and the receiver (``receiver``), whose output is the port
                    ``receiver_output``; every driver input is a port
``bus.spef``        the grounded net at Miller factor 1
``settings.tcl``    the Liberty files, clock slews, side inputs, the load and
                    the calculators, then ``source sta/bus_net.tcl``
``sta.log``         everything that OpenSTA printed
==================  =========================================================

The clock port is a propagated clock with a 10 ns period. Its input
transition is the clock ramp of the bus deck, read between the slew
thresholds of the victim's Liberty file and divided by its derate. With the
committed libraries that is 20 ps for both edges. Side inputs that the rising
and the falling quiet runs hold at the same level are set by case analysis
(ICG: ENA high, SE low). The flop's D is left free, because the two runs hold
it at opposite levels and no Liberty arc of the clock depends on it. The
receiver output carries the record's receiver load by ``set_load``.

For each of ``dmp_ceff_elmore``, ``ccs_ceff``, ``dmp_ceff_two_pole`` and
``arnoldi`` and each victim edge, ``report_checks`` reports the path through
the driver pin and the receiver input, with ``-fields {input_pins slew
cap}``. The SPEF is read again before each calculator, because
``dmp_ceff_two_pole`` otherwise takes the reduced pi that ``report_net`` or
an earlier calculator left on the net and gives no wire delay at all. The input pins must be shown,
or the receiver input has no line. The delays are the arrivals less the
arrival at the driver's clock pin. ``report_dcalc`` is not used, because it
crashes under ``ccs_ceff`` in OpenSTA 3.1.0. Without current-source groups in
the Liberty files, ``ccs_ceff`` gives the figures of ``dmp_ceff_elmore``.

A run fails with the log named when ``sta`` is not on the path, exits with a
non-zero status or a signal, runs past its time limit (120 s), prints any
warning or error, or annotates a wire capacitance that differs from the SPEF's
total. A calculator that fails, gives no wire delay or leaves a report that
cannot be read fails the run when it is ``dmp_ceff_elmore`` or ``ccs_ceff``,
which the current check relies on, and is otherwise reported as a missing
figure with its reason.

``tools/current_source_report.py`` runs OpenSTA under ``dmp_ceff_elmore`` and
``ccs_ceff`` and the current-source driver on each bus record it is given and
writes ``reports/current_source.md`` (see Current-source driver), and
``tools/pi_ceff_report.py`` runs all four beside the reduction (see
Reduction).
