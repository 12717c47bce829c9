igneous-lint QA Kit
===================

igneous-lint checks standard cells on the unithd site of sky130_fd_sc_hd for
the properties that sign-off leaves open: placement on the manufacturing grid
and the li1 tracks, well and implant continuity at the side edges, pin access
from met1, and the balance of rise and fall delay. It is the Python package
``igneous_lint`` with the command ``igneous-lint``. Layout is read from GDS
with klayout.db (gdstk where a file must be written), timing from Liberty with
liberty-parser, and the limits from ``spec/unithd.toml``. The kit runs over the
project's own threshold gates in ``make test`` and over sky130_fd_sc_hd.

DRC, abutment DRC against tapvpwrvgnd_1, LVS, the LEF against the layout and
the Liberty against ngspice belong to sign-off and are not repeated here. For
the project's cells ``signoff run`` makes them. The report over
sky130_fd_sc_hd states plainly that they were not run.

Status
------

Nothing of the kit is built yet, and this manual describes it as planned. The
grid and wells checks come first, then access, then balance.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Check
     - Reads
     - Flags
   * - grid
     - GDS
     - a vertex off the manufacturing grid, a boundary whose width is not a
       multiple of the site width or whose height is not the site height, a
       rail of the wrong width or short of the full cell width, a pin square
       of the wrong size or not centred on an li1 track crossing
   * - wells
     - GDS
     - a side edge whose nwell, psdm, nsdm or hvtp profile differs from the
       template
   * - access
     - GDS
     - a placement at which the cell's signal pins cannot all be reached at
       once
   * - balance
     - Liberty
     - an arc whose rise over fall delay, or its inverse, exceeds the limit at
       the balance point

Template and limits
-------------------

The limits below are read from ``spec/unithd.toml``, which is locked. Lengths
are in um, in the cell's own frame with the lower-left corner of the boundary
at the origin.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Item
     - Layer
     - Value
   * - manufacturing grid
     -
     - 0.005
   * - site (unithd)
     - 81/4 (areaid.standardc)
     - 0.46 wide, 2.72 high
   * - power rails
     - 68/20 (met1)
     - 0.48 wide, centred on the bottom (VGND) and top (VPWR) edges
   * - li1 tracks
     -
     - x = 0.23 + 0.46k, y = 0.17 + 0.34j
   * - signal pin squares
     - 67/16 (li1 pin)
     - 0.17 square
   * - nwell on each side edge
     - 64/20
     - y = 1.305 to 2.910
   * - psdm on each side edge
     - 94/20
     - y = 1.355 to 2.910
   * - nsdm on each side edge
     - 93/44
     - y = -0.190 to 1.015
   * - hvtp on each side edge
     - 78/44
     - y = 1.250 to 2.720
   * - balance ratio
     -
     - 1.5 at most
   * - balance point
     -
     - 0.1224740 ns input transition, 0.0089250 pF load

Grid
----

Grid reads the cell from GDS and flags every vertex, on any layer, that lies
off the manufacturing grid. The boundary must be one rectangle whose width is a
whole number of sites and whose height is one site. Both rails must have the
rail width, be centred on their edge and run the full width of the cell. Every
signal pin square must have the pin square size and be centred on an li1 track
crossing.

A boundary that is an exact multiple of the site width passes, and one that is
one grid step wider is flagged. The same holds for a pin square exactly on its
track and one that is one grid step off.

Wells
-----

Cells must abut the kit's cells in either order and in either orientation, so
both side edges carry the profile of the kit's logic cells. Wells reads every
layer that the edges table of ``spec/unithd.toml`` lists (nwell, psdm, nsdm
and hvtp) from GDS and judges each side edge in a strip one grid step wide,
just inside the boundary. No layer or span is written in the code. Across the whole strip each layer must cover exactly
its span in y, as one piece. A gap, an extra piece or an end at another height
is a finding, placed at the edge and at the first height where the profile
differs.

Only the strip is judged, so a layer that ends exactly on the side edge passes.
A layer pulled in by one grid step leaves the strip uncovered and is flagged.

Access
------

Access asks whether every signal pin of the cell can be reached from met1 at
the same time, as the router must do in a placed row. It reads the li1, the
pin shapes and the met1 of the cell from GDS.

Candidates
~~~~~~~~~~

Candidates are placed as OpenROAD's router places its access points. On every
met1 row that crosses the pin, a candidate is tried at every li1 track, at
every met1 track and on the centre line of the pin's shape. A candidate is an
mcon that lies wholly on the pin's li1, under a met1 pad in either
orientation. A pin drawn on met1 is its own candidate. A candidate is dropped
when its pad is closer than the met1 spacing to fixed met1 in the cell (the
rails included) or reaches outside the cell.

The met1 values are SKY130 rules and the met1 routing grid of sky130hd. They
are not part of ``spec/unithd.toml`` and are fixed in the kit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Value
     - Source
   * - met1 tracks, x and y
     - 0.17 + 0.34k
     - sky130hd routing grid
   * - mcon
     - 0.17 square
     - ct.1
   * - mcon enclosure by met1
     - 0.03
     - m1.4
   * - mcon enclosure by met1 on one of two adjacent sides
     - 0.06
     - m1.5
   * - met1 area
     - 0.083 um\ :sup:`2` at least
     - m1.6
   * - met1 spacing
     - 0.14
     - m1.2
   * - pad
     - 0.23 by 0.37, centred on the mcon
     - m1.4 to m1.6

The pad encloses the mcon by the m1.4 value on two opposite sides and is
lengthened on the other two, past the m1.5 value, until it meets the m1.6
area while staying centred on the grid. A pad exactly at the met1 spacing from
fixed met1 is kept.

Placements
~~~~~~~~~~

The met1 rows fall at the same heights in every row, flipped or not, because
the site height is eight met1 pitches. In x the sites and the met1 tracks have
different pitches, so the tracks shift against the cell from site to site. The
offset is the x of the first met1 track at or to the right of the cell's left
edge. It takes the 17 values 0.01 + 0.02m (m = 0 to 16), and each site to the
right lowers it by 0.12, modulo the track pitch. A cell placed a multiple of
17 sites from the die origin sees 0.17, and one site further right sees 0.05.
The li1 tracks and the pin's centre line do not move with the offset.

Access is solved at every one of the 17 offsets, in the normal orientation and
mirrored (FN), which makes 34 problems per cell. The cell passes only if all
of them are feasible. Because the site width is an even number of 0.01 um
steps and every met1 track lies on an odd one, each mirrored problem meets the
same tracks as one of the normal ones, so the two orientations must give the
same verdicts. The case that led to this rule is described in the Design
Review, second round, case 1.

Solving
~~~~~~~

Each problem is one CP-SAT model of OR-Tools. Every candidate is a Boolean,
and exactly one candidate is chosen for each pin. Two candidates of different
pins whose pads are closer than the met1 spacing exclude each other. Each
pin's choice is guarded by an assumption literal, so an infeasible problem
returns its UNSAT core as the list of pins that cannot be reached together.

The solver runs with one worker, a fixed seed and a deterministic-time limit,
which counts work and not wall-clock time. An UNKNOWN result at that limit
means the check cannot run.

An infeasible problem gives one finding, which names the orientation, the
offset and the pins of the core. A pin left with exactly one access point at
every offset passes.

The kit's inv_1 and and3_1, which ORFS routes every day, must pass. Over
sky130_fd_sc_hd the verdicts are compared with OpenROAD's pin_access on the
same cells, which reaches every pin.

Balance
-------

Balance reads a Liberty file and judges every arc of every cell at the balance
point. Each corner's file is judged on its own.

An arc is a timing group that holds both cell_rise and cell_fall. Threshold
gates can be written with arcs split by ``when``, so that each group holds a
single edge. Such groups with the same related pin, output pin and timing
sense are joined into one arc, and the slowest rise is set against the slowest
fall. The project's own Liberty writes one group per input, output and sense,
as the kit does. Non-unate cells are judged arc by arc, because the slowest
rise and the slowest fall of a cell can come from different arcs.

An edge without a partner (a clear arc of a flip-flop holds only cell_fall) is
a one-sided arc. It is listed as one-sided and not judged, in every output
form, and is never shown as clean. It is not a finding and does not change the
exit status.

Each table is read at the balance point by bilinear interpolation on its own
index axes, so cells whose grid does not hold the point are read alike with
those whose grid does. A balance point outside a table's range cannot run.
The ratio is the larger of cell_rise over cell_fall and its inverse. An arc
whose ratio exceeds the limit is a finding, and a ratio equal to the limit
passes.

Not applicable
--------------

A check answers "not applicable" only for one of two fixed reasons, and the
reason is printed with the cell. Any other missing input means that the check
cannot run. On the project's own library a cell with signal pins is never not
applicable.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Reason
     - Checks
   * - the cell has no signal pin
     - access, balance
   * - the cell is a WELLTAP, SPACER or ENDCAP cell (by its LEF class) and
       has no Liberty cell
     - balance

Findings and output
-------------------

Every finding carries the fields below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Content
   * - cell
     - cell name
   * - check
     - grid, wells, access or balance
   * - rule
     - the rule within the check that failed
   * - place
     - x and y in um, in the cell's own frame
   * - message
     - what was found

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Output
   * - (none)
     - one line per finding on standard output
   * - ``--json``
     - the findings as JSON
   * - ``--lyrdb FILE``
     - a KLayout marker database in FILE, which opens in KLayout's marker
       browser
   * - ``--library hd``
     - every check over sky130_fd_sc_hd from ``$PDK_ROOT``, with the report
       described below

Exit status
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - no finding
   * - 1
     - one or more findings
   * - 2
     - a check could not run: a missing or unreadable file, an unparsed
       Liberty group, a cell missing from the GDS, a solver limit, or a
       balance point outside a table

Status 2 takes precedence over 1. Nothing that fails to run is reported as
clean.

Run over sky130_fd_sc_hd
------------------------

``igneous-lint --library hd`` runs every check over sky130_fd_sc_hd from
``$PDK_ROOT`` and writes ``doc/reports/sky130_fd_sc_hd.rst``. The report names
the command and the commit that made it, and states that DRC, abutment, LVS,
LEF and Liberty checks were not run on the kit.
