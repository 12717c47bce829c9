thxor0_1
========

thxor0_1 is the static NCL THxor0 gate with the kit's _1 output drive. X
rises when A and B, or C and D, are high, falls when every input is low, and
holds its value otherwise. In the dual-rail XOR stage of the routed block, two
of them form the rails of each bit. The topology is that of th22_1 (Multi
Objective Analysis of NCL Threshold Gates with Return To Zero Protocols,
section III), with an internal node z, a set and a reset network, two hold
networks gated by X and an output inverter.

The schematic and the transistor order are committed. The layout is not drawn
yet, for the reason given under Layout.

Circuit
-------

All devices are at L = 0.15 um, nfets sky130_fd_pr__nfet_01v8 and pfets
sky130_fd_pr__pfet_01v8_hvt. Widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 10 30

   * - Network
     - Function
     - Devices
     - Width
     - Connection
   * - set
     - pulls z low on AB + CD
     - XSETB, XSETA
     - 0.42
     - nfets in series, B at z, A at VGND
   * -
     -
     - XSETD, XSETC
     - 0.42
     - nfets in series, D at z, C at VGND
   * - reset
     - pulls z high when every input is low
     - XRSTC, XRSTD, XRSTB, XRSTA
     - 1.00
     - pfets in series from VPWR to z, in that order
   * - hold1
     - keeps z low while X is high and any input is high
     - XH1A to XH1D
     - 0.42
     - nfets in parallel from z to hn
   * -
     -
     - XH1
     - 0.42
     - nfet, gate X, hn to VGND
   * - hold0
     - keeps z high while X is low and AB + CD is low
     - XH0
     - 0.42
     - pfet, gate X, z to hp
   * -
     -
     - XH0A, XH0B
     - 0.42
     - pfets in parallel from hp to hq
   * -
     -
     - XH0C, XH0D
     - 0.42
     - pfets in parallel from hq to VPWR
   * - output
     - X = not z
     - XOUTN, XOUTP
     - 0.65, 0.66
     - inverter, pfet narrowed from the kit's 1.00

The hold1 inputs sit at z and its X device at VGND. With the X device at z
instead, it joins hn to z while the reset stack charges z, because X is still
high then, and the reset stack must charge hn as well.

Balance
-------

The arcs, the ratio bands and the measurement follow th22_1 (th22_1, section
Balance rule). AB + CD gives each input three rising side states (for A: B
high, with C and D not both high) and one falling side state, in which the
input alone is high. The sweep takes the slowest side state of each edge.

Hand figures
~~~~~~~~~~~~

The switch figures are those of th22_1 (th22_1, section Hand sizing). z
carries the inverter gates and six nfet and two pfet drains, X the load, the
inverter drains and the gates of XH1 and XH0, and each reset node two 1.00 um
drains. ::

   C_z  = Cg_n * 0.65 + Cg_p * 0.66 + Cd_n * 6 * 0.42 + Cd_p * (1.00 + 0.42)
   C_X  = 8.925 fF + Cd_n * 0.65 + Cd_p * 0.66 + (Cg_n + Cg_p) * 0.42
   C_r  = Cd_p * 2 * 1.00
   C_s  = Cd_n * 2 * 0.42

For z falling, the input at z moves z alone and the input at VGND also its
stack node. For z rising, the input at stack position k (1 at VPWR, 4 at z)
turns on last, so the nodes below it are still low and every resistor above a
node charges it. ::

   t_z(B, D)  = ln2 * 2 * R_n / 0.42 * C_z
   t_z(A, C)  = ln2 * R_n / 0.42 * (2 * C_z + C_s)
   t_z(k)     = ln2 * R_p / 1.00 * (m_k * C_r + 4 * C_z), m = 6, 5, 3, 0 for k = 1 to 4
   t_X(rise)  = ln2 * R_p / 0.66 * C_X,  t_X(fall) = ln2 * R_n / 0.65 * C_X

The reset order from VPWR is C, D, B, A, so C is at k = 1 and A at k = 4. At
tt C_z is 2.84 fF, C_X 10.30 fF, C_r 0.51 fF and C_s 0.33 fF.

=====  ======  ===========  ===========  ===========  ===========  =====
Input  Corner  z fall (ps)  X rise (ps)  z rise (ps)  X fall (ps)  Ratio
=====  ======  ===========  ===========  ===========  ===========  =====
A      tt      38.5         114.7        83.5         42.6         1.215
B      tt      36.4         114.7        94.7         42.6         1.100
C      tt      38.5         114.7        106.0        42.6         1.031
D      tt      36.4         114.7        102.2        42.6         1.043
A      ss      46.0         158.9        117.0        50.2         1.225
B      ss      43.3         158.9        133.5        50.2         1.101
C      ss      46.0         158.9        150.0        50.2         1.023
D      ss      43.3         158.9        144.5        50.2         1.039
=====  ======  ===========  ===========  ===========  ===========  =====

Both the model and ngspice give A, the input at z in the reset stack, the
highest ratio and C, the input at VPWR, the lowest, but they order B and D
differently. The model reads 0.03 to 0.17 high at tt and gives both delays at
about half of the simulated ones, for the reason found on th22_1: z settles
inside the 0.204 ns input ramp.

Simulated sizing
~~~~~~~~~~~~~~~~

Every figure here comes from ngspice through the sweep tool on the schematic
in ``cells/thxor0/thxor0_1.cdl``, with every arc started from DC (th22_1,
section Balance rule). The set nfets stay at 0.42 um and the reset pfets at
the unfolded maximum of 1.00 um, and the output pfet is swept.

Command: ``python -m cellgen.sweep cells/thxor0/thxor0_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XOUTP=0.57:0.75:0.03``

=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
XOUTP  tt A   tt B   tt C   tt D   ss A   ss B   ss C   ss D   In band
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
0.57   1.302  1.015  0.983  1.039  1.390  1.054  1.041  1.084  no
0.60   1.260  0.983  0.954  1.009  1.340  1.016  1.008  1.050  no
0.63   1.222  0.954  0.928  0.982  1.296  0.984  0.979  1.020  yes
0.66   1.188  0.928  0.905  0.959  1.258  0.955  0.953  0.994  yes
0.69   1.157  0.905  0.884  0.937  1.224  0.930  0.931  0.971  yes
0.72   1.129  0.883  0.866  0.918  1.194  0.907  0.911  0.950  yes
0.75   1.104  0.864  0.848  0.900  1.166  0.887  0.892  0.932  yes
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======

The spread between the inputs is set by the reset stack, and the output pfet
moves every ratio together. 0.66 um is the widest output pfet that keeps every
tt ratio at 0.9 or more, the aim for a four-high reset stack, and the ratio of
C, the lowest, is 0.905 there. It drives the largest load that the bands and
the aim allow, and it is in the netlist. Against a start 0.7 ns after the side
inputs move, the DC start changes no tt ratio at 0.66 um by more than 0.017.

Command: ``python -m cellgen.sweep cells/thxor0/thxor0_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  266.9      224.7      1.188  in    85.8            132.5
B->X   tt_025C_1v80  260.3      280.5      0.928  in    78.1            187.8
C->X   tt_025C_1v80  282.5      312.1      0.905  in    103.3           219.4
D->X   tt_025C_1v80  296.0      308.8      0.959  in    116.4           216.0
A->X   ss_100C_1v60  418.6      332.7      1.258  in    134.2           180.1
B->X   ss_100C_1v60  402.6      421.5      0.955  in    116.3           268.4
C->X   ss_100C_1v60  445.5      467.3      0.953  in    164.8           314.4
D->X   ss_100C_1v60  461.8      464.5      0.994  in    181.0           311.4
=====  ============  =========  =========  =====  ====  ==============  ==============

The slowest arc is the fall through C at 312.1 ps at tt, with the fall through
D 3.3 ps behind. Rises through C and D are 16 to 36 ps slower than through A
and B.

Faster point
~~~~~~~~~~~~

Two fingers of 1.00 um at the two reset positions next to VPWR, with a wider
output pfet, shorten the slowest arc by 11 percent.

Command: ``python -m cellgen.sweep cells/thxor0/thxor0_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XRSTC=2.0,XRSTD=2.0 --grid XOUTP=0.66:0.90:0.06``

The tool chooses XOUTP = 0.90 um. Its slowest tt arc is the rise through D at
277.6 ps, and its ratios are 0.933 to 1.144 at tt and 0.995 to 1.243 at ss.
The folded pfets give the p row two more slots than the n row, which the
template does not draw, so the point is not taken.

Transistor order
----------------

``cellgen/order.py`` gives the order in ``cells/thxor0/thxor0_1.order``:
both rows unbroken, every column with one gate net in both rows, and a net
span of 82 half columns.

====  ====  ======  ======  ====================================
Slot  Gate  n row   p row   Nodes, left to right (n / p)
====  ====  ======  ======  ====================================
0     A     XH1A    XH0A    hn, z / hp, hq
1     B     XH1B    XH0B    z, hn / hq, hp
2     X     XH1     XH0     hn, VGND / hp, z
3     A     XSETA   XRSTA   VGND, sab / z, r3
4     B     XSETB   XRSTB   sab, z / r3, r2
5     D     XH1D    XRSTD   z, hn / r2, r1
6     C     XH1C    XRSTC   hn, z / r1, VPWR
7     D     XSETD   XH0D    z, scd / VPWR, hq
8     C     XSETC   XH0C    scd, VGND / hq, VPWR
9     z     XOUTN   XOUTP   VGND, X / VPWR, X
====  ====  ======  ======  ====================================

A row of N devices whose diffusion graph has K nets of odd degree needs at
least K/2 - 1 breaks. In the n row only hn (five devices) and X (one) have odd
degree, and in the p row only hp (three) and X, so K = 2 in both rows and the
bound is 0 breaks. The order reaches it in both rows.

Layout
------

The cell is not drawn. No wiring of any form or order tried keeps four of the
six inner met1 tracks free, as ``make cells`` requires, so met1 may take two
tracks at most and every other crossing must stay on li1 or poly. What was
tried, and what stops each attempt, follows.

Rows and contacts
~~~~~~~~~~~~~~~~~

Between the n and p contacts of 0.42 um devices four li1 rows cross a column.
Three facts of the rules decide how they are used.

* A gate contact beside a 1.00 um pfet must have its cut within 1.245 um
  (licon.9, 0.11 um from the psdm band at 1.355 um), so its li1 starts at
  1.075 um at most. The four reset columns therefore contact their gates in
  one band, 0.93 to 1.16 um at the cut centre.
* An mcon on an n contact needs its met1 0.14 um from the VGND rail, so the
  mcon starts at 0.41 um and the li1 under it reaches 0.58 um. A li1 row
  above it starts at 0.75 um and must end by 0.905 um to clear a band
  contact, which leaves 0.155 um for a 0.17 um wire (li.1). Where a net of
  the n row is bridged on met1, the columns beside its mcons cannot take a
  band contact.
* The contacts of the 0.42 um hold0 pfets fill the p diffusion from about
  2.125 um, so a net that joins two of them over a third runs below them,
  in the channel.

Each row has its own forced crossing. In the n row the four hold1 nfets put
hn and z on alternate nodes in every order, because each joins z to hn and
hn also feeds XH1, and one of the two then crosses the other on the
0.51 um track. In
the p row the hold0 pfets give hp and hq nested arcs around a VPWR contact
(hp hq VPWR hq hp) or hq spread across the reset stack, and one of them
goes onto the 2.21 um track or takes two channel rows.

Forms
~~~~~

Each form was checked over all 16 input vectors with X held at 0 and at 1
(``python -m cellgen.network``, every state as the statetable says, never
both networks on), and swept from DC at tt and ss. The output pfet is the
widest that keeps every tt ratio at 0.9 or more.

Commands: ``python -m cellgen.network --cell-name thxor0_1
cells/thxor0/forms/shared.cdl cells/thxor0/forms/xmid.cdl
cells/thxor0/forms/xvpwr.cdl`` and ``python
-m cellgen.sweep cells/thxor0/forms/FORM.cdl --corner tt_025C_1v80 --corner
ss_100C_1v60 --threshold "A B | C D" --grid XOUTP=0.57:0.75:0.03``, and for
the narrow reset stack ``python -m cellgen.sweep cells/thxor0/thxor0_1.cdl
--corner tt_025C_1v80 --corner ss_100C_1v60 --set
XRSTA=0.75,XRSTB=0.75,XRSTC=0.75,XRSTD=0.75 --grid XOUTP=0.45:0.66:0.07``.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 20 10 10

   * - Form
     - Change from the committed schematic
     - XOUTP
     - tt ratios A, B, C, D
     - Slowest tt (ps)
     - Slowest ss (ps)
   * - committed
     - none
     - 0.66
     - 1.188, 0.928, 0.905, 0.959
     - 312.1
     - 467.3
   * - shared
     - B and D keep only their set nfets at z; X-gated nfets tap sab and
       scd to VGND; hold1 is XH1A and XH1C to hn with XH1
     - 0.66
     - 1.195, 0.965, 0.901, 0.992
     - 303.8
     - 452.3
   * - xvpwr
     - the X pfet of hold0 at VPWR and the inputs at z
     - none
     - 1.253, 0.994, 0.911, 0.960 at 0.54
     - 325.7 at 0.54
     - 489.2 at 0.54
   * - xmid
     - the hold0 X pfet between the A, B pair at VPWR and the C, D pair at z
     - none
     - 1.245, 0.983, 0.885, 0.933 at 0.57
     - 326.3 at 0.57
     - 490.6 at 0.57
   * - narrow reset
     - the four reset pfets at 0.75 um, which allows gate contacts up to
       1.415 um and split columns beside them
     - 0.52
     - 1.174, 0.937, 0.902, 0.937
     - 340.6
     - 518.0

The shared, xmid and xvpwr forms pass the network check, as does the committed
schematic, whose topology the narrow reset stack keeps. The shared form is 2.6 percent
faster at tt than the committed one. The xmid form stays in the band but misses the 0.9 aim: at 0.57 um arc A
reads 1.245 and arc C 0.885, because with X high hp hangs on z through the C
and D pfets while the reset stack charges it. No output pfet balances the
xvpwr form:
at 0.54 um arc C meets 0.9 but arc A is above the 1.25 band, and at 0.57 um
arc C falls to 0.882. The narrow reset stack costs 9 percent of delay.

Orders
~~~~~~

The orders below are the committed one and those of an enumeration of the
aligned pairs of n and p chains of each form, with the reset pfets in one
unbroken stack, at most one break column and the split columns that the
template allows. Each was judged by the lanes at its worst line and by a grid
model of the li1 and met1 wiring solved with CP-SAT (li1 on the node and gate
positions and on an 0.085 um grid in y, with the li1 and met1 spacings, the
contact heights that each column allows, split columns, and met1 only on the
six tracks). The enumeration and the model are sketches outside this
repository, and the model checks no design rule.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Orders
     - Crossings
     - Result
   * - The committed order, and the same with slots 0 and 1 and slots 5
       and 6 swapped so that the input pairs nest (B around A, C around D)
     - z on 0.51 um over hn, hq on 2.21 um over hp and the VPWR contact,
       and a third track for the inputs: A, D and X on 0.85 um in the
       committed order, B and C on 1.19 um in the nested one. X, gated in
       slot 2, must pass over z's p contact at node 3 to reach the
       output.
     - Three tracks in the model, no wiring with two.
   * - Hold columns together, the set nfets under the reset stack (for
       example B C D A X A B D C z)
     - The set nfets leave the n row under the band contacts free of mcons,
       but the hold block then holds L1, hp's arc (hq on 2.21 um) and five
       gate contacts whose nets (A, B, C, D, X) all leave it past the X
       column, where four rows exist.
     - Five nets for two free rows. The model finds no wiring even with
       three tracks.
   * - Every unbroken order of the committed schematic with at most three
       split columns and at most one alternating pair of nets in each row
       (85 orders)
     - As above, one bridge in each row and the inputs or X in the channel.
     - No wiring with two tracks for any of the 85.
   * - The shared form (no unbroken order: its n row has four nets of odd
       degree), the four one-break orders with at most two split columns
     - sab and scd arc over VGND contacts, but scd spans the row or the
       output node sits at the break, and hn and z still alternate.
     - No wiring with two tracks in the model.
   * - One-break orders that put the X column beside the output (six of the
       committed schematic's 24, which differ only in the side of the break
       that X takes, and two of the xvpwr form)
     - X is local, but the hold0 pfets still nest hp, hq and z in the p row
       and the hold1 nfets alternate hn and z in the n row.
     - No wiring with two tracks for any of the eight.
   * - The xmid form: its one-break orders with no split column and one
       alternating pair of nets in all (13 orders)
     - The p row needs no crossing (hq nests inside hp around a VPWR
       contact), but the n row still alternates hn and z.
     - No wiring with two tracks for any of the 13.
   * - The narrow reset stack: the committed and nested orders, and 24 of
       its 393 unbroken orders with at most four split columns (of the 46
       with X beside the output, those with the fewest alternating pairs)
     - Split columns over the reset stack free the band, but the n row still
       bridges hn or z and the p row hq.
     - No wiring with two tracks for any of the 26.

Every attempt needs a third track. The n row needs a met1 crossing in
every form, the p row in every form but xmid, and the four inputs, each with
a gate in a reset column and one in a hold column, must still cross z or X in
the channel. Of the kit's single-height cells with comparable wiring, fa_1,
xor3_1, xnor3_1 and mux4_1 keep three free tracks and fah_1 keeps two
(``python -m cellgen.tracks --gds
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`` with
their names).

The choices left change the plan, and none is taken here: a floor of three
free tracks for cells of twenty devices, which eases a figure of the plan;
reset pfets folded into two stacks of 0.50 um, which gives the p row four
more slots than the n row, a case the template does not draw; or a form with
fewer devices per input. The cell stays in ``signoff/pending``
(plan:cell:thxor0_1).
