Design Review
=============

This record lists every case found against the architecture of igneous-lint,
with its severity, the change made for it and the test or run that guards the
change. Severity is high when a case stops a required flow or lets a planted
fault pass, medium when it gives a wrong result on some cells or under some
conditions, low when it concerns a model detail, and a note when nothing needs
to change.

The work is delivered in parts, and a guard that is not built yet comes with a
later part. The parts are named as follows in the tables.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Delivers
   * - th22_1
     - th22_1 through layout and ``signoff run`` in CI, with the cell template
       and the z3 transistor order
   * - li1 wiring
     - th22_1 redrawn with its wiring on li1, the net span objective of the
       transistor order and the count of free met1 tracks over each cell
   * - template (current)
     - gate contacts at several heights, split and doglegged gate columns,
       poly runs under the rails, lifted gates and breaks in the cell
       template, the break-column count and pinned slots of the transistor
       order, the project's own licon.9 check, and the LEF faults
       (lef_pin_shifted and obs_removed) on th22_1
   * - thxor0_1 and th24comp_1
     - both cells through layout and ``signoff run``
   * - Liberty
     - Verilog models and the Liberty characterisation of the three central
       cells (th22_1, thxor0_1, th24comp_1) at tt and ss, so that signoff's
       logic, liberty and arcs pass
   * - routed block
     - the dual-rail XOR block through ORFS and ``signoff`` [routed]
   * - grid and wells
     - the QA kit's grid and wells checks with their faults and cases
   * - pin access
     - the QA kit's access check with its fault and cases
   * - balance
     - the QA kit's balance check and the rise fault
   * - XOR cells
     - xor2_1, xnor2_1 and xor3_1
   * - kit comparison
     - comparison with the nearest kit cells, and the datasheets
   * - sky130_fd_sc_hd run
     - the QA kit over sky130_fd_sc_hd and its report

First round
-----------

The first round was held on the architecture as first written. Its cases were
worked with the kit's files and short ngspice, Yosys and OpenSTA runs. The
measured figures quoted below come from such runs, whose commands are not kept
in this repository. The architecture now carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The layout rules allow a 0.36 um nfet under areaid.standardc, but the
       nfet_01v8 bins of libs.tech/combined start at 0.42 um. ngspice stops
       with "could not find a valid modelname" on a hold1 nfet drawn at 0.36,
       at tt and at ss.
     - high
     - Every nfet and pfet is at least 0.42 um wide. The 0.36 um width
       remains a layout-rule fact only.
     - * ``tests/test_model_bins.py`` holds every CDL width and finger in
         ``cells/*/*.cdl`` to a model bin of libs.tech/combined and refuses a
         0.36 um nfet. Now, in part.
       * signoff's logic and arcs runs on th22_1 at tt and ss, now. The
         other cells join them with their layout.
   * - 2
     - ORFS synthesis reads Liberty with ``-wb`` and stops on the statetable's
       internal node ("Can't resolve wire name IQ in th22_1"), so no block can
       be routed.
     - high
     - IQ is declared as ``pin (IQ) { direction : internal ; }``.
     - * ``tests/test_liberty_reads.py`` runs ORFS's two read_liberty lines
         and OpenSTA on ``lib/*.lib``, now.
       * ``make block`` comes with the routed block.
   * - 3
     - Loading the combined models through ``.lib sky130.lib.spice`` costs
       about 9 s in every ngspice process. With one process per grid point
       (104 edges per point over nine cells, 49 points, two corners) the
       characterisation takes about 12 h on two cores.
     - high
     - Decks include the corner's model files directly, as signoff's own
       decks do, which loads in about 0.3 s. Each cell and corner is one
       session that loops inside ``.control`` with a 10 ps maximum step.
       The 18 sessions are counted and the count is printed.
     - * The direct model loading is used now by the schematic sizing sweep
         (``cellgen/sweep.py``, ``tests/test_sweep.py``).
       * ``make lib`` prints the session count and the stage time, now.
       * ``tests/test_characterise.py`` holds the delays of the 10 ps step to
         a 1 ps run within 0.5 ps at the balance point, now. The fall slews
         miss that bound by 0.04 ps, a listed miss (plan:char:step).
   * - 4
     - On threshold gates a rise through A needs B high and a fall needs B
       low, so groups split by ``when`` each hold one edge. Balance then finds
       no pair to judge, and the rise_doubled fault would pass.
     - high
     - Single-edge groups of one related pin, output and sense are joined,
       the slowest rise against the slowest fall. An edge without a partner
       is reported as one-sided and not judged. The project's Liberty writes
       one group per pin and sense.
     - * Unit tests with split groups in both orders come with the balance
         check, which must also catch rise_doubled.
       * The characteriser writes one group per pin and sense, now.
       * rise_doubled is planted on th22_1's tt Liberty and signoff's arcs
         check catches it, now.
   * - 5
     - The balance point is a grid point in only 5 of 414 kit cells (the load
       axis of xor2_1 has 6.20 and 14.35 fF either side of it), and inline
       indices read 0.1224745 ns where the point is 0.1224740 ns.
     - medium
     - Each table is read by bilinear interpolation on its own axes. A point
       outside a table's range cannot run. The project's index grid is
       a22o_1's, which holds the point.
     - A hand-calculated interpolation case between grid points, and an
       out-of-range case that must exit with status 2, come with the balance
       check.
   * - 6
     - Sizing at tt only is not enough. A four-high pfet reset stack slows 2.3
       times from tt to ss against 1.7 for the set side, so a ratio of 0.80 at
       tt lands near 0.61 (inverse 1.63) at ss.
     - medium
     - Cells are sized at both corners, to 0.8 to 1.25 at tt and within 1/1.5
       to 1.5 at ss. A gate with a four-high reset stack aims at 0.9 or more
       at tt.
     - The balance bench rows at both corners and the balance check on both
       Liberty files come with the balance check.
   * - 7
     - The kit's xor2_1 and xnor2_1 sit near 2.2 rise over fall. XOR cells
       sized like them would fail balance.
     - medium
     - The two-corner sizing rule applies to every cell, the XOR cells
       included.
     - The balance bench and check on xor2_1, xnor2_1 and xor3_1 come with the
       XOR cells.
   * - 8
     - The kit run has no way to say "not applicable". Nine WELLTAP and SPACER
       cells of the kit have no Liberty cell, 19 cells have no signal pin and
       58 pins are drawn on met1 only (RESET_B of dfrtp_1). The run would
       exit with status 2 or report false access faults.
     - medium
     - Not applicable is allowed only for fixed reasons, which are printed.
       A met1 pin is its own access candidate. Any other missing input cannot
       run.
     - * The tapvpwrvgnd_1 and dfrtp_1 RESET_B cases come with the pin-access
         check.
       * The case of a project cell removed from ``lib/``, which must fail,
         comes with the balance check.
   * - 9
     - With access candidates only at li1 track crossings and one pad shape,
       the met1 rows next to the rails are lost and 175 of 415 kit cells
       (inv_1 among them) have a pin without a candidate, although ORFS routes
       them.
     - medium
     - Candidates are placed on met1 rows at li1 tracks, at met1 tracks and
       on the pin's centre line, with pads in both orientations.
     - * The must-pass cases inv_1 and and3_1 come with the pin-access check.
       * The comparison with OpenROAD's pin_access over the kit comes with
         the sky130_fd_sc_hd run.
   * - 10
     - The z3 order has mirror-image ties and the solver versions were not
       pinned. A new release could mirror a cell and fail the rebuilt check,
       or run out of the same rlimit.
     - medium
     - A tie-breaking objective places the slots in device-name order. The
       rlimit and the count used are recorded in CELL.order, and the solver
       versions are pinned exactly in ``pyproject.toml``.
     - * ``tests/test_order.py`` runs the order twice and expects the same
         file, holds rlimit to a count and treats an unknown result as an
         error. Now.
       * A [[rebuilt]] entry in ``signoff/ncl.toml`` holds every committed
         ``cells/*/*.order`` to the one rebuilt in CI under
         ``build/order/``. Now.
   * - 11
     - A Verilog hold rule of "neither complete DATA nor complete NULL"
       disagrees with thxor0_1 wired as one rail of a dual-rail XOR.
     - low
     - The model follows the statetable. X goes to 1 when the set function is
       true, to 0 when every input is 0, and holds otherwise.
     - signoff's logic run on th22_1 at tt and ss, now.
   * - 12
     - A ratio of 0.8 at tt needs the four reset pfets of thxor0_1 near
       1.2 um, folded into two fingers. The cell grows to about 15 sites,
       about 2.1 times a22o_1.
     - note
     - None. Balance comes before area, and the area ratio stays a stretch
       row. The order model and the template handle fingers.
     - Comes with thxor0_1. The area row of the kit comparison bench comes
       with the kit comparison. The estimate no longer holds with hvt pfets
       (third round, case 2).

The first round found these parts sound: the unithd template values (site,
tracks, rails, the nwell, psdm and nsdm edge profiles and the inv_1 drive
sizes) against the kit's GDS, the catch of nwell_pulled_in by abutment at the
mirrored self-junction (315 junctions, under the limit of 500), width_off_site
by the LEF size check, lef_pin_shifted and obs_removed by the LEF check,
signoff's state machine on a statetable cell whose IQ is unknown at power-up,
and Yosys and ABC with a statetable cell beside the kit library. The UNSAT core
of CP-SAT was not tried, because ortools was not installed for that round.
Both LEF faults are now in place on th22_1, as patches on its committed LEF,
and the faults check of ``signoff run`` catches each of them.

Second round
------------

The second round worked from the architecture and the specification alone.
Nothing was simulated or run in it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Pin access is checked at one placement, but the met1 x tracks shift
       against the cell from site to site. A pin can pass at one site and be
       unreachable one site over.
     - medium
     - Access is solved at all 17 x track offsets, in the normal and the
       mirrored (FN) orientation, and the cell fails if any of them is
       infeasible. The finding names the offset.
     - A test case that reproduces the example below comes with the pin-access
       check. Until then the case stands on the pending list as
       plan:check:access.

Case 1 in detail
~~~~~~~~~~~~~~~~

Sites step by 0.46 um and met1 x tracks by 0.34 um. Their greatest common
divisor is 0.02 um, so a cell meets 17 distinct track offsets across a row.
The candidates of the first round use met1 tracks at x = 0.17 + 0.34k in the
cell's own frame, which is only one of the 17.

As an example, take a pin whose li1 runs from x = 0.40 to 1.00 and met1 of
another net that starts at x = 0.765 and runs to the right. In the cell's own
frame the met1 track at 0.51 is free, because its mcon lies on the li1 and its
pad ends 0.14 um short of the other met1. One site over, the tracks fall at
0.39, where the mcon leaves the li1, and at 0.73, where the pad hits the met1.
The li1 track at 0.69 and the pin's centre line at 0.70 are blocked by the
same met1 at every site, so the pin cannot be reached there.

The met1 rows in y are the same in every row, also in a flipped row, because
the row height of 2.72 um is eight met1 pitches. The comparison with OpenROAD
over the kit cannot expose the case, since OpenROAD reaches every pin of every
kit cell.

The severity is medium. The check would pass a cell that the router cannot
reach at some sites, which is a false pass on the very property it checks, but
only for pins with little clearance, and a pin that is blocked at every site
(the pin_boxed_in fault) is still caught.

The rule is part of the QA kit's description (igneous-lint QA Kit, section
Access). The pin-access check itself is not built yet.

Third round: hvt pfets and the kit's hvtp and npc bands
-------------------------------------------------------

The first layout of th22_1 used standard-Vt pfets (pfet_01v8) and drew no
hvtp. It passed DRC, LVS, extraction, LEF and originality, but failed the
abutment check with hvtp.1 and hvtp.2 wherever kit cells in mirrored rows met
it only at a corner of the VPWR line. Every pfet of sky130_fd_sc_hd is hvt and
every kit cell carries hvtp from y = 1.25 to 2.72 across its whole width.
Strips of hvtp 0.19 um wide along both side edges then failed hvtp.2 between
rows whose cells are offset by a site. A band along the top edge alone would
hold the pfets below 2.35 um and is only 0.19 um tall in an outermost row.

The change: every pfet is pfet_01v8_hvt, and the template draws the kit's
hvtp band (y 1.25 to 2.72) and the kit's npc band (y 0.975 to 1.345) across
the full width. The nfets are unchanged. The round was held before the change
was built, on th22_1 as drawn, with ngspice on the combined models and the
kit's GDS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Sized on the schematic, th22_1 with 0.65 um set nfets and 1.0 um hvt
       reset pfets reads 0.813 rise over fall at tt on arc A, but 0.766 on
       the netlist that signoff extracts. The CDL carries no junction areas,
       so the schematic reads 0.04 to 0.05 high.
     - medium
     - th22_1 is sized with 0.42 um set nfets and 1.0 um reset pfets, which
       needs no folding, and the chosen point is also simulated on the
       extracted netlist: 0.891 and 0.958 at tt, 0.968 and 1.026 at ss.
     - The extracted figures in the th22_1 sizing notes, now. The balance
       bench on the extracted netlist (Benches, section Balance) reads
       0.900 and 0.976 at tt and 0.973 and 1.044 at ss, now.
   * - 2
     - A four-high hvt reset stack (thxor0_1) needs 1.65 um pfets for 0.8 at
       tt and 2.205 um for the 0.9 aim, that is three fingers, where
       standard-Vt pfets needed two. tt binds rather than ss in every run.
       The cell grows to an estimated 19 to 24 sites, 2.7 to 3.4 times
       a22o_1, and its mean delay reads 1.28 times a22o_1's at tt on the
       schematic. The template cannot yet draw rows of unequal length.
     - medium
     - None for th22_1. thxor0_1 takes the fingers it needs (two of 0.825 um
       reach 0.8 at tt), or a tapered stack, and the template learns rows of
       unequal length. Area and delay stay stretch rows.
     - Comes with thxor0_1.
   * - 3
     - An extra npc rectangle that reached th22_1's left edge from y = 0.745
       left 0.255 um to the npc of conb_1, the tie cell that the flow places,
       under the 0.27 um of npc.2. The abutment check did not place conb_1.
     - low
     - The contact on the X hold gate moved into the npc band (y 1.075 to
       1.245), so that no npc of ours meets a side edge outside the band, and
       conb_1 joins the abutment check through ``library.abuts``.
     - signoff abutment with conb_1, now.
   * - 4
     - The locked site specification holds the nwell, psdm and nsdm edge
       profiles but not hvtp, so the wells check could not catch the fault
       that started this round. All 437 kit cells carry hvtp from 1.25 to
       2.72 on both side edges. npc is no fixed profile (conb_1 runs from
       0.905 to 1.345, decap_3 from 0.975 to 1.475).
     - low
     - The locked specification now lists hvtp (78/44, y 1.25 to 2.72) among
       its edge profiles, and the wells check reads every layer listed there.
       The case stays on the pending list as plan:spec:hvtp-edge until the
       wells check is built.
     - * ``signoff lock`` holds the project's copy to the locked one, now.
       * signoff abutment guards the edges until the wells check lands with
         the grid and wells part.

The round found these parts sound: pfet_01v8_hvt has bins from 0.42 um in
libs.tech/combined at both corners, with the same edges as pfet_01v8. hvt
pfets drive 134 against 183 uA/um at tt and 85 against 126 at ss. An output
inverter of 0.65 um and 1.0 um hvt is what the kit's _1 cells use, so the
comparison with the kit is like for like. With the two bands th22_1 passed DRC,
abutment, LVS and LEF. pfet off-current falls from 282 to 3.3 pA/um at tt. The
rise plus fall energy of a four-high cell rose from 65.9 to 68.0 fJ, within
1.6 times a22o_1's.

Later cases from the review of th22_1
-------------------------------------

These cases were found by measuring th22_1 as it landed, by a schematic
sizing study of thxor0_1, and by trying the project from a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - 426 of the 433 cells of sky130_fd_sc_hd carry hvtp from 1.25 to 2.72
       on both side edges (the double-height cells run to 4.0), and a cell
       without it fails hvtp.1 and hvtp.2 at mirrored-row corners. The
       locked specification had no hvtp profile, so the wells check could
       not judge it.
     - medium
     - The specification now holds hvtp under its edges. Every pfet is
       pfet_01v8_hvt under the kit's band (Third round).
     - * ``signoff lock``, now.
       * The wells check with cases over every layer of the edges table
         comes with the grid and wells part.
   * - 2
     - th22_1's wiring takes four met1 straps, so only 1 of the 6 inner met1
       tracks runs free across it, where maj3_1 and a22o_1 keep 6 and
       dfxtp_1 keeps 4. The router loses pin access rows and hops.
     - medium
     - Wiring on li1, with met1 only where li1 must cross itself. The order
       model minimises the span of internal nets after breaks. Every cell
       keeps at least 4 free tracks.
     - * ``make cells`` measures the free tracks of every cell and fails one
         with fewer than four (tests/test_tracks.py). The redrawn th22_1
         keeps 5, with one met1 strap under OBS where X crosses z.
       * The span objective is tested on a hand-worked row
         (tests/test_order.py).
   * - 3
     - In 394 schematic sizings of thxor0_1 the output pfet, not the reset
       width, set the imbalance. 1.0 um reset pfets with a 0.55 um output
       pfet balanced every arc in about 11 sites, against the 19 to 24 sites
       of case 2 of the third round.
     - medium
     - The output pfet, the set order and a tapered reset stack are sizing
       variables, and the slowest arc is compared with the kit's.
     - Sweeps of thxor0_1 on the schematic and the extracted netlist come
       with thxor0_1 and th24comp_1.
   * - 4
     - On a fresh clone ``make lint`` stopped with
       ``.venv/bin/python: No such file or directory`` at the transistor
       order, and ``make test`` likewise, because only CI built the Python
       environment.
     - medium
     - The Makefile builds ``.venv`` from ``pyproject.toml`` when it is
       missing or older than ``pyproject.toml``, and every Python step
       depends on it.
     - * CI runs ``make test`` on a clean clone with an empty HOME, and its
         first stage builds the environment.
       * ``make lint`` on a clean clone with an empty HOME was run once for
         this change and ended with the verdict line. It is not part of CI.
   * - 5
     - The sweep raised every other input before the arc's pin. For a gate
       whose set function is AB + CD (thxor0_1), B, C and D high set X
       through CD before A moves, so the hold check stopped every sweep of
       thxor0_1, th24comp_1 and thand0_1.
     - high
     - Arcs are derived from the cell's function in ``cells/functions.toml``.
       For each input and edge, every side state in which that input alone
       switches X is an arc. Each starts from the nearest input state that
       sets X, and the hold check still stops a run in which X moves before
       the pin does. A rise or fall is the slowest of its side states.
     - * ``tests/test_function.py`` derives the arcs of AB + CD and
         (A + B)(C + D) and replays each on a plain model of the gate.
       * ``tests/test_sweep.py`` runs every arc of an AB + CD schematic in
         ngspice and shows that the old stimulus trips the hold check.

Cases from the sizing and layout of thxor0_1 and th24comp_1
-----------------------------------------------------------

These cases were worked while sizing and ordering the two four-input cells.
The first four came from a schematic sizing study of thxor0_1 and were each
run again on the committed schematics, and once more after the sweep began
to start every arc from DC. The sweeps named here are in the notes
of each cell (thxor0_1 and th24comp_1, sections Simulated sizing).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Single-finger 1.0 um reset pfets balance every arc at both corners
       once the output pfet is narrowed, so the reset pfets need no fingers.
       The estimate of about 11 sites does not hold for the template as
       drawn: the ten gate contacts must share one row between y 0.93 and
       1.165 um at 0.48 um pitch, which needs 12 sites.
     - medium
     - The reset pfets are 1.00 um and unfolded. From a DC start the output
       pfet is 0.66 um in thxor0_1, the widest that keeps every tt ratio at
       0.9 or more, and 0.59 um in th24comp_1, where no width meets both the
       0.9 aim on A and the 1.25 band on C: 0.59 um gives A 0.896 and C
       1.246 at tt. Set nfets C and D at 0.58 um with a 0.54 um output pfet
       meet both and are recorded, not taken. The site count waits for the
       layout.
     - * The output pfet grids and the chosen points of both cells, at tt
         and ss.
       * The layout, with its width, comes with case 5.
   * - 2
     - Two 1.00 um fingers at the two reset positions next to VPWR, with a
       wider output pfet, shorten the slowest tt arc from a DC start from
       312.1 to 277.6 ps in thxor0_1 and from 316.5 to 277.8 ps in
       th24comp_1.
     - low
     - Not taken. The fingers give the p row two more slots than the n row,
       which the template does not draw, and the cell would grow by two
       columns. The smaller cell is kept, and the faster point is recorded.
     - The sweeps with ``--set`` on the two top reset pfets in each cell's
       notes.
   * - 3
     - The slowest arc is not the arc through A. From a DC start it is the
       fall through C in thxor0_1 (312.1 ps at tt) and the fall through A in
       th24comp_1 (316.5 ps), and rises through C and D in thxor0_1 run 16
       to 36 ps behind those through A and B.
     - low
     - The slowest arc is the one compared with the kit's cell.
     - The comparison with a22o_1 and o22a_1 comes with the kit comparison
       bench (plan:bench:kitcompare).
   * - 4
     - The output pfets of 0.66 and 0.59 um drive a rising X more weakly
       than the kit's 1.00 um, more so at large loads.
     - medium
     - Not built yet. The Liberty tables of the two cells, which come with
       their layout, and the datasheets will show the drive up to the kit's
       largest _1 load beside a22o_1.
     - plan:cell:thxor0_1, plan:cell:th24comp_1 and plan:view:datasheet.
   * - 5
     - No wiring of either order was found that keeps four of the six inner
       met1 tracks free, as ``make cells`` requires. Only one li1 track runs between the
       n contacts and the row of gate contacts, and a contact with an mcon
       for the 0.51 um track reaches into it. In thxor0_1 hn and z alternate
       in the n row, hq crosses hp in the p row, and X must cross z to reach
       its hold gate. In th24comp_1 sab, hn and z cross under the reset
       stack. Each needs a met1 crossing, three in all, and no arrangement
       was found in which two share a track.
     - high
     - None yet, and both cells stay undrawn. The changes open for
       decision:

       * psdm only along the side edges, which is all the template table
         asks for. A poly contact at y 1.60 um beside 0.42 um pfets, with
         npc carried up from the band, passed signoff's drc on a scratch
         cell, so gate columns with narrow pfets could take their contacts
         above the row.
       * An order objective that weighs wiring before net span, for example
         an n row in which no two multi-node nets alternate. That is a
         change to the plan and needs its own review.
       * Three free tracks for cells of twenty devices, as the kit's fa_1,
         xor3_1 and mux4_1 keep. That eases a figure of the plan and is not
         done here.

       The plan has since given the template the freedoms of the kit's
       complex cells (next section, case 27). A wiring plan for thxor0_1 on
       them found no wiring with two tracks either (section Cases from the
       wiring plan of thxor0_1).
     - plan:cell:thxor0_1 and plan:cell:th24comp_1 on the pending list.

Cases from the review of the four-input cells
---------------------------------------------

These cases come from the plan's design review (Design review of the plan,
section Later cases, from the review of the four-input cells), where they
carry the numbers given here. They were found by a wiring study of thxor0_1
and th24comp_1 and by a review of the template change that followed. The
last two rows were found while the template was built. Every run named in the
covering column is part of ``make test`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 19
     - When misaligned columns were ranked after the cut and the breaks, z3
       gave th24comp_1 an order whose slot 7 gates C in the n row and B in
       the p row, and ``stdcell::read_order`` refused it, because the
       template drew one gate net a column.
     - high
     - The template now draws such a slot as a split column, cut or
       doglegged in the channel. The order model allows a misaligned column
       only where the template can draw it (case 29).
     - * ``tests/test_template.py`` reads every committed order and the test
         cell's, and the orders in which the model splits two columns, and
         draws each split column.
       * The test cell splits three columns and joins two of them with a
         dogleg, clean in Magic's DRC, and its extraction keeps every gate
         net apart as its order does.
   * - 21
     - A break costs a gate pitch of about a micron (licon.11, licon.5c,
       difftap.3), yet z3 counted breaks row by row, so thxor0_1 got one n
       and three p breaks over three columns where two columns serve. The
       template had one x a node, so a break would have shorted its two
       nets.
     - medium
     - The order model minimises the columns with a break in either row
       first. The template draws a break as a pair of node positions with
       their diffusion 0.27 apart, a contact on each side, and refuses a
       break drawn as shared diffusion or the reverse.
     - * The test cell breaks its n row at node 7, at a gate pitch of 0.94,
         clean in Magic's DRC, and its extraction keeps the two sides apart.
         It was not compared with netgen.
       * Refused cases: a 0.265 um gap, a break drawn as one node, a shared
         node drawn as a break, a contact that names no side.
       * A row worked by hand in ``tests/test_order.py`` where counting
         break columns puts the breaks of both rows in one column
         (``break_columns.cdl``).
   * - 26
     - li1 at the height of the rails looked like two more wiring rows. A
       scratch cell that drew its li1 rail only over its supply contacts
       passed drc and side-by-side abutment, but extracted under two kit
       inv_1 in the neighbouring row its signal came out as VGND, because
       the kit's li1 rail reaches 0.085 um into the cell.
     - high
     - The li1 rails stay unbroken over the full width, as in every
       single-height kit cell, and that lever is dropped.
     - * ``stdcell::begin`` draws both li1 rails over the full width.
       * ``tests/test_template.py`` holds the test cell's li1 rails to the
         full width.
       * The extraction of the scratch pair is not in this repository.
   * - 27
     - The widest-cut objective did not predict the wiring. The kit's
       complex cells that keep four met1 tracks free use split and doglegged
       gate columns, contacts at six to nine heights under one npc box, poly
       under the rails, li1 over diffusion and bare series nodes, and put at
       most two of their busiest nets on met1.
     - high
     - The template draws gate contacts at several heights, split columns,
       doglegs, poly runs under the rails, lifted gates and breaks. The
       order model counts break columns, then breaks per row, then
       misaligned columns, then span, and a cell may pin slots.
     - * The test cell and its refused cases in ``tests/test_template.py``.
       * Pinned slots in ``tests/test_order.py``.
       * The wiring plans of thxor0_1 and th24comp_1 come with those cells.
   * - 28
     - A poly run under the VGND rail (y 0.105 to 0.255) overlaps the end cap
       of every n gate it passes, whose end caps reach down to 0.105. A run
       under VPWR that went up to 2.62 would come 0.205 from the kit's poly
       in a mirrored row.
     - high
     - Runs lie at 0.105 to 0.255 and 2.465 to 2.615 and pass only nodes,
       breaks, gates of their own net and lifted gates. The diffusion beside
       a run moves 0.075 off it. A lifted gate keeps 0.21 of poly to the
       run, which puts an nfet at 0.595 and a pfet's top at 2.125, and the
       npc band is cut over a lifted nfet.
     - * The test cell's VGND run passes a lifted gate and its VPWR run
         joins two split columns, clean in Magic's DRC.
       * Refused cases: a run past a gate that is not lifted, a run between
         gates of two nets.
   * - 29
     - A split column over a 1.0 um pfet cannot hold two gate contacts.
       Between a 0.42 um nfet (top 0.655) and a 1.0 um pfet (bottom 1.485)
       the contact window is 0.845 to 1.25, against 0.65 for two stacked
       contacts. The order model had put two splits over 1.0 um pfets.
     - high
     - A split needs 1.075 um of channel, so its two widths add up to
       1.175 at most: a 0.755 um pfet beside a 0.42 um nfet fits, 0.76 does
       not. The plan's "about 0.69" takes the 0.08 poly enclosure along y,
       and the template puts it along x (licon.8a). The template and the
       order model hold the same rule.
     - * ``tests/test_template.py``: splits of 0.42 and 0.755, 0.42 and
         0.76, 0.42 and 1.0, 0.65 and 0.525, 0.65 and 0.53.
       * ``tests/test_order.py``: the same limits in the model, a cell whose
         only placement splits over a 1.0 um pfet fails, and pinned slots
         that force such a split fail.
   * - 30
     - Counting break columns alone made a second break on the same line
       free, and for the shared form of thxor0_1 the tie-break then split
       r3, a bare node of the reset stack, into two contacts joined by li1
       across four columns.
     - medium
     - After break columns, the model minimises the breaks of each row,
       and never breaks an internal node shared by exactly two devices.
     - ``tests/test_order.py``: a loop whose p row the alignment would cut
       at a net of two devices and the rule cuts at VPWR
       (``pair_ring.cdl``), and three such nets in a loop, which leave no
       placement and fail naming the nets (``loop3.cdl``).
   * - 31
     - licon.9 (a poly contact 0.11 from psdm) is judged by neither deck of
       the sign-off. The KLayout deck that ``signoff`` runs has no licon.9
       rule (the kit's other deck says "rule licon.9 not coded"), and Magic
       checks poly contact to p diffusion only, so a high contact left under
       the psdm band passes drc. The band's contact at a centre of 1.165 is
       0.105 from psdm, and a high contact on the outermost gate (x 0.475)
       would leave the psdm kept along the edge 0.28 wide against psdm.1's
       0.38.
     - medium
     - The pending row plan:tool:licon.9, and the project's own check of
       every poly contact against psdm on each cell's GDS, run by ``make
       cells``. Band contacts sit at a centre of 1.16 or lower, and high
       contacts 0.575 or more from a side edge.
     - * ``tests/test_licon9.py``: 0.110 passes and 0.105 fails along y, along
         x and at a corner, a contact under or touching psdm fails, and a
         missing GDS, cell, psdm or poly contact fails.
       * The test cell passes it, and fails it when the psdm band is left
         over its high contacts.
       * Refused case: a high contact at x 0.475.
   * - 32
     - Contacts "up to about 1.80 um" do not fit a 0.42 um pfet, whose bottom
       at 2.065 caps the centre at 1.745. Raising the whole npc band breaks
       npc.4 at every 1.0 um pfet.
     - low
     - High contacts go up to a centre of 1.745 beside a 0.42 um pfet. npc
       rises over the high contacts only and keeps 0.09 from every gate.
     - The test cell's contact at 1.745 is clean, and one at 1.75 is
       refused.
   * - new
     - A lifted 0.42 um nfet ends at 1.015, 0.29 from the nwell at 1.305,
       where diff/tap.9 asks 0.34. Magic's DRC reported it on the first draw
       of the test cell. The kit's dlclkp_1 lifts a narrower nfet.
     - medium
     - Over a lifted nfet the template steps the nwell bottom up to 0.34
       above its diffusion, at least 1.27 wide (nwell.2a), clear of both
       side edges and keeping 0.18 of nwell over the p diffusion under it.
     - The test cell's lifted gate, clean in Magic's DRC.
   * - new
     - Magic bridges the npc of neighbouring poly contacts by itself. With
       npc raised over high contacts at two heights side by side, the
       raised hints stepped by 0.01 um beside such a bridge and left a notch
       0.265 wide, which the KLayout deck flagged as npc.2.
     - low
     - Rises of npc closer than npc.2 are joined into one as tall as the
       tallest.
     - The test cell passed ``signoff run --only drc,abutment`` after the
       change, in a separate configuration run once while the template was
       written. That run is not part of CI.

Cases from the characterisation of th22_1
-----------------------------------------

These cases were found while the characteriser, the Liberty and the Verilog
model of th22_1 were built and run against sign-off. Every run named in the
covering column is part of ``make test`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - At ngspice's default gmin of 1e-12 S the conductances that it adds to
       every node draw more than the cell does: th22_1 at tt with every
       input low reads 12.5 pW, against 2.7 pW at 1e-15 S. A Liberty built
       so would show our cells four times as leaky as the kit's.
     - medium
     - Leakage points are solved at gmin 1e-15 S. A ``reset`` drops the
       option, so it is set again after each one.
     - signoff's arcs check, which prints both figures for each sampled
       state and passes on the 1e-15 S one.
   * - 2
     - The fall slews at small loads move by more than 0.5 ps between the
       10 ps maximum step and a 1 ps run: the fall through B at the balance
       point reads 70.68 and 70.14 ps. ngspice already takes the maximum
       step across the fast fall, so reltol 1e-4 and trtol 1 change nothing,
       and the measure interpolates linearly between those points. Delays
       agree within 0.5 ps.
     - low
     - None yet. A smaller step costs time in proportion, against the
       characterisation budget. The difference is 0.8 percent, inside
       sign-off's 5 percent.
     - ``tests/test_characterise.py``: the delays pass; the slews stand as
       an expected failure, and the pending row plan:char:step.
   * - 3
     - Sign-off's arcs check applies each input vector and holds it for a
       time (``step_ns``) before the edge, while the Liberty starts from DC.
       For th22_1's fall through A at tt (0.6507 ns, 3.415 fF) the table
       gives 401.9 ps and sign-off 398.8 ps with its default hold, and
       400.0 ps with ``step_ns = 20``, so the hold governs the drift. A
       four-high stack drifts by 3 to 4 percent (plan case 22).
     - medium
     - th22_1's stacks are two high and sign-off's default hold is close
       enough, so no ``step_ns`` is set. th24comp_1 and thxor0_1 are
       compared again before their characterisation, and ``step_ns`` is set
       or a pending row whose reason starts with 'tool:' is written.
     - The comparison runs named in Characterisation, section Against
       sign-off's own simulation, not part of CI. signoff's arcs check on
       every cell, in CI.
   * - 4
     - ORFS's whitebox read (``read_liberty ... -wb -ignore_miss_func``)
       prints ``Ignoring cell th22_1 with missing function on output IQ.``
       and keeps th22_1 as the black box of the first read, because Yosys
       reads no statetable. It prints the same for the kit's clock gates.
       The only form that reads cleanly gives IQ a function of itself, which
       is a loop, and ORFS's cellmatch step then fails to evaluate X.
     - note
     - The statetable form stays, and the line is a known message with its
       reason. A structural netlist of two th22_1 keeps both instances
       through ``synth``, and ``check`` reports no problem.
     - ``tests/test_liberty_reads.py``: any other message, a failed read or
       a missing tool fails.
   * - 5
     - The kit's Liberty under the PDK types VNB as pwell and VPB as nwell
       in every cell, inv_1 among them. ORFS's platform copy of the kit's
       Liberty gives every cell the reverse pair.
     - note
     - Our Liberty types each bias pin by the well it ties, as the PDK's
       Liberty does. OpenSTA, both ORFS reads and signoff's liberty check
       read it without a message on the bias pins.
     - ``tests/test_liberty_reads.py`` and signoff's liberty check.
   * - 6
     - Yosys's Verilog reader rejects the unate path form ``(A +=> X)``,
       which Icarus and sign-off accept.
     - low
     - The specify block uses ``(A => X) = (rise, fall)``.
     - ``tests/test_verilog_specify.py``, which also holds every delay to
       the tt Liberty at the balance point.
   * - 7
     - From a DC start no output pfet width of th24comp_1 keeps arc A at the
       0.9 aim of a four-high stack and arc C inside the 1.25 band at tt.
     - medium
     - 0.59 um is committed (A 0.896, C 1.246 at tt). The alternative,
       0.58 um set nfets C and D with a 0.54 um output pfet, is recorded in
       the cell's notes and decided with the cell's layout.
     - The sweeps in th24comp_1, section Simulated sizing, and the pending
       row plan:cell:th24comp_1.
   * - 8
     - At ss runs ended in X's tail, whose charging current counted as
       leakage: rise_power at 0.1593 pF read up to 9 fJ low.
     - medium
     - Runs end settled; leakage comes from DC states.
     - ``tests/test_energy.py`` at every grid point.

Cases from the wiring plan of thxor0_1
--------------------------------------

These cases were found while a wiring plan with at most two met1 tracks was
sought for thxor0_1 (thxor0_1, section Layout). None was found, so the cell
stays undrawn. The grid model named below is a sketch outside this
repository and checks no design rule. Every other run named in the covering
column is part of ``make test`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - A gate contact beside a 1.00 um pfet has its li1 start at 1.075 um at
       most (licon.9 to the psdm band), and a li1 row over an n contact
       that carries an mcon starts at 0.75 um (the mcon keeps its met1
       0.14 um from the VGND rail). The row between them is 0.155 um wide,
       short of li.1's 0.17 um, so a column beside a bridged n-row net
       takes no band contact.
     - high
     - None within the template. Orders that put the set nfets under the
       reset stack keep its n row free of mcons.
     - The arithmetic in thxor0_1, section Layout. No layout was drawn.
   * - 2
     - Each row of thxor0_1 needs one met1 crossing of its own: the hold1
       nfets put hn and z on alternate nodes in every order, and the hold0
       pfets nest hq inside hp around a VPWR contact or spread hq across
       the reset stack. The two tracks beside the rails go to these.
     - high
     - None. The shared and xvpwr forms keep both crossings. The xmid
       form (the hold0 X pfet between the pairs) removes the p row's
       crossing, but its n row still alternates hn and z beside a reset
       column, and it misses the 0.9 aim (arc C 0.885 at tt).
     - The orders in thxor0_1, section Layout.
   * - 3
     - Every input has one gate in a reset column, which contacts in the
       band, and one in a hold column, and the four input nets, z and X must
       pass each other in the channel. In every order tried this needs a
       third met1 track: the committed order puts A, D and X on the
       0.85 um track, the nested one B and C on 1.19 um. Orders that keep
       the hold columns together leave five nets for two free li1 rows at
       the X column.
     - high
     - None within the plan. thxor0_1 stays undrawn, and th24comp_1, whose
       orders alternate more nets, with it. The choices left are plan
       changes: three free tracks for cells of twenty devices (as fa_1,
       xor3_1, xnor3_1 and mux4_1 keep), reset pfets folded into two
       0.50 um stacks, which makes the p row four slots longer than the n
       row, or a form with fewer devices per input.
     - The grid model on the orders listed in thxor0_1, section Layout
       (not part of CI). The pending rows plan:cell:thxor0_1 and
       plan:cell:th24comp_1.
   * - 4
     - Reset pfets of 0.75 um allow gate contacts up to 1.415 um and split
       columns over the reset stack, but still need a third track in the
       orders tried, and cost 9 percent of delay (slowest tt arc 340.6 ps
       against 312.1 ps).
     - medium
     - Not taken.
     - The sweep in thxor0_1, section Forms, and the grid model.
   * - 5
     - With its hold0 X pfet at VPWR no output pfet balances thxor0_1: at
       0.54 um arc A reads 1.253 at tt, above the band, and at 0.57 um arc
       C reads 0.882, under the 0.9 aim.
     - medium
     - The form is not used. Its hold0 order also leaves z between hq's
       contacts in the p row.
     - The sweeps in thxor0_1, section Forms.
   * - 6
     - The forms of a wiring plan were checked only by simulation, so a form
       that lost a hold state or let both networks conduct could pass a
       sweep whose arcs never reach that state.
     - medium
     - ``python -m cellgen.network`` checks every input vector with the
       output held at 0 and at 1 against ``cells/functions.toml`` at switch
       level: the network that the statetable names conducts, the other does
       not, and VPWR never reaches VGND. ``make orders`` runs it on every
       schematic.
     - ``tests/test_network.py``: the committed cells and the three forms
       pass;
       thxor0_1 without XH1 and with XH0A on input C fail with the state
       named; a rail reached through the wrong kind of device fails; a
       missing file, a garbled line, a missing PININFO, entry or inverter
       cannot run.
   * - 7
     - The sweep picks the output pfet by the smallest spread of the tt
       ratios, which for the committed thxor0_1 is 0.72 um, while the cell
       notes choose the widest pfet that keeps every tt ratio at 0.9 or more
       (0.66 um).
     - low
     - None yet. Each cell's notes state the rule they use and give the
       sweep's full table.
     - The sweep tables in thxor0_1, sections Simulated sizing and Forms.
