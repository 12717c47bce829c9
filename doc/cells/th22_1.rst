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

Every device is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 at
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
     - 0.98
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

Balance rule
------------

The cell has four arcs. A rise through A starts from A = B = 0 with X low,
raises B (X must hold), then raises A. A fall through A starts from A = B = 1
with X high, lowers B (X must hold), then lowers A. The B arcs are the same
with the inputs exchanged. The ratio of an input is its rise delay over its
fall delay.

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

============  ======  ===========  =======  ==========  ==========
Corner        Device  R (kohm.um)  t0 (ps)  Cg (fF/um)  Cd (fF/um)
============  ======  ===========  =======  ==========  ==========
tt_025C_1v80  nfet    3.88         34.7     1.258       0.396
tt_025C_1v80  pfet    7.90         53.2     1.097       0.228
ss_100C_1v60  nfet    4.57         53.6     1.212       0.416
ss_100C_1v60  pfet    10.13        56.4     1.096       0.246
============  ======  ===========  =======  ==========  ==========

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

With the set nfets at their largest unfolded width of 0.65 um, the model puts
both tt ratios at 1.00 with reset pfets of 0.81 um. The figures for that hand
point follow.

========  ====  =====  =====
Quantity  Unit  tt     ss
========  ====  =====  =====
C_z       fF    2.62   2.63
C_X       fF    10.40  10.41
C_sn      fF    0.51   0.54
C_rp      fF    0.37   0.40
========  ====  =====  =====

=====  ======  ===========  ===========  ===========  ===========  =====
Input  Corner  z fall (ps)  X rise (ps)  z rise (ps)  X fall (ps)  Ratio
=====  ======  ===========  ===========  ===========  ===========  =====
A      tt      23.8         56.9         37.9         43.0         0.998
B      tt      21.7         56.9         35.4         43.0         1.002
A      ss      28.3         73.1         49.1         50.7         1.016
B      ss      25.6         73.1         45.6         50.7         1.025
=====  ======  ===========  ===========  ===========  ===========  =====

The rise delay is z fall plus X rise, and the fall delay is z rise plus X fall
(for example 80.7 ps and 80.9 ps for A at tt).

Simulated sizing
----------------

Every ngspice figure below comes from ``python -m cellgen.sweep`` on the
schematic in ``cells/th22/th22_1.cdl``. Each row of a table is one width
point, and the ratio columns give rise over fall for each input and corner.

Hand point
~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.65,XSETB=0.65,XRSTA=0.81,XRSTB=0.81 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  134.3      176.2      0.762  out   54.8            105.2
B->X   tt_025C_1v80  141.5      177.1      0.799  out   61.9            106.3
A->X   ss_100C_1v60  185.7      237.8      0.781  in    79.9            128.5
B->X   ss_100C_1v60  194.9      238.3      0.818  in    89.6            128.9
=====  ============  =========  =========  =====  ====  ==============  ==============

The hand point misses the tt band. Both edges come later than the model says,
the rising output by some 55 ps and the falling output by some 95 ps. The last
two columns give the delay from the input at 50 percent to z at 50 percent
within the rise arc and the fall arc.

The z node carries less than 3 fF, so the first stage settles within the
0.204 ns input ramp and its delay is set by how far the input must swing
before the stack conducts, not by its RC product. The pfets reach that point
later in the ramp than the nfets (t0 is 53 ps for the pfet against 35 ps for
the nfet at tt), so z rises about 105 ps after the input while the model allows
35 to 38 ps. The Elmore model therefore places every tt ratio 0.2 to 0.3 too
high, and its sizing errs towards pfets that are too narrow. The trends agree,
and narrower set nfets or wider reset pfets raise the ratio in both.

Coarse grid
~~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XSETA=0.42,0.46,0.50,0.55,0.60,0.65 --grid XSETB=0.42,0.46,0.50,0.55,0.60,0.65 --grid XRSTA=0.6,0.7,0.8,0.9,1.0 --grid XRSTB=0.6,0.7,0.8,0.9,1.0``

The grid has 900 points, none of them folded, and 481 of them meet both bands.
The rows below are the points with equal widths in each stack and reset pfets
of 0.6, 0.8 or 1.0 um.

=====  =====  =====  =====  =====  =====  =====  =====  =======
XSETA  XSETB  XRSTA  XRSTB  tt A   tt B   ss A   ss B   In band
=====  =====  =====  =====  =====  =====  =====  =====  =======
0.42   0.42   0.60   0.60   0.763  0.807  0.814  0.851  no
0.42   0.42   0.80   0.80   0.874  0.948  0.951  1.022  yes
0.42   0.42   1.00   1.00   0.950  1.056  1.047  1.153  yes
0.46   0.46   0.60   0.60   0.741  0.778  0.773  0.805  no
0.46   0.46   0.80   0.80   0.848  0.915  0.903  0.967  yes
0.46   0.46   1.00   1.00   0.922  1.019  0.993  1.090  yes
0.50   0.50   0.60   0.60   0.724  0.755  0.742  0.770  no
0.50   0.50   0.80   0.80   0.829  0.888  0.866  0.924  yes
0.50   0.50   1.00   1.00   0.901  0.989  0.953  1.041  yes
0.55   0.55   0.60   0.60   0.707  0.732  0.712  0.734  no
0.55   0.55   0.80   0.80   0.810  0.861  0.831  0.881  yes
0.55   0.55   1.00   1.00   0.881  0.958  0.915  0.992  yes
0.60   0.60   0.60   0.60   0.682  0.701  0.688  0.704  no
0.60   0.60   0.80   0.80   0.781  0.824  0.803  0.845  no
0.60   0.60   1.00   1.00   0.850  0.918  0.884  0.952  yes
0.65   0.65   0.60   0.60   0.662  0.674  0.665  0.676  no
0.65   0.65   0.80   0.80   0.758  0.794  0.777  0.812  no
0.65   0.65   1.00   1.00   0.825  0.884  0.855  0.915  yes
=====  =====  =====  =====  =====  =====  =====  =====  =======

The A arc is the limit. Its tt ratio never exceeds 0.950 on the grid, and it
reaches that value only with XSETA at the 0.42 um minimum and XRSTA at the
1.00 um unfolded maximum. The B arc runs above the A arc at equal widths, by
up to 0.1, so the best unfolded balance sets B near 1.05 against A near 0.95.
The ss ratios lie up to 0.1 above the tt ratios, and every point inside the tt
band is inside the ss band as well (the highest ss ratio among them is 1.153).

Fine grid
~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.42,XRSTA=1.0 --grid XSETB=0.42:0.48:0.01 --grid XRSTB=0.86:1.0:0.02``

The fine grid holds the A devices at their limits and steps the B devices on
the 0.01 um and 0.02 um grids (56 points, all in band). The tool keeps the
points that meet both bands, prefers unfolded points, then takes the smallest
largest deviation of a tt ratio from 1.0 (as the magnitude of its logarithm,
to four places), then the smallest total width. Some of the rows follow.

=====  =====  =====  =====  =====  =====  =====  =====
XSETA  XRSTA  XSETB  XRSTB  tt A   tt B   ss A   ss B
=====  =====  =====  =====  =====  =====  =====  =====
0.42   1.00   0.42   0.86   0.938  1.016  1.028  1.105
0.42   1.00   0.42   0.92   0.944  1.034  1.037  1.127
0.42   1.00   0.42   0.98   0.948  1.050  1.044  1.147
0.42   1.00   0.42   1.00   0.950  1.056  1.047  1.153
0.42   1.00   0.45   0.86   0.934  1.000  1.014  1.078
0.42   1.00   0.45   0.98   0.944  1.033  1.030  1.119
0.42   1.00   0.48   0.86   0.930  0.986  1.004  1.056
0.42   1.00   0.48   1.00   0.942  1.024  1.022  1.101
=====  =====  =====  =====  =====  =====  =====  =====

The chosen point is XSETA = XSETB = 0.42 um, XRSTA = 1.00 um and
XRSTB = 0.98 um, and these widths are in the netlist. The neighbouring points
differ from it by less than 0.01 in ratio.

Chosen point
~~~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  153.5      161.9      0.948  in    69.5            94.6
B->X   tt_025C_1v80  166.8      158.7      1.050  in    83.0            91.8
A->X   ss_100C_1v60  225.6      216.1      1.044  in    108.8           114.2
B->X   ss_100C_1v60  241.5      210.7      1.146  in    124.2           108.9
=====  ============  =========  =========  =====  ====  ==============  ==============

The Elmore model gives 1.244 (A) and 1.258 (B) at tt and 1.263 and 1.283 at ss
for the same widths, for the reason given under the hand point.

Narrow set nfets cost speed. With the set nfets at 0.65 um and the reset pfets
at 1.0 um the tt ratios are 0.825 (A) and 0.884 (B), and the mean of rise and
fall delay at tt is 149 ps for A and 153 ps for B, against 158 ps and 163 ps at
the chosen point.

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.65,XSETB=0.65,XRSTA=1.0,XRSTB=1.0``

The schematic has no drain areas, so the layout will add junction capacitance
on z, sn, rp and X. The sign-off figures come from the extracted netlist and
will differ somewhat from these.

Folding
-------

The balance rule is met without folding. Folding XRSTA would let the A arc
reach 1.0, since it is the only way left to speed the A fall.

Command: ``python -m cellgen.sweep cells/th22/th22_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XSETA=0.42 --grid XSETB=0.50,0.55,0.60,0.65 --grid XRSTA=1.1,1.2,1.3 --grid XRSTB=0.9,1.0``

=====  =====  =====  =====  =====  =====  =====  =====
XSETA  XSETB  XRSTA  XRSTB  tt A   tt B   ss A   ss B
=====  =====  =====  =====  =====  =====  =====  =====
0.42   0.50   1.20   1.00   0.992  1.058  1.071  1.136
0.42   0.60   1.20   0.90   0.975  0.988  1.037  1.050
0.42   0.60   1.30   0.90   0.996  1.003  1.059  1.067
0.42   0.65   1.30   1.00   1.003  1.013  1.066  1.081
=====  =====  =====  =====  =====  =====  =====  =====

The best of these folds XRSTA into two fingers of 0.65 um, widens XSETB to
0.60 um and narrows XRSTB to 0.90 um. It brings both tt ratios within 0.005 of
1.0 and the slowest tt delay down from 166.8 ps to 156.2 ps. The price is the
area of a second pfet finger, which is not worth a gain of five percent in
balance on a cell that already meets its target.

Sweep tool
----------

``cellgen/sweep.py`` writes one deck per corner into its own folder under
``build/sweep/`` and runs ngspice there in batch mode with one thread. The
model header is the body of the corner's ``.lib`` section of the kit's combined
model library under ``$PDK_ROOT``, with each include made absolute. It is read
at run time and loads in a quarter of a second, where the same section read
through ``.lib`` takes several seconds. A ``.spiceinit`` in the run folder
selects the hsa compatibility mode the combined models need.

The control block loops over the width points with ``alterparam`` and
``reset`` and over the four arcs with ``alter`` on the input sources, so one
ngspice process serves a corner and both corners run side by side. Each arc is
one transient with a maximum step of 5 ps. At the drawn widths at tt a step of
0.5 ps moves no delay or slew by more than 0.1 ps. X must stay on the same
side of 50 percent while the side input moves. A failed measure, a transient
that stops early, a side input that switches X or an ngspice error stops the
sweep with the cell, corner, width point and arc named.

A single point takes about 0.5 s per corner process, most of it model
loading, and each further point adds about 0.22 s. The 900-point coarse grid
took 195 s per corner.

A swept width is passed to the device as a parameter, while the netlist gives
it as a literal. For a pfet of exactly 1.00 um, which lies on a model bin edge,
the two can fall into neighbouring bins. The delays at ss then differ by up to
0.3 ps, which is why the fine grid and the chosen-point table differ in the
third place of the ss ratio for B.
