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

No layout of this order was found that keeps four of the six inner met1
tracks free, as ``make cells`` requires, so the cell is not drawn. The
obstacles were measured in Magic on scratch cells and worked by hand.

* Every gate contact must lie between y 0.93 and 1.165 um. Its licon keeps
  0.19 um from the ndiff below and 0.11 um from the psdm that the template
  draws across the cell from y 1.355 (licon.9 fails at 1.17). The ten
  contacts therefore form one row across the cell. Two neighbours must be
  0.48 um apart (poly.2 fails at 0.47), so gate 0 to gate 9 spans at least
  4.14 um. That is more than the 4.12 um that 11 sites leave, and the cell
  needs at least 12 sites.
* Below that row, one li1 track runs above the n contacts. A contact that
  takes an mcon for the 0.51 um met1 track reaches up into it.
* In the n row hn (nodes 0, 2, 6) and z (nodes 1, 5, 7) alternate. One of
  them must leave li1, and its via pads then block the track that the other
  needs.
* In the p row hq (nodes 1, 8) crosses hp (nodes 0, 2), and z at node 3
  lies between hq's nodes. z must also reach the output gate at slot 9, and X
  must reach the hold gate at slot 2 from the output at node 10, so X crosses
  z once more.

By these counts the wiring needs three crossings off li1, and no arrangement
was found in which two of them share a met1 track. Of the kit's larger cells,
fa_1, xor3_1 and mux4_1 keep three tracks free and fah_1 keeps two
(``python -m cellgen.tracks --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds``
with their names). The choices that remain are in the design review (Design
Review, section Cases from the sizing and layout of thxor0_1 and th24comp_1).
