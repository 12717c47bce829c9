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
     - 0.65, 0.59
     - inverter, pfet narrowed from the kit's 1.00

Balance
-------

The arcs follow thxor0_1 (thxor0_1, section Balance). Each input has two
rising side states (for A: C or D high, B low).

Hand figures
~~~~~~~~~~~~

The model is that of thxor0_1 with the output pfet at 0.59 um and the set
stack node sab carrying four drains (C_s = Cd_n * 4 * 0.42). For z falling, A
and B at z move z alone, and C and D at VGND also move sab. The reset order
from VPWR is A, B, D, C. At tt C_z is 2.77 fF, C_X 10.28 fF, C_r 0.51 fF and
C_s 0.67 fF.

=====  ======  ===========  ===========  ===========  ===========  =====
Input  Corner  z fall (ps)  X rise (ps)  z rise (ps)  X fall (ps)  Ratio
=====  ======  ===========  ===========  ===========  ===========  =====
A      tt      35.5         128.1        103.9        42.5         1.117
B      tt      35.5         128.1        100.1        42.5         1.146
C      tt      39.7         128.1        81.4         42.5         1.354
D      tt      39.7         128.1        92.7         42.5         1.241
A      ss      42.3         177.4        147.2        50.1         1.114
B      ss      42.3         177.4        141.7        50.1         1.146
C      ss      47.6         177.4        114.2        50.1         1.369
D      ss      47.6         177.4        130.7        50.1         1.244
=====  ======  ===========  ===========  ===========  ===========  =====

The model ranks the inputs as ngspice does (C, D, B, A from highest ratio to
lowest) and reads 0.11 to 0.22 high at tt.

Simulated sizing
~~~~~~~~~~~~~~~~

Every arc starts from DC (th22_1, section Balance rule). The set nfets stay at
0.42 um and the reset pfets at 1.00 um, and the output pfet is swept.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XOUTP=0.54:0.72:0.03``

=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
XOUTP  tt A   tt B   tt C   tt D   ss A   ss B   ss C   ss D   In band
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
0.54   0.945  0.994  1.321  1.172  0.969  1.022  1.397  1.240  no
0.57   0.915  0.962  1.275  1.136  0.943  0.994  1.355  1.207  no
0.60   0.887  0.933  1.233  1.101  0.911  0.960  1.305  1.167  yes
0.63   0.862  0.907  1.195  1.071  0.883  0.931  1.262  1.133  yes
0.66   0.840  0.884  1.161  1.043  0.859  0.906  1.224  1.103  yes
0.69   0.820  0.863  1.131  1.019  0.838  0.883  1.191  1.076  yes
0.72   0.802  0.844  1.103  0.996  0.818  0.863  1.161  1.052  yes
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======

The output pfet moves every ratio together, and the spread between A, at VPWR
in the reset stack, and C, at z, stays. At tt the C ratio is 1.38 to 1.40
times the A ratio, while the 0.9 aim and the 1.25 band edge leave a factor of
1.39. A step of 0.01 um shows where the two limits pass.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XOUTP=0.55:0.61:0.01``

=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
XOUTP  tt A   tt B   tt C   tt D   ss A   ss B   ss C   ss D   In band
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======
0.55   0.935  0.984  1.307  1.161  0.958  1.011  1.379  1.227  no
0.56   0.925  0.973  1.291  1.148  0.955  1.007  1.374  1.222  no
0.57   0.915  0.962  1.275  1.136  0.943  0.994  1.355  1.207  no
0.58   0.905  0.952  1.260  1.124  0.932  0.983  1.338  1.193  no
0.59   0.896  0.942  1.246  1.112  0.921  0.971  1.321  1.180  yes
0.60   0.887  0.933  1.233  1.101  0.911  0.960  1.305  1.167  yes
0.61   0.878  0.924  1.220  1.091  0.901  0.950  1.290  1.155  yes
=====  =====  =====  =====  =====  =====  =====  =====  =====  =======

No output pfet meets both the aim and the band. At 0.58 um A reads 0.905 and
C 1.260, and at 0.59 um A reads 0.896 and C 1.246. 0.59 um is the narrowest
output pfet inside the band, so its A ratio comes nearest to the aim, and it is
in the netlist. Against a start 0.7 ns after the side inputs move
(``--hold-ns 0.7``), the DC start lowers the A ratio at tt by 0.049, because
the fall through A takes 19 ps longer.

Wider set nfets at VGND bring A and C closer. With XSETC and XSETD at 0.58 um
and the output pfet at 0.54 um, the tt ratios are 0.906 to 1.246 and the ss
ratios 0.913 to 1.295, which meets both the aim and the bands. The point is
recorded but not taken, because it changes the set network, whose nfets are
at the 0.42 um minimum in every cell so far.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --grid XSETC+XSETD=0.42,0.50,0.58,0.65 --grid XOUTP=0.54:0.63:0.03``

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --node z``

=====  ============  =========  =========  =====  ====  ==============  ==============
Arc    Corner        Rise (ps)  Fall (ps)  Ratio  Band  z in rise (ps)  z in fall (ps)
=====  ============  =========  =========  =====  ====  ==============  ==============
A->X   tt_025C_1v80  283.5      316.5      0.896  in    95.9            224.5
B->X   tt_025C_1v80  286.9      304.4      0.942  in    97.3            212.5
C->X   tt_025C_1v80  275.5      221.0      1.246  in    87.6            129.8
D->X   tt_025C_1v80  298.1      268.0      1.112  in    107.2           176.2
A->X   ss_100C_1v60  438.5      476.2      0.921  in    142.6           324.6
B->X   ss_100C_1v60  444.1      457.3      0.971  in    144.6           305.8
C->X   ss_100C_1v60  431.9      327.0      1.321  in    137.6           176.0
D->X   ss_100C_1v60  471.6      399.7      1.180  in    171.2           248.3
=====  ============  =========  =========  =====  ====  ==============  ==============

The slowest arc is the fall through A at 316.5 ps at tt.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XRSTA=2.0,XRSTB=2.0 --grid XOUTP=0.63:0.87:0.06``

With two 1.00 um fingers at the two reset positions next to VPWR the tool
chooses XOUTP = 0.87 um, and the slowest tt arc becomes the fall through A at
277.8 ps, 12 percent faster. Its ratios are 0.873 to 1.134 at tt and 0.914 to
1.227 at ss, so A misses the 0.9 aim there. On the same grid 0.81 um is the
widest output pfet that meets it, with an A ratio of 0.902 at tt, and its
slowest tt arc is the fall through A at 275.3 ps. As for thxor0_1, the folded
rows do not fit the template.

Command: ``python -m cellgen.sweep cells/th24comp/th24comp_1.cdl --corner tt_025C_1v80 --corner ss_100C_1v60 --set XRSTA=2.0,XRSTB=2.0,XOUTP=0.81``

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
