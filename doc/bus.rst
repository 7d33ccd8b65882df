Bus model
=========

``irlpi bus`` builds the structure of the reference paper in ASAP7: nine
parallel wires on one routing layer, the victim (wire 4) in the middle of
eight aggressors. Each wire is an RC ladder. The victim is driven by a release
cell at transistor level, each aggressor by a kit inverter, and each far end
feeds a kit inverter whose output carries the declared load. The first
release builds the RC ladder only; the RLC ladder and return lines come with
the second and stand in ``signoff/pending``.

Options
-------

======================  ===============================================  ==========================
option                  meaning                                          default
======================  ===============================================  ==========================
``--driver``            release cell driving the victim                  required
``--layer``             routing layer                                    M7
``--length``            wire length, with its unit (``300um``)           required
``--width``             wire width, one of the layer's width table       layer minimum
``--spacing``           edge-to-edge spacing                             the spacing table's value
``--keep-pitch-of``     keep the centre pitch of a bus of this width     none
``--aggressors``        aggressor wires, the study's count               8
``--return``            return conductors; only ``none`` is built        none
``--aggressor-driver``  inverter on each aggressor                       by drive strength
``--receiver``          inverter at each far end                         INVx2_ASAP7_75t_R
``--receiver-load``     receiver output load in INVx1 inputs             1
``--context``           layers below and above, ``BELOW/ABOVE``          M6/M8
``--segments``          a fixed segment count, 1 to 160                  refined
======================  ===============================================  ==========================

A quantity without its unit, or with a unit of the wrong kind, is refused. A
spacing below the spacing table's value for the width is refused, and so is a
width outside the layer's ``LEF58_WIDTHTABLE``. The default aggressor driver
is the inverter of ``study.toml`` whose edge rate per fF lies nearest the
victim driver's, the stronger one on a tie. The receiver load is a capacitor of
the given count of INVx1 input capacitances, measured as charge over swing.

Layer data
----------

Width, pitch and the spacing table come from the platform's tech LEF.
Resistance per micron comes from ``setRC.tcl`` (kohm per micron in the units
of the platform's Liberty) and scales as the minimum width over the width.
Ground and coupling capacitance per micron come from ``rcx_patterns.rules``,
the rules of the platform's own extraction (OpenRCX), from the table of the
routing layer in the coupling context, interpolated linearly in spacing as
OpenRCX itself does (its source builds a table at a fixed distance unit by
straight lines between rows, in ``extDistRC::interpolate``), so the default
wire's coupling at 32 nm is 0.1051 fF/um between the rows at 24 and 48 nm.
OpenRCX stores, for each spacing, the coupling to one neighbour and half of
the ground capacitance, so the ground column is doubled.

The context names the layer below and the layer above the wire as
``BELOW/ABOVE``, and ``none`` leaves a side open. ``M6/M8`` takes the table
of M7 over M6 and under M8, ``M6/none`` the table over M6 only and
``none/M8`` the table under M8 only. Level 0 of the rules, the substrate, is
named ``substrate``. The default is M6/M8. The reference paper's bus lies on
M5 of its process with orthogonal lines on M6 above and on M2 to M4 below
(Ogasahara et al., "Measurement of Inductive Coupling Effect on Timing in
90nm Global Interconnects", section III.B and its Fig. 7), and M6 and M8 are
the orthogonal layers nearest to an M7 bus. A context that does not lie
below and above the layer, a name that cannot be read, and a context whose
table is missing or empty are refused before any run, and the message lists
the contexts that have rows for the layer. A layer is known only when it has a
``set_layer_rc`` line and rows in the context, so in M6/M8 only M7 can be
built.

Capacitance of wide wires
~~~~~~~~~~~~~~~~~~~~~~~~~

The rules hold one width for each layer, the minimum, and the platform's
extraction treats every width as the minimum. A wider wire therefore takes
its capacitance from a cross-section fitted to the rules. The section is the
victim between one neighbour on each side at the spacing, the context's
layers as grounded planes below and above, and one dielectric. Its field is
solved by finite differences (``irlpi.kit.section``), with the mesh packed
near the conductor edges, and the charges are taken by Gauss's law. The
metal thickness, the two heights and the relative permittivity are fitted by
least squares to the rules' minimum-width ground and coupling over every row
that carries coupling. A wide wire's ground and coupling are then the rules'
figures at its spacing times the solve's ratio of the wide wire to the
minimum width, each on its own. At the minimum width they are the rules'
figures exactly.

For M7 in M6/M8 the fit took about 2 s on one core and 18 evaluations and gave a thickness
of 73.6 nm, heights of 63.2 nm below and above, and a relative permittivity
of 3.66. Coupling is matched within 3 percent at every row from 24 to
120 nm, and ground within -5 to -13 percent from 48 to 120 nm. The 24 nm
ground row misses by +39 percent, which one dielectric cannot reach, and it
is kept in the fit. The residuals of every row, the rules' line of each, and
the wide wire with the heights halved and doubled are in
``reports/wire_capacitance.md``. The fit depends only on the rules file and
the context, so it is cached under the file's digest in ``WORK/section`` and
in the running process, and a damaged cache file is refused.

The thickness is written to ``bus.json`` with the heights and the
permittivity, for the inductance of the second release. With one dielectric
the section turned upside down is the same, so the two heights may come out
either way round. Contexts far from the wire fit poorly (M5/M9 gave a
permittivity of 1.6), so the thickness is only as good as the default
context's residuals show.

For the 0.16 um M7 wire at 0.072 um the rules give 0.1077 fF/um of ground at
the minimum width, and the fitted section takes it to 0.2587 fF/um, with
0.0378 fF/um of coupling to each neighbour against the rules' 0.0371. A
second calculation at design review, a section of 64 nm thickness and height
at a permittivity of 3.9, gave 0.259 fF/um. The Sakurai and Tamaru
single-line formula that a second version used gave 0.181 fF/um, because
the isolated line lets its fringe grow with width while the neighbours at
72 nm screen most of it. A first version scaled the whole ground capacitance
with width and gave 0.5385 fF/um. The load index of ``irlpi char`` is sized
with the same model.

Coupling folded into ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some rules tables end their coupling column in zeros before the largest
spacing, while the fringe column grows there by about the last coupling. The
rules' generator has moved the neighbour's share into ground in those rows.
M7 over M6 and under M8 has no coupling from 0.144 um on, and the narrow wire
at the wide pitch sits at 0.2 um. Each such row gets its coupling back from a
least-squares fit of the logarithm of the coupling over the last three
non-zero rows, and its fringe gives up the same amount, so that the row's
total stays the file's. For M7 over M6 and under M8 the rows at 0.096 to
0.12 um fall by a factor of 0.824 per 12 nm, and at 0.2 um the narrow wire
gets 0.00467 fF/um to each neighbour while its ground falls from 0.1539 to
0.1445 fF/um.

The restoration is refused, naming the table and its line, when fewer than
two rows with positive coupling lie before the zeros, when those rows do not
fall, or when a fringe would become negative. A bus with neighbours whose
coupling is still zero or negative at its spacing is refused, because an RC
ladder without coupling would make every RLC departure look inductive.

======================  ==========  ============  =====================
M7 case                 default     wide          narrow at wide pitch
======================  ==========  ============  =====================
width (um)              0.032       0.16          0.032
spacing (um)            0.032       0.072         0.2
pitch (um)              0.064       0.232         0.232
R (ohm/um)              12.53       2.506         12.53
ground C (fF/um)        0.0562      0.2587        0.1445
coupling C (fF/um)      0.1051      0.0378        0.00467
quiet total, 300 um     79.93 fF    100.27 fF     46.16 fF
======================  ==========  ============  =====================

The per-micron figures are those of ``python tools/wire_report.py
reports/wire_capacitance.md``, in the M6/M8 context. The
quiet total is the ground capacitance plus both couplings. ``setRC.tcl``
gives 0.147 fF/um for M7 at every width, 44.1 fF over 300 um, which is
55 percent of the default bus's quiet total, and ``bus.json`` reports both.
In every other context that has rows for M7 the default wire's coupling is
0.110 to 0.123 fF/um, against 0.105 fF/um in M6/M8.

The platform's own sign-off extraction treats every width of a layer as the
minimum. At design review OpenRCX gave 3755 ohm and 54.6 fF for 300 um of
0.16 um M7. That figure was measured at design review and has not been
rerun by irlpi. For the same wire irlpi gives 751.9 ohm and 100.27 fF, so
the flow's SPEF gives this wire five times irlpi's resistance and 46 percent
less capacitance.

The resistance is the DC value. The reference paper extracts R and L at
17 GHz; that is not reproduced.

Ladder
------

Every wire is cut into the same number of pi sections. Each section has the
series resistance between two nodes, and half of its ground capacitance and
half of its coupling capacitance to each neighbour at each end. Such a
ladder converges as the square of the segment count. The count starts at 10
and is doubled, at most five times, until doubling moves the quiet victim
delay by less than 0.1 ps; the bus then uses the count before that doubling.
A bus that does not settle is refused.

On the default 300 um bus with a DFFHQNx1 victim (run bus-tt-20261220T205650Z of
``reports/quiet_victim.md``),
10 to 20 segments moved the delay by 0.154 ps and 20 to 40 by 0.038 ps, so it
settles at 20. A numpy solution of the victim alone, as a linear ladder
behind 3 kohm with its coupling grounded, moves by 0.040 ps from 10 to 20 and
0.010 ps from 20 to 40; the quiet aggressor ladders of the full bus make the
difference larger.

Victim runs
-----------

The victim driver's state is set in the DC operating point by an ``.ic`` on its
storage node, as in characterisation, and its clock gets a 20 ps ramp at
20 ps. Every aggressor input is held high, so every aggressor wire sits at
0 V, and ``--active`` is refused here because switching aggressors belong to
``irlpi sweep``. A run fails when the victim's near or far end is more than
0.1 percent of the supply from its rail before the earliest edge, or when the far end
and the receiver output have not settled within 2 percent of the supply at
the end of the window. The window ends 200 ps plus eight time constants of the
victim net after the clock ramp.

======================  =====================================================
figure                  definition
======================  =====================================================
victim delay            victim clock input's 50 percent crossing to the last
                        50 percent crossing of the victim receiver's output
far-end delay           the same clock crossing to the far end's last 50
                        percent crossing
driver-pin delay        the same clock crossing to the driver pin's last 50
                        percent crossing
far-end slew            from the far end's last crossing of its first slew
                        threshold before its delay crossing to the first
                        crossing of its second threshold after it
crossings               the receiver output's crossings of its threshold, up
                        to six
glitch peak             with more than one crossing, the largest excursion of
                        the receiver output from its final rail after its
                        first crossing
skew                    the aggressor inputs' 50 percent crossing less the
                        victim clock's; positive when the aggressors switch
                        later
delay change            the victim delay at a skew less the quiet delay
======================  =====================================================

Coupled noise can pull the victim back across the threshold after its first
crossing, so the first crossing is not the delay. The direction of a run is
that of the far end; the receiver's output moves the other way.

``bus.json`` in ``WORK/bus/NAME`` holds the configuration, the bus geometry
and per-micron figures with the context and the fitted section, the segment
count and its refinement, the ladder totals, the quiet total beside the
``setRC.tcl`` figure, and the quiet victim figures of both edges, every time
in ps. Its ``units`` entry names the unit of every figure, and its ``digest``
is the SHA-256 of the record's own content. A sweep or a reduction refuses a
record whose digest does not match, naming ``bus.json``, and a sweep also
refuses a record whose values lie outside the study domain, as the command
line would. ``rc.sp`` holds the deck of the quiet run.
