th22_1
======

th22_1 is the static NCL TH22 gate (a C-element) with the kit's _1 output
drive. X rises when A and B are both high, falls when both are low, and holds
its value otherwise. The topology is the static one of Multi Objective Analysis
of NCL Threshold Gates with Return To Zero Protocols, section III. An internal
node z is set low by a series nfet stack, reset high by a series pfet stack,
and held by two feedback networks gated by X. The output inverter drives X from
z.

Circuit
-------

The nfets are sky130_fd_pr__nfet_01v8 and the pfets are
sky130_fd_pr__pfet_01v8_hvt, as in the cells of sky130_fd_sc_hd, all at
L = 0.15 um. The B device of each stack is placed at z and the A device at the
rail, as in the netlist. Widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 12 36

   * - Network
     - Function
     - Device
     - Width
     - Connection
   * - set
     - pulls z low when A and B are high
     - XSETB
     - 0.42
     - nfet, gate B, z to sn
   * -
     -
     - XSETA
     - 0.42
     - nfet, gate A, sn to VGND
   * - reset
     - pulls z high when A and B are low
     - XRSTB
     - 1.00
     - pfet, gate B, z to rp
   * -
     -
     - XRSTA
     - 1.00
     - pfet, gate A, rp to VPWR
   * - hold1
     - keeps z low while X is high and A or B is high
     - XH1
     - 0.42
     - nfet, gate X, z to hn
   * -
     -
     - XH1A, XH1B
     - 0.42
     - nfets, gates A and B, hn to VGND in parallel
   * - hold0
     - keeps z high while X is low and A or B is low
     - XH0
     - 0.42
     - pfet, gate X, z to hp
   * -
     -
     - XH0A, XH0B
     - 0.42
     - pfets, gates A and B, hp to VPWR in parallel
   * - output
     - X = not z
     - XOUTN, XOUTP
     - 0.65, 1.00
     - the kit's _1 inverter

The hold devices and the output inverter are fixed. Only the set and reset
stacks are sized. No device is folded, because every nfet is at most 0.65 um
and every pfet at most 1.00 um wide.

The cell was first sized with standard-Vt pfets and drawn without hvtp, and
that layout failed hvtp.1 and hvtp.2 where kit cells in mirrored rows met it.
The pfets are now hvt, and the template draws the kit's hvtp band from
y = 1.25 to 2.72 across the full width (Design Review, section Third round:
hvt pfets and the kit's hvtp and npc bands).

The area of th22_1 is the figure th22_1.area_um2 of
``signoff run signoff/ncl.toml --only lvs``. The size of maj3_1 is the SIZE
line of its macro in the kit's LEF.

=========================  =====  ==========  ===========  ==========
Cell                       Sites  Width (um)  Height (um)  Area (um2)
=========================  =====  ==========  ===========  ==========
th22_1                     8      3.68        2.72         10.01
sky130_fd_sc_hd__maj3_1    8      3.68        2.72         10.01
=========================  =====  ==========  ===========  ==========

Layout
------

The transistor order comes from ``cellgen/order.py`` (file
``cells/th22/th22_1.order``). Both rows are unbroken and every column carries
one gate net in both rows. Among such orders the model takes the one with the
least span of the internal nets, counted in half columns (node k at 2k, the
gate of slot s at 2s + 1) from each net's leftmost terminal to its rightmost.

====  ======  =====================  ==========  ========================
Slot  Gate    n row                  p row       Nodes, left to right
====  ======  =====================  ==========  ========================
0     A       XH1A                   XH0A        hn, VGND / hp, VPWR
1     B       XH1B                   XH0B        VGND, hn / VPWR, hp
2     X       XH1                    XH0         hn, z / hp, z
3     B       XSETB                  XRSTB       z, sn / z, rp
4     A       XSETA                  XRSTA       sn, VGND / rp, VPWR
5     z       XOUTN                  XOUTP       VGND, X / VPWR, X
====  ======  =====================  ==========  ========================

The total span is 32 half columns (A 8, B 4, X 7, z 5, hn 4, hp 4, sn and rp
0), or 28 in each row on its own. The order drawn before the span objective
had 44 (36 a row).

The wiring is on li1 except for one met1 strap. The hold nodes hn and hp are
strapped just inside the diffusion, over the supply contacts between them,
whose li1 ends flush with the cut. Both halves of z run from node 3 to the
output gate, where one li1 column joins them over the output devices and
contacts the gate. A and B run through the gap that z leaves at node 3 to
the set gates. X must reach the hold gates at slot 2, outside the loop that z
closes, so it crosses z on met1, from the hold-gate contact to the output
drain along the 0.85 um track. Only that track is lost to the router, and the
strap is OBS in the LEF, because the template moves met1 of signal nets out of
the pins.

The free tracks and the met1 between the rails are printed by ``make cells``
for our cells and by
``python -m cellgen.tracks --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds``
with the kit's cell names. A track is free when a 0.14 um wire along it, across
the whole cell, keeps 0.14 um from every met1 shape. ``make cells`` fails a
cell that leaves fewer than four free.

=========================  ===========  ==============================  ===========
Cell                       Free tracks  Free at y (um)                  Inner met1
                                                                        (um2)
=========================  ===========  ==============================  ===========
th22_1                     5 of 6       0.51, 1.19, 1.53, 1.87, 2.21    0.496
th22_1, earlier layout     1 of 6       1.87                            1.769
sky130_fd_sc_hd__maj3_1    6 of 6       all                             0.000
sky130_fd_sc_hd__a22o_1    6 of 6       all                             0.000
sky130_fd_sc_hd__o22a_1    6 of 6       all                             0.000
sky130_fd_sc_hd__xor2_1    6 of 6       all                             0.000
sky130_fd_sc_hd__dfxtp_1   4 of 6       0.51, 0.85, 1.19, 2.21          1.271
=========================  ===========  ==============================  ===========

The earlier layout carried hn, hp, z and X on four met1 straps. Its row is
from ``make cells`` at the commit that added the measurement, before the
redraw.

Balance rule
------------

The cell has four arcs. The rise through A starts with A low, B high and X
low, the fall through A with A high, B low and X high, and then A switches.
The B arcs are the same with the inputs exchanged. The ratio of an input is
its rise delay over its fall delay.

The sweep derives these arcs from the cell's entry in ``cells/functions.toml``
(threshold ``A B``). Every side state in which one input alone switches X
gives an arc, so a wider set function such as AB + CD gives three rise arcs
per input, and the ratio then takes the slowest rise over the slowest fall.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Supply
     - Ratio band
     - Sign-off limit
   * - tt_025C_1v80 (tt, 25 C)
     - 1.80 V
     - 0.8 to 1.25
     - balance_target
   * - ss_100C_1v60 (ss, 100 C)
     - 1.60 V
     - 1/1.5 to 1.5
     - balance

Delays are taken at an input transition of 0.1224740 ns (20 to 80 percent of a
straight ramp, so the full ramp lasts 0.204 ns) and a load of 8.925 fF, both
from the balance section of the site description. Delay is measured from input
50 percent to output 50 percent and slew from 20 to 80 percent. The load is a
plain capacitor on X, VNB and VGND are at 0 V, and VPB and VPWR are at the
corner's supply. The aim is a ratio near 1.0 at tt with ss inside its band.

Each arc starts from the DC operating point of its initial vector, in which the
switching input is at its level before the edge and every other input at its
level during the edge. A threshold gate holds in that vector, so it has two
operating points, and the sweep takes the held one, with X low before a rise
and high before a fall. The DC start is used because the floating nodes of a
series stack drift while the gate holds, and a delay taken soon after the
inputs settle depends on how long the gate has held. An NCL gate holds DATA
for as long as its handshake takes, so the settled figure is the one given.
The drift is largest in a four-high stack, and it is slow. The fall of
th24comp_1 through A at tt takes 316.5 ps from DC, 315.0 ps after a hold of
1 us, 306.7 ps after 6 ns and 297.2 ps after 0.7 ns.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80``, alone and with ``--hold-ns 1000``, ``--hold-ns 6`` or ``--hold-ns 0.7``

Hand sizing
-----------

Switch figures
~~~~~~~~~~~~~~

The effective resistance of each device type was measured on a single 1 um
device whose gate is driven by the balance ramp. R is the 50 percent delay
difference between loads of 10 and 20 fF, divided by ln 2 times 10 fF, and t0
is the delay extrapolated to zero load. Cg is the gate charge over a full swing
with drain and source at the rail, and Cd is the drain charge of an off device,
both divided by the supply. The schematic carries no drain area, so Cd holds
only overlap and fringe capacitance.

Command: ``python -m cellgen.sweep --switch-figures --corner tt_025C_1v80 --corner ss_100C_1v60``

============  =============  ===========  =======  ==========  ==========
Corner        Model          R (kohm.um)  t0 (ps)  Cg (fF/um)  Cd (fF/um)
============  =============  ===========  =======  ==========  ==========
tt_025C_1v80  nfet_01v8      3.88         34.7     1.258       0.396
tt_025C_1v80  pfet_01v8_hvt  10.60        62.9     1.004       0.255
ss_100C_1v60  nfet_01v8      4.57         53.6     1.212       0.416
ss_100C_1v60  pfet_01v8_hvt  14.69        69.2     0.991       0.270
============  =============  ===========  =======  ==========  ==========

Elmore model
~~~~~~~~~~~~

The capacitances are summed from the widths. z carries the inverter gates and
the drains of the devices at z. X carries the load, the inverter drains and the
gates of XH1 and XH0. The inner nodes carry two drains each. ::

   C_z  = Cg_n * 0.65 + Cg_p * 1.00 + Cd_n * (w_XSETB + 0.42) + Cd_p * (w_XRSTB + 0.42)
   C_X  = 8.925 fF + Cd_n * 0.65 + Cd_p * 1.00 + (Cg_n + Cg_p) * 0.42
   C_sn = Cd_n * (w_XSETA + w_XSETB)
   C_rp = Cd_p * (w_XRSTA + w_XRSTB)

An arc through B switches the device at z after the inner node was already
brought to the rail through the A device, so only C_z is moved. An arc through
A switches the device at the rail and also moves the inner node. For z falling
(X rising) ::

   t_z(B) = ln2 * (R_n / w_XSETB + R_n / w_XSETA) * C_z
   t_z(A) = ln2 * (R_n / w_XSETA * (C_z + C_sn) + R_n / w_XSETB * C_z)
   t_X    = ln2 * R_p / 1.00 * C_X

and likewise with the reset pfets, C_rp and t_X = ln2 * R_n / 0.65 * C_X for z
rising (X falling). The delay of an edge is t_z + t_X.

The figures below are worked by hand from the switch figures above. With the
set nfets at their largest unfolded width of 0.65 um, the model comes closest
to a ratio of 1.0 at tt with reset pfets of 0.70 um.

========  ====  =====  =====
Quantity  Unit  tt     ss
========  ====  =====  =====
C_z       fF    2.53   2.53
C_X       fF    10.39  10.39
C_sn      fF    0.51   0.54
C_rp      fF    0.36   0.38
========  ====  =====  =====

=====  ======  ===========  ===========  ===========  ===========  =====
Input  Corner  z fall (ps)  X rise (ps)  z rise (ps)  X fall (ps)  Ratio
=====  ======  ===========  ===========  ===========  ===========  =====
A      tt      23.1         76.3         56.9         43.0         0.995
B      tt      20.9         76.3         53.1         43.0         1.012
A      ss      27.3         105.8        79.0         50.6         1.026
B      ss      24.6         105.8        73.5         50.6         1.051
=====  ======  ===========  ===========  ===========  ===========  =====

The rise delay is z fall plus X rise, and the fall delay is z rise plus X fall
(for example 99.4 ps and 99.9 ps for A at tt).

Simulated sizing
----------------

Every figure in this section comes from ngspice through the sweep tool on the
schematic in ``cells/th22/th22_1.cdl``. Each row of a grid table is one width
point, and the ratio columns give rise over fall for each input and corner.

Hand point
~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.65,XSETB=0.65,XRSTA=0.7,XRSTB=0.7 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  157.7      226.7      0.696  out   53.4            148.1
B->X   tt_025C_1v80  162.5      225.8      0.720  out   57.9            147.1
A->X   ss_100C_1v60  226.3      324.6      0.697  in    78.3            199.5
B->X   ss_100C_1v60  231.9      323.1      0.718  in    84.2            197.8
=====  ============  =========  =========  =====  ====  ==============  ==============

The hand point misses the tt band. Both edges come later than the model says,
the rising output by 58 to 65 ps and the falling output by 127 to 130 ps. The
last two columns give the delay from the input at 50 percent to z at 50 percent
within the rise arc and the fall arc.

The z node carries about 2.5 fF, so the first stage settles within the
0.204 ns input ramp and its delay is set by how far the input must swing
before the stack conducts, not by its RC product. The hvt pfets reach that
point later in the ramp than the nfets (t0 is 63 ps for the hvt pfet against
35 ps for the nfet at tt), so z rises about 148 ps after the input while the
model allows 53 to 57 ps. The Elmore model therefore places every tt ratio
0.29 to 0.41 too high, and its sizing errs towards reset pfets that are too
narrow. The trends agree, and narrower set nfets or wider reset pfets raise
the ratio in both.

Grid
~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XSETA=0.42,0.46,0.50,0.55 --grid XSETB=0.42,0.46,0.50,0.55 --grid XRSTA=0.8,0.9,1.0 --grid XRSTB=0.8,0.9,1.0``

The grid has 144 points, none of them folded, and 136 of them meet both bands.
The other eight have XSETA at 0.50 or 0.55 um and XRSTA at 0.80 um, and their
A ratio at tt falls below 0.8. The rows below are the points with equal widths in each
stack.

=====  =====  =====  =====  =====  =====  =====  =====  =======
XSETA  XSETB  XRSTA  XRSTB  tt A   tt B   ss A   ss B   In band
=====  =====  =====  =====  =====  =====  =====  =====  =======
0.42   0.42   0.80   0.80   0.837  0.910  0.893  0.960  yes
0.42   0.42   0.90   0.90   0.879  0.965  0.945  1.027  yes
0.42   0.42   1.00   1.00   0.915  1.014  0.991  1.088  yes
0.46   0.46   0.80   0.80   0.816  0.881  0.853  0.913  yes
0.46   0.46   0.90   0.90   0.857  0.934  0.904  0.977  yes
0.46   0.46   1.00   1.00   0.892  0.982  0.947  1.034  yes
0.50   0.50   0.80   0.80   0.799  0.857  0.824  0.876  no
0.50   0.50   0.90   0.90   0.839  0.909  0.872  0.938  yes
0.50   0.50   1.00   1.00   0.874  0.956  0.914  0.993  yes
0.55   0.55   0.80   0.80   0.783  0.833  0.795  0.840  no
0.55   0.55   0.90   0.90   0.823  0.884  0.842  0.899  yes
0.55   0.55   1.00   1.00   0.856  0.929  0.882  0.951  yes
=====  =====  =====  =====  =====  =====  =====  =====  =======

The A arc is the limit. Its tt ratio never exceeds 0.915 on the grid, and it
reaches that value only with the set nfets at the 0.42 um minimum and the
reset pfets at the 1.00 um unfolded maximum. The B arc runs 0.03 to 0.11 above
the A arc at tt, and the ss ratios lie 0.01 to 0.08 above the tt ratios. The
highest ss ratio on the grid is 1.088.

The tool keeps the points that meet both bands, prefers unfolded points, then
takes the smallest largest deviation of a tt ratio from 1.0 (as the magnitude
of its logarithm, to four places), then the smallest total width. It chooses
XSETA = XSETB = 0.42 um and XRSTA = XRSTB = 1.00 um, and these widths are in
the netlist. A higher A ratio would need a folded XRSTA.

Chosen point
~~~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  177.5      193.9      0.915  in    67.7            123.9
B->X   tt_025C_1v80  189.3      186.7      1.014  in    79.7            116.8
A->X   ss_100C_1v60  267.8      271.0      0.988  in    106.1           161.6
B->X   ss_100C_1v60  280.9      259.0      1.085  in    118.6           149.5
=====  ============  =========  =========  =====  ====  ==============  ==============

The Elmore model gives 1.322 (A) and 1.358 (B) at tt and 1.364 and 1.412 at ss
for the same widths, for the reason given under the hand point.

Narrow set nfets cost speed. With the set nfets at 0.65 um and the reset pfets
at 1.00 um the tt ratios are 0.809 (A) and 0.864 (B), and the mean of rise and
fall delay at tt is 177 ps for A and 179 ps for B, against 186 ps and 188 ps
at the chosen point.

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.65,XSETB=0.65,XRSTA=1.0,XRSTB=1.0``

Extracted netlist
-----------------

The chosen point is also simulated on the netlist that sign-off extracts from
the layout. That netlist has no ``*.PININFO`` line, so the output is named
with ``--output X`` and A and B are taken as the inputs. The schematic column
repeats the ratio of the chosen-point table.

Commands: ``signoff extract signoff/ncl.toml th22_1``, then
``python -m cellgen.sweep build/extracted/th22_1.spice --output X --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  ==========  ==========  =========  ====
Arc    Corner        Schematic  Extracted   Extracted   Extracted  Band
                     ratio      rise (ps)   fall (ps)   ratio
=====  ============  =========  ==========  ==========  =========  ====
A->X   tt_025C_1v80  0.915      226.4       251.6       0.900      in
B->X   tt_025C_1v80  1.014      233.3       238.9       0.976      in
A->X   ss_100C_1v60  0.988      354.3       364.1       0.973      in
B->X   ss_100C_1v60  1.085      358.2       343.2       1.044      in
=====  ============  =========  ==========  ==========  =========  ====

The extracted ratios are 0.015 to 0.041 lower than the schematic ones, because
the extracted netlist carries the junction capacitance of every source and
drain and the wiring capacitance between nets, which the schematic lacks. The
rise delays grow by 23 to 32 percent and the fall delays by 28 to 34 percent
over the schematic. The added charge on z slows its rise through the hvt reset
stack most. At tt, z rises 38 ps later in the fall arc of A than on the
schematic but falls only 23 ps later in its rise arc.

The earlier layout, with its four met1 straps, gave extracted ratios of 0.891
(A) and 0.958 (B) at tt and 0.968 and 1.026 at ss in a run of the same commands
before the redraw, when each arc started 0.7 ns after its side input moved.
With that start (``--hold-ns 0.7``) the current layout reads 0.907, 0.977,
0.983 and 1.046, and the delays of the earlier layout were 0.5 to 5 percent
longer.

Models
------

The Liberty files under ``lib/`` are written by ``python -m cellgen.characterise``
at tt_025C_1v80 and ss_100C_1v60. The hold is described by a statetable on the
internal node IQ, which is declared as a pin of direction internal, and X has
the function IQ. The table sets IQ when A and B are high, clears it when both
are low and leaves it unchanged otherwise. Each bias pin is typed by the well
it ties (VPB nwell, VNB pwell), as in the kit's Liberty under ``$PDK_ROOT``.
The copy of that Liberty in the ORFS sky130hd platform gives every cell the
reverse pair, and OpenSTA, both Yosys reads of the ORFS synthesis and the
sign-off liberty check accept our typing without a message on the bias pins.

The Verilog model ``cells/th22/th22_1.v`` keeps X in a reg that follows the
same table and starts at 0, the power-up state that Liberty takes for a
statetable. Its specify block holds one path from each input, with the tt
cell_rise and cell_fall at the balance point (0.1225 ns, 8.9 fF) rounded to
the picosecond. ``tests/test_verilog_specify.py`` holds each delay to the
committed tt Liberty within half a unit of its last printed digit.

====  =========  =========
Path  Rise (ns)  Fall (ns)
====  =========  =========
A=>X  0.226      0.252
B=>X  0.233      0.239
====  =========  =========

OpenSTA 3.1 reads both files without a message. The first Yosys read of ORFS
(``-lib``) imports th22_1 as a black box. The second (``-wb
-ignore_miss_func``) prints ``Ignoring cell th22_1 with missing function on
output IQ.`` and imports no cell, because Yosys has no statetable support and
treats the internal pin as an output without a function. The black box of the
first read remains, so a structural netlist keeps every th22_1 instance through
``hierarchy``, ``check`` and ``synth``. The kit's clock gates (dlclkp and
sdlclkp) draw the same line. No other form of the Liberty avoids it without a
worse effect. With only internal_node and state_function on X the line names X
instead. Without the IQ pin the second read stops with ``Can't resolve wire name
IQ``. A function on IQ that reads IQ gives a clean read but leaves a loop in the
white box, whose output the ``cellmatch -derive_luts`` step of ORFS cannot
evaluate. A latch group draws the OpenSTA warning ``no latch enable found`` for
each input. ``tests/test_liberty_reads.py`` lists the line as a known message.

Commands: ``python -m pytest tests/test_liberty_reads.py tests/test_verilog_specify.py``,
``signoff run signoff/ncl.toml --only liberty,logic``

Sweep tool
----------

``cellgen/sweep.py`` writes one deck per corner into its own folder under
``build/sweep/`` and runs ngspice there in batch mode with one thread. The
model header is the body of the corner's ``.lib`` section of the kit's combined
model library under ``$PDK_ROOT``, with each include made absolute. It is read
at run time, because the same section read through ``.lib`` takes several
seconds to load. A ``.spiceinit`` in the run folder selects the hsa
compatibility mode the combined models need.

The pins come from the ``*.PININFO`` line of the netlist. A netlist without
one, such as an extracted netlist, needs ``--output``, and every other port
except VGND, VNB, VPB and VPWR is then an input. The switch figures measure
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt unless
``--nfet-model`` or ``--pfet-model`` names another model.

The control block loops over the width points with ``alterparam`` and
``reset`` and over the arcs with ``alter`` on the input sources, so one
ngspice process serves a corner and both corners run side by side. Each arc is
one transient with a maximum step of 5 ps. The sources hold the initial vector
from 0 s, and the switching input moves at 0.8 ns. A ``.nodeset`` on X at the
parameter ``held_level`` selects the held one of the two operating points. The
rise arcs of a width point run first with ``held_level`` at 0 V and the fall
arcs then at the supply, because each change of the parameter needs a
``reset``. X must stay on its held side of 50 percent from 0 s to the edge,
which also shows that the nodeset took. A failed measure, a transient that
stops early, X off its held level or an ngspice error stops the sweep with the
cell, corner, width point and arc named. The chosen point takes under a second
at both corners, and the 144-point grid took 56 s.

With ``--hold-ns T`` an arc starts instead from its start vector, which sets
X. The side inputs move 0.1 ns into the transient and the switching input T
later, so the drift of a holding gate can be measured. ``--hold-ns 0.7`` gives
the stimulus of the sweep before it started from DC. Doubling both the time
before the edge and the run after it moves no settled delay of thxor0_1 or
th24comp_1 at tt by more than 0.5 ps (``tests/test_sweep.py``).

A swept width is passed to the device as a parameter, while the netlist gives
it as a literal. For a pfet of exactly 1.00 um, which lies on a model bin edge,
the two can fall into neighbouring bins. The tt figures agree, but at ss the
grid row of the chosen widths reads 0.003 above the chosen-point table
(0.991 against 0.988 for A and 1.088 against 1.085 for B).
