th24comp_1
==========

th24comp_1 is the static NCL TH24comp gate with the kit's _1 output drive. X
rises when (A + B)(C + D) is high, that is on AC, AD, BC or BD, falls when
every input is low, and holds its value otherwise. In the routed block it is
the completion gate of each dual-rail bit. Its topology is that of thxor0_1
with the set and hold0 networks exchanged in form: the set network is two
parallel pairs in series, and hold0 is two series pairs in parallel.

The schematic and the transistor order are committed. The layout is not drawn
yet, for the same reason as thxor0_1's (thxor0_1, section Layout).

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
     - pulls z low on (A + B)(C + D)
     - XSETA, XSETB
     - 0.42
     - nfets in parallel from z to sab
   * -
     -
     - XSETC, XSETD
     - 0.42
     - nfets in parallel from sab to VGND
   * - reset
     - pulls z high when every input is low
     - XRSTA, XRSTB, XRSTD, XRSTC
     - 1.00
     - pfets in series from VPWR to z, in that order
   * - hold1
     - keeps z low while X is high and any input is high
     - XH1A to XH1D, XH1
     - 0.42
     - as in thxor0_1
   * - hold0
     - keeps z high while X is low and neither A nor B, or neither C nor D,
       is high
     - XH0
     - 0.42
     - pfet, gate X, z to hp
   * -
     -
     - XH0A, XH0B
     - 0.42
     - pfets in series, hp to ha to VPWR
   * -
     -
     - XH0C, XH0D
     - 0.42
     - pfets in series, hp to hc to VPWR
   * - output
     - X = not z
     - XOUTN, XOUTP
     - 0.65, 0.63
     - inverter, pfet narrowed from the kit's 1.00

Balance
-------

The arcs follow thxor0_1 (thxor0_1, section Balance). Each input has two
rising side states (for A: C or D high, B low).

Hand figures
~~~~~~~~~~~~

The model is that of thxor0_1 with the output pfet at 0.63 um and the set
stack node sab carrying four drains (C_s = Cd_n * 4 * 0.42). For z falling, A
and B at z move z alone, and C and D at VGND also move sab. The reset order
from VPWR is A, B, D, C. At tt C_z is 2.81 fF, C_X 10.29 fF, C_r 0.51 fF and
C_s 0.67 fF.

=====  ======  ===========  ===========  ===========  ===========  =====
Input  Corner  z fall (ps)  X rise (ps)  z rise (ps)  X fall (ps)  Ratio
=====  ======  ===========  ===========  ===========  ===========  =====
A      tt      36.0         120.0        105.1        42.6         1.057
B      tt      36.0         120.0        101.3        42.6         1.084
C      tt      40.2         120.0        82.6         42.6         1.281
D      tt      40.2         120.0        93.8         42.6         1.175
A      ss      42.9         166.3        148.8        50.2         1.052
B      ss      42.9         166.3        143.3        50.2         1.081
C      ss      48.2         166.3        115.8        50.2         1.292
D      ss      48.2         166.3        132.3        50.2         1.175
=====  ======  ===========  ===========  ===========  ===========  =====

The model ranks the inputs as ngspice does (C, D, B, A from highest ratio to
lowest) and reads 0.10 to 0.16 high at tt.

Simulated sizing
~~~~~~~~~~~~~~~~

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XOUTP=0.54:0.72:0.03``

=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
XOUTP  tt A   tt B   tt C   tt D   ss A   ss B   ss C   ss D   In band
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
0.54   0.997  1.016  1.301  1.155  1.039  1.042  1.365  1.212  no
0.57   0.965  0.984  1.256  1.119  1.010  1.013  1.324  1.179  no
0.60   0.935  0.954  1.214  1.085  0.975  0.978  1.274  1.139  yes
0.63   0.909  0.927  1.177  1.054  0.944  0.948  1.231  1.105  yes
0.66   0.885  0.903  1.143  1.027  0.918  0.922  1.194  1.075  yes
0.69   0.864  0.881  1.113  1.003  0.895  0.898  1.161  1.049  yes
0.72   0.844  0.861  1.086  0.980  0.874  0.878  1.131  1.025  yes
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======

0.63 um is the widest output pfet that keeps every tt ratio at 0.9 or more,
and it is in the netlist.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  272.1      299.4      0.909  in    95.9            207.0
B->X   tt_025C_1v80  275.5      297.3      0.927  in    97.3            204.8
C->X   tt_025C_1v80  262.5      223.1      1.177  in    86.1            131.3
D->X   tt_025C_1v80  284.8      270.2      1.054  in    105.5           177.8
A->X   ss_100C_1v60  417.2      441.7      0.944  in    142.6           289.3
B->X   ss_100C_1v60  422.6      445.7      0.948  in    144.5           293.3
C->X   ss_100C_1v60  406.7      330.3      1.231  in    133.9           178.3
D->X   ss_100C_1v60  445.4      403.1      1.105  in    166.6           250.8
=====  ============  =========  =========  =====  ====  ==============  ==============

The slowest arc is the fall through A at 299.4 ps at tt.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XRSTA=2.0,XRSTB=2.0 --grid XOUTP=0.63:0.87:0.06``

With two 1.00 um fingers at the two reset positions next to VPWR the tool
chooses XOUTP = 0.87 um, and the slowest tt arc becomes the fall through A at
260.9 ps, 13 percent faster. Its ratios are 0.920 to 1.115 at tt and 0.977 to
1.196 at ss. As for thxor0_1, the folded rows do not fit the template.

Transistor order
----------------

``cellgen/order.py`` gives ``cells/th24comp/th24comp_1.order``: both rows
unbroken, one gate net a column and a net span of 82 half columns.

====  ====  ======  ======  ====================================
Slot  Gate  n row   p row   Nodes, left to right (n / p)
====  ====  ======  ======  ====================================
0     z     XOUTN   XOUTP   X, VGND / X, VPWR
1     D     XSETD   XH0D    VGND, sab / VPWR, hc
2     C     XSETC   XH0C    sab, VGND / hc, hp
3     X     XH1     XH0     VGND, hn / hp, z
4     C     XH1C    XRSTC   hn, z / z, r3
5     D     XH1D    XRSTD   z, hn / r3, r2
6     B     XH1B    XRSTB   hn, z / r2, r1
7     A     XSETA   XRSTA   z, sab / r1, VPWR
8     B     XSETB   XH0B    sab, z / VPWR, ha
9     A     XH1A    XH0A    z, hn / ha, hp
====  ====  ======  ======  ====================================

In the n row only hn (five devices) and X have odd degree, and in the p row
only hp (three devices) and X, so the hand bound is 0 breaks in both rows,
and the order reaches it.

Layout
------

The gate contacts form one row across the cell, as in thxor0_1, and need at
least 12 sites. In the n row sab (nodes 2, 8) spans hn (nodes 4, 6, 10) and z
(nodes 5, 7, 9), and hn and z alternate, so three nets cross each other under
the reset stack, where only the 0.51 and 0.85 um met1 tracks lie below the
gate contacts. The input pairs B (slots 6, 8) and A (slots 7, 9) cross as
well. No wiring was found that keeps four inner met1 tracks free.
