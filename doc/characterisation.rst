Characterisation
================

``python -m cellgen.characterise CELL ...`` writes the Liberty of the library
at every corner of the specification, ``build/lib/igneous_ncl__CORNER.lib``,
from ngspice runs on the netlist that sign-off extracts
(``build/extracted/CELL.spice``, from ``signoff extract signoff/ncl.toml
CELL``). ``make lib`` runs it for every drawn cell. The committed copies in
``lib/`` are held to the rebuilt ones by sign-off's rebuilt check, which allows
1 percent or 0.5 ps. Liberty is generated and must not be edited by hand.

Sessions
--------

Each cell and corner is one ngspice session in its own folder under
``build/char/``, with one thread. The sessions run side by side, as many at
once as the process may use cores, and the characteriser prints their count.
A session includes the corner's model files one by one, as sign-off's decks
do, because reading the whole model library through ``.lib`` takes about 9 s
in every process. Inside ``.control`` the session takes the arcs one after
another and loops over the seven input transitions and the seven loads with
``alter``. The maximum time step is 10 ps.

The index grid is that of the kit's a22o_1 (transition 0.01 to 1.5 ns, load
0.0005 to 0.1593 pF), read from the kit's typical Liberty. It holds the
balance point, 0.1224740 ns and 0.0089250 pF, as its fourth point on both
axes.

Stimulus
--------

The arcs are those of the cell's function in ``cells/functions.toml``
(th22_1, section Balance rule). Every arc starts from the DC operating point of
its initial input vector: the switching input at its level before the edge and
each side input at its level during the edge. A threshold gate that holds has
two such points, so a ``.nodeset`` on X picks the held one (0 V before a rise,
the supply before a fall). The floating nodes of a series stack drift while
the gate holds, and NCL gates hold DATA for as long as the handshake takes,
so the published figure is the one after a long hold. For th24comp_1's fall
through A at tt (schematic, balance point) a DC start gives 318.7 ps, a 6 ns
hold 308.9 ps and a 0.7 ns hold 299.4 ps (Design Review, cases 18 and 22).

The switching input is a straight ramp from rail to rail that starts at 1 ns
and lasts the transition over 0.6. VPWR and VPB are at the corner's supply,
VGND and VNB at 0 V, and the load is a capacitor on X. A run lasts until
2 ns plus 100 kohm times the load after the end of the ramp, and it counts
only if X has settled by then: X must end within 1e-4 of the supply from its
rail, so that less than 1e-4 of the load's C V is still to come, and the
supply's charge over the last tenth of the run after the ramp, less the
leakage, must stand for less than 1 percent of the edge's energy.

Before its transients, each arc solves the DC point of its state before the
edge and of its state after it (the inputs at their levels before and after
the edge, X held at the matching rail), at the transients' own gmin. These
two supply currents are the arc's leakage.

Measurements
------------

All thresholds are those of the Liberty header: delays from input to output at
50 percent, transitions from 20 to 80 percent of the supply.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay, transition
     - every arc at every grid point; each table takes, point by point, the
       slowest side state in which its edge occurs
   * - energy
     - the supply's charge from the start of the edge to the end of the
       settled run times the supply, less the leakage (the current of the
       settled state before the edge until X crosses half the supply, and of
       the settled state after it from then on) and, for a rise, the load's
       C V\ :sup:`2`; written as rise_power and fall_power of the output,
       related to each input, and taken point by point from the side state
       that draws most
   * - pin capacitance
     - charge from the input's source over the swing, for a rise and a fall
       at the balance transition, with the other inputs in the state with
       the fewest of them high in which the swing leaves X at its held level
       (for th22_1, the other input low and X low)
   * - leakage
     - the supply's power at the DC point of every input vector and, where
       the gate holds, of both held levels (``when`` names X there); the
       cell's figure is their mean

The leakage points are solved with gmin at 1e-15 S. At the default 1e-12 S the
conductances that ngspice adds to every node draw several times the cell's
own leakage (th22_1 at tt: 12.5 pW against 2.7 pW with every input low).

A result that is missing, a measure that fails, an ngspice error, an output
that does not sit at its held level before the edge, a run that has not
settled by its end, a settled state whose X is not at its rail, or an input
capacitance measured while X moved stops the characterisation with the cell,
arc and grid point named.

Liberty
-------

The Liberty follows the kit's units and thresholds (ns, pF, V, nW; 50 percent
delay, 20 to 80 percent slew). A threshold gate is modelled with a
``statetable`` on an internal node IQ, declared
``pin ("IQ") { direction : "internal"; internal_node : "IQ"; }``, and the
output's function is IQ. Each input has one timing group without ``when``
that holds cell_rise, cell_fall, rise_transition and fall_transition, and one
internal_power group on the output. The pg_pins are VGND (primary_ground),
VPWR (primary_power), VNB (pwell) and VPB (nwell), each named by the well it
ties. The area is the LEF's.

th22_1
------

Figures at the balance point, from ``make lib`` (``python -m
cellgen.characterise th22_1``) on the extracted netlist. Energies are fJ, pin
capacitances fF and leakage pW.

============  =====  =========  =========  ==========  ==========  ===========  ===========  ======  ======
Corner        Input  Rise (ps)  Fall (ps)  Slew r (ps) Slew f (ps) Energy r     Energy f     Cap r   Cap f
============  =====  =========  =========  ==========  ==========  ===========  ===========  ======  ======
tt_025C_1v80  A      226.5      251.7      131.4       70.4        10.67        24.64        3.638   3.617
tt_025C_1v80  B      233.4      238.9      131.3       70.7        12.69        22.65        3.156   3.188
ss_100C_1v60  A      354.4      364.2      185.5       106.3       8.86         19.62        3.560   3.537
ss_100C_1v60  B      358.2      343.2      185.6       106.4       10.47        18.17        3.106   3.134
============  =====  =========  =========  ==========  ==========  ===========  ===========  ======  ======

The rise over fall at the balance point is 0.900 (A) and 0.977 (B) at tt and
0.973 and 1.044 at ss. The balance bench gives 0.900, 0.976, 0.973 and 1.044
on the same netlist (Benches, section Balance). Leakage is 2.73 to 6.97 pW at
tt and 6.50 to 12.69 pW at ss, highest where X is held high with one input
high.

Against sign-off's own simulation
---------------------------------

Sign-off's arcs check simulates each table again at sampled grid points, with
its own stimulus: the input vector is applied and held for a time before the
edge (``step_ns``), not solved at DC. Before the full characterisation one
arc was compared. For th22_1's fall through A at tt, at 0.6507 ns and
3.415 fF, the table gives 401.9 ps and sign-off's run 398.8 ps, 0.8 percent
apart, inside its 5 percent. With ``step_ns = 20`` sign-off gives 400.0 ps,
so its hold time governs the drift that the DC start removes. For th22_1,
whose stacks are two high, the default hold is close enough, and the
configuration sets no ``step_ns``.

Energy against settled runs
---------------------------

Sign-off re-simulates each pin's rise plus fall energy at one grid point and
holds it to a factor of 1.35 of rise_power plus fall_power. ``python -m
cellgen.energy CELL ...`` holds every grid point to the same factor. It reads
the committed Liberty with liberty-parser and runs each arc at each point with
the Liberty's stimulus, but each run lasts 2 ns plus 150 kohm times the load
after the ramp. It uses the characteriser's deck blocks, settling rules and
energy function, so it tests the run length and the tables that reach the
Liberty, not the energy formula; that formula is held to hand calculations of
a rise, a fall and the leakage split in ``tests/test_characterise.py`` (a
rise and a fall also through the bench's reading in ``tests/test_energy.py``),
and to sign-off's own point. A pin's figure at a
point is its largest rise plus its largest fall over the side states. The
command prints the worst point of each cell, pin and corner and every point
past the factor. It exits 1 when a point is past the factor, and 2 when it cannot decide: a missing or unreadable Liberty, a
missing table or pin, a table off the grid, an unsettled run or an ngspice
failure. ``tests/test_energy.py`` runs it on th22_1 at both corners.

On the committed Liberty, ``python -m cellgen.energy th22_1`` (8-core
machine, 24.7 s) gives 196 points, none past the factor. The worst ratio is
1.001 at both corners, at 0.01 ns and 0.1593 pF for both pins. For example,
pin A at ss is re-simulated at 30.366 fJ, against 30.351 fJ in the tables.
Sign-off's own point (``make signoff``, arcs check, 10 ps and 0.5 fF) gives
35.02 fJ against 35.07 fJ in the tables for B at tt, and 27.71 against
27.91 fJ for A at ss.

Time step
---------

A test runs th22_1 at tt at the balance point with the 10 ps maximum step and
with 1 ps. The delays agree within 0.5 ps. The fall transitions do not: at
the balance point the fall through B reads 70.68 ps at 10 ps and 70.14 ps at
1 ps, 0.54 ps apart. Tighter tolerances (reltol 1e-4, trtol 1) do not move
it, because ngspice already takes the maximum step across the fast fall and
the measure interpolates linearly between those points. The case stands in
the tests as an expected failure and in the pending list.

Stage time
----------

th22_1 at both corners is two sessions. ``make lib`` took 17.2 s on an
8-core machine (sessions of 15.5 and 17.2 s) and 18.4 s under ``taskset -c
0,1`` (18.0 and 18.3 s). In two runs of ``.ci/run`` on clean clones of
commit 4733454, each held to 2 cores, the lib stage took 23 and 22 s.
