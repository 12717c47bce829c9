Cell Template
=============

Every row cell is drawn by Magic from its own Tcl script, which sources
``cellgen/magic/stdcell.tcl`` and calls the template's procedures in the
namespace ``stdcell``. The template draws the frame of the unithd site, the
device rows in the slots of the cell's transistor order, and the contacts,
and it writes the psdm and npc mask hints last, from what the cell has drawn.
The cell script places the gate and node positions and draws its own li1 and
met1 wiring. Lengths are in um, in the cell's frame.

A script runs the procedures in this order:

#. ``begin CELL SITES`` and ``read_order FILE``
#. ``lift`` and ``run``, where the cell uses them
#. ``rows``
#. ``dogleg``, ``rail_contacts``, ``contacts`` and ``gate_contact``
#. the cell's wiring, ``via``, ``pin`` and ``supplies``
#. ``finish``

Frame
-----

``begin`` draws what every cell shares with the kit's cells, so that it abuts
them in any row and flip.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Drawn
   * - boundary
     - FIXED_BBOX from (0, 0) to the site count times 0.46 by 2.72
   * - met1 rails
     - 0.48 wide on y = 0 and 2.72, full width, with an mcon every site
   * - li1 rails
     - 0.17 wide on the same lines, full width and never broken, because the
       li1 rail of a kit cell in the neighbouring row reaches 0.085 into the
       cell
   * - nwell
     - y 1.305 to 2.910, 0.19 past both side edges
   * - nsdm hint
     - y -0.190 to 1.015, full width
   * - hvtp hint
     - y 1.25 to 2.72, full width
   * - psdm and npc hints
     - written by ``finish``: psdm from y 1.355 to 2.910 and npc from y 0.975
       to 1.345, both full width where no high contact raises them

Device rows
-----------

``read_order`` reads ``CELL.order``. A slot whose n and p gates carry
different nets is a split column. It is accepted only where two gate
contacts fit between its diffusions (see Split columns), and the error names
the slot otherwise. ``rows GATES NODES_N ?NODES_P?`` draws the diffusion,
the poly and the device of every slot. A node position is an x, an empty
string for a bare node, or a pair ``{x_left x_right}`` at a break. The p row
takes the n row's positions unless it is given its own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule held by ``rows``
     - Value
   * - n diffusion bottom
     - 0.235, or 0.33 beside a VGND run, or 0.595 when lifted
   * - p diffusion top
     - 2.485, or 2.39 beside a VPWR run, or 2.125 when lifted
   * - gate end cap
     - 0.13 past the diffusion (poly.8)
   * - diffusion past a gate
     - 0.25 where a neighbour's diffusion does not cover the slot's span
       (poly.7), with 0.075 to the neighbour's gate (poly.4)
   * - break
     - the diffusion of the two sides 0.27 apart (difftap.3), a contact on
       each side; a break in the order must be drawn as a pair, and a pair
       must be a break in the order
   * - poly of two nets
     - 0.21 apart (poly.2), checked for every piece the template draws

Across a break the gate pitch is 0.94 in the template test cell: 0.05 from
each gate to its cut (licon.11 at a standard-cell gate in Magic's rules), two
0.17 cuts, 0.04 of diffusion past each cut along x and the 0.27 gap. licon.5c
asks 0.06 of diffusion past a cut in one direction, which a single cut in a
0.42 um device has along y. Where the cuts leave less than 0.06 along y,
licon.5c asks it along x, and each side of the gap grows by 0.02.

Gate contacts
-------------

``gate_contact SLOT X Y ?h|v? ?n|p?`` draws a poly contact on the gate of a
slot, with its poly pad reaching the gate, and li1 past the cut along x (h) or
y (v). A split column names the row whose gate it contacts, and the template
joins that gate to the pad with poly across the channel. Every contact is
held to the diffusion of the whole cell, not only its own column.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Limit
     - Value
     - Rule
   * - cut to n diffusion
     - at least 0.19
     - licon.14, and npc.4 with npc 0.10 around the cut
   * - cut to p diffusion
     - at least 0.235
     - licon.9, with psdm 0.125 past p diffusion
   * - band contact centre
     - 0.93 (beside a 0.42 um nfet) to 1.16
     - licon.9 to the psdm band at 1.355
   * - high contact centre
     - above 1.16, up to 1.745 beside a 0.42 um pfet
     - licon.14 and licon.9
   * - high contact to a side edge
     - at least 0.575
     - psdm.1 of psdm kept along the edge

Above a centre of 1.16 a contact is high. ``finish`` then lifts the psdm band
over it to 0.11 above its cut, 0.39 wide. Two lifts closer than psdm.1 are
joined at the lower of the two heights. npc rises over a high contact to 0.10
around its cut. Rises closer than npc.2 are joined into one as tall as the
tallest, because Magic bridges the npc of neighbouring contacts by itself.
npc is then held 0.09 away from every gate (npc.4), and a piece of it that is
too small for npc.1 and stands alone is dropped. The .mag that Magic 8.3
saves lists the MASKHINTS properties without their values. The GDS carries
the hints, and every check reads the GDS.

Split columns and doglegs
-------------------------

A split column needs two stacked contacts between its n diffusion top and its
p diffusion bottom: 0.19 below the lower cut, two cuts 0.17 tall with 0.05 of
poly each along y, 0.21 of poly spacing, and 0.235 above the upper cut. The
channel must be at least 1.075, so the two widths add up to 1.175 at most.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - nfet
     - widest pfet of a split
     - first refused
   * - 0.42
     - 0.755
     - 0.76
   * - 0.65
     - 0.525
     - 0.53

A 1.0 um pfet never takes a split. The pads of split contacts carry their
0.08 poly enclosure along x (licon.8a), so a neighbouring column's pad at the
same height needs a gate pitch of 0.51 or more.

``dogleg N_SLOT P_SLOT Y`` joins the n gate of one split column to the p gate
of another with a 0.15 jog across the channel centred on y. Both columns must
be split and the two gates must carry one net. The jog keeps 0.21 from the
other gates of both columns and from their contacts. Between two columns of
0.42 um devices that is more than the channel holds when both other gates
have contacts of their own, so in the test cell the p gate above the jog is
joined by a VPWR run instead.

Poly runs and lifted gates
--------------------------

``run ROW FIRST LAST`` joins the gates of two slots of one net with poly
under a rail, at y 0.105 to 0.255 in the n row and 2.465 to 2.615 in the p
row. These are the bands of the gate end caps, and they keep 0.21 to the
kit's poly in a mirrored neighbour row. A run passes only nodes, breaks,
gates of its own net and lifted gates. The diffusion of every slot from FIRST
to LAST moves 0.075 off the run.

``lift ROW SLOT`` moves a device away from its rail far enough that its end
cap keeps 0.21 from a run: an nfet then starts at 0.595 and a pfet ends at
2.125. A lifted 0.42 um nfet ends at 1.015, 0.29 from the nwell edge at 1.305,
where diff/tap.9 asks 0.34. Over any n diffusion that near the nwell (a
lifted nfet, or a wide one beside a run) the template steps the nwell bottom
up to 0.34 above the diffusion, over it and 0.34 either side, and at least
1.27 wide (nwell.2a). Steps closer than 1.27 are joined. A step must stay
clear of both side edges and keep 0.18 of nwell over every p diffusion under
it. A lifted nfet
also stands in the npc band, so the band is cut over it, and its contact sits
at a centre of 1.29 or higher.

Test cell
---------

``tests/cases/template/freedoms.tcl`` draws one cell of eight slots with each
procedure, on a hand-written order. It has contacts at 0.93, 1.05, 1.29,
1.30, 1.55, 1.65 and 1.745, a VGND run past a lifted gate, a VPWR run over
two split columns, a dogleg, and a break in the n row.
``tests/test_template.py`` draws it and expects no error from Magic's DRC and
the licon.9 check, extracts it with Magic and holds every gate and diffusion
net to the order, and draws one step past each limit above, which the
template must refuse with the slot named. The same cell passed ``signoff run
--only drc,abutment`` (the kit's KLayout deck, Magic's full rules, and 15
side-by-side junctions with itself and the kit's cells) in a separate
configuration, run once while the template was written. That run is not part
of CI.
