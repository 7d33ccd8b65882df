Bus net for timing tools
========================

The quiet bus of ``irlpi bus`` is reduced in two ways, so that it can be
read by a linear solver and by a static timing tool. The coupled network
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

For each of ``dmp_ceff_elmore`` and ``ccs_ceff`` and each victim edge,
``report_checks`` reports the path through the driver pin and the receiver
input, with ``-fields {input_pins slew cap}``. The input pins must be shown,
or the receiver input has no line. The delays are the arrivals less the
arrival at the driver's clock pin. ``report_dcalc`` is not used, because it
crashes under ``ccs_ceff`` in OpenSTA 3.1.0. Without current-source groups in
the Liberty files, ``ccs_ceff`` gives the figures of ``dmp_ceff_elmore``.

A run fails with the log named when ``sta`` is not on the path, exits with a
non-zero status or a signal, runs past its time limit (120 s), prints any
warning or error, annotates a wire capacitance that differs from the SPEF's
total, or leaves a report that cannot be read.

``tools/current_source_report.py`` runs OpenSTA under both calculators and
the current-source driver on each bus record it is given and writes
``reports/current_source.md`` (see Current-source driver).
