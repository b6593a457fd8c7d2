=======================
dehyst layout generator
=======================

The generator turns one Python description per cell into GDS for the
3.78 um row of the kit's standard cells. A description holds devices with
W, L and ng, the stick order of the columns, and routing intent. It never holds
a coordinate. Every coordinate is an expression of the kit's rule values and
of the row template, in whole manufacturing-grid steps (5 nm).


1. Parts
========

The generator is built in the parts of Table 1. Each part has one job and
hands its result to the next.

.. list-table:: Table 1. Parts of the generator.
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Job
   * - rules.py
     - Rule values read by name from the kit's rule file, and the spacing
       table of Section 2.
   * - row.py
     - The row object: template geometry (rails, taps, NWell, pSD, band
       limits, pin grid), the device models of each row (sg13_lv_pmos,
       sg13_lv_nmos) and the GDS layer map. A 3.3 V row is a second row object.
   * - cell.py
     - The description language of Section 3.
   * - devices.py
     - The shapes of one column in one row: finger, Activ piece, contact
       rows, Metal1 strap, gate contact with its poly pad.
   * - placement.py
     - Vertical levels, contact windows and the left-to-right compaction of
       Section 4.
   * - routing.py
     - Metal1 wires, poly bars and pin landings of Section 5, with the check
       that a wire or bar crosses nothing of another net.
   * - writer.py
     - Template shapes, pin shapes and labels, and the GDS file (gdstk, fixed
       timestamp).
   * - switches.py
     - The switch-level check of a library description (Section 3.1), run
       before anything is drawn.
   * - joins.py
     - Disjoint sets of connected nodes, for the switch-level check and the
       routing's connectivity check.
   * - generator.py
     - Loads a description, runs the parts in order and reports a
       LayoutError that names the cell and the conflict.


2. Spacing table
================

Every least distance between two shapes is looked up in one table. A row of
the table is keyed by the layer pair, by same or different net, by the width
class of the wider shape and by the parallel run length, and gives a rule
name. A lookup returns the largest value of all rows that match, so a new
layer or a new width rule is a new row and not new code. Table 2 gives the
rows the generator uses.

.. list-table:: Table 2. Rows of the spacing table.
   :header-rows: 1
   :widths: 22 16 30 12

   * - Layer pair
     - Nets
     - Width and run
     - Rule
   * - Metal1, Metal1
     - different
     - any
     - M1.b
   * - Metal1, Metal1
     - different
     - wider shape over M1.e_w (0.30 um) and run over M1.e_cr (1.0 um)
     - M1.e
   * - GatPoly, GatPoly
     - any, not touching
     - any
     - Gat.b
   * - Activ, Activ
     - different island
     - any
     - Act.b
   * - Cont, Cont
     - any
     - any
     - Cnt.b
   * - Cont on Activ, GatPoly
     - any
     - any
     - Cnt.f
   * - Cont on GatPoly, Activ
     - any
     - any
     - Cnt.e
   * - GatPoly, Activ (poly off the channel)
     - any
     - any
     - Gat.d

A width is wide when it is strictly over the width key, and a run is long
when it is strictly over the run key, as the kit's deck measures them.


3. Description
==============

A description names the cell's ports, its devices and its columns. A device
has drain, gate, source, W, L and ng (fingers, default 1). Each finger is one
gate column of width W / ng. A column holds one item in each row:

.. list-table:: Table 3. Items of a column.
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Meaning
   * - net name
     - diffusion contacted to that net
   * - ``.``
     - diffusion without a contact (a series node)
   * - device name
     - a finger of that device
   * - None
     - nothing in this row, so the island breaks

A finger narrower than Act.a (W / ng) or shorter than Gat.a stops the build,
because its Activ is W / ng tall and its poly L wide.

``diff(p, n)`` and ``gate(p, n)`` build the common columns, and
``column(p=..., n=...)`` builds a mixed one (a P finger over an N contact,
for example). ``cut()`` breaks the diffusion of both rows, and ``cut("n")`` or
``cut("p")`` breaks one row while the island of the other runs on. The next
island of the broken row may then start under a finger of the other row,
Act.b from the last one. A gate column may carry a gate contact at a named
level of the gap, for both rows or for each row when P and N carry different
nets (a split column, whose finger is cut in the gap). ``split=True`` cuts a
column whose P and N fingers carry one net, so a poly bar at mid can pass
between them. ``finger(device, at=level, reach=other)`` runs a gate contact's
Metal1 on to a second level of the gap, over the poly of its own column.
``pin(net, level)`` is a column that holds only the pin's landing. It does not
break an island.

Routing intent is given by net and level:

- ``wire(net, level)`` draws a horizontal Metal1 line at the level, from the
  first to the last column whose contact, strap, gate contact, contact run or
  pin of that net reaches the level. Given a list of devices, it runs only between the
  columns where those devices meet the net, so one net can cross a signal
  column along a band edge and a rail column in the gap;
- ``poly(net, level, devices)`` draws a horizontal poly bar in the gap that
  joins the fingers of the named devices;
- ``metal2(net, level, devices)`` draws a Metal2 line at a gap level with a
  Via1 in every column where the net reaches that level (a contact's strap, a
  gate contact, a contact's run, or its pin at that level when no wire of the
  net runs there), so the net passes over walls of other nets. The kit's sg13g2_sdfbbp_1 also draws Metal2 inside the cell.

The levels are ``p_edge`` and ``n_edge`` (bridges along the outer edge of
each band, beside the rails) and ``low``, ``mid`` and ``high`` in the gap.

A library cell also gives ``functions`` (its outputs as Liberty functions),
``settings`` (static select pins) and, for a pass-gate selector,
``select(net, by, low, high)``: the selector's output ``net`` passes ``low``
while ``by`` is 0 and ``high`` while it is 1. ``stage(net, output, function,
held)`` names the input of a later Schmitt stage, which the hysteresis
testbench forces from a source with every input held, and the output's
function of that net.


3.1 Switch-level check
----------------------

Before a library cell is drawn, its devices are solved as switches for every
input state. Each internal gate net is tried at both levels, and an
assignment is kept when the devices that conduct at those levels drive every
gate net and output back to the same level without joining the rails. A
Schmitt stage's feedback devices are solved with the stage, because the
wrong state of its output makes P3 or N3 fight the stack. The build stops
with the input state named when no assignment or more than one is kept, or
when an output differs from its function. A declared selector must have one
transmission gate to each source, both devices on for the chosen source and
both off for the other at every input state. A reversed selector or a NAND2
stack without one of its devices therefore stops the build. A missing
feedback device leaves the function as it is and is caught by the hysteresis
testbench instead. The check names no port to the outside, so a description
whose port names are swapped throughout is consistent to it, and only LVS
against the hand-written CDL and the logic check against the Verilog model
see that fault (F2).


4. Placement
============

Activ of a device sits against the gap, so P and N devices of unequal width
share the gap edge. Within one island the Activ steps where two neighbouring
fingers differ in width (stepped Activ). The step sits on the narrow finger's
side, Gat.d from it, so the diffusion column between them keeps the wider
width and Cnt.c around its contacts.

The levels are set once per cell:

- ``p_edge`` lies M1.e below the VDD rail and ``n_edge`` M1.e above the VSS
  rail, because a bridge runs beside the rail for more than 1.0 um;
- ``low`` and ``high`` are the lowest and highest gate-contact levels that
  keep Cnt.e from the widest N and P Activ, and ``mid`` lies between them.
  A gap level's Metal1 is as tall as a gate contact's Metal1 (Cnt.a with
  M1.c1 above and below), so wires, gate contacts and landings of one level
  merge flush. In the 3.78 um row the mid level touches both others, so the
  gap carries at most two wires at one x, unless the widest P and N devices
  together are at most 1.50 um wide. Then the three levels keep M1.b from
  each other and the gap carries three wires.

The N band's floor lies Gat.c plus Gat.d above the substrate tap or pSD.j
above the tap's pSD, whichever is higher, and the P band's ceiling lies
likewise below the well tap and pSD.i below the pSD edge. The widest device
of each row hangs from that edge. Bridges and the strap floor and ceiling sit
at fixed heights beside the rails, though, so a diffusion column under a
bridge loses contact room as its band edge moves toward the rail. Where a
column would then hold no contact, the row is moved back toward the gap by
the shortfall. A lower pSD.j or pSD.i therefore cannot leave a column
without a contact when the kit's value gives it one. In dh_pdly2_1 the n1
column under the nmid1 bridge holds exactly one contact at the kit's pSD.j,
so a lower pSD.j leaves the N row where it is.

A diffusion column's contacts fill its Activ less Cnt.c, pushed toward the
rail. Where a wire of another net passes over the column, along the band edge
or at a gap level, the contacts keep M1.b plus M1.c1 from that wire, so the
column is contacted over part of its height. A gap wire takes contacts only
where the contact pitch lets them reach the Activ's gap edge, as in a 0.66 um
N column under a low wire. A column of the wire's own net carries its strap
up to the wire. A rail net's strap runs to its rail. A column whose P and N
contacts carry the same net and no wire joins them is strapped through the
gap.

Columns are then placed left to right, each at or right of the one before.
Each column takes the least x at which every one of its shapes keeps the
table's distance from every shape of every earlier column, measured corner to
corner as the deck does. Two Metal1 shapes of one net either overlap or keep
M1.b, so no notch is left between them. Where a wire of their net passes both
columns it fills the space at its own height, so only their parts on the same
side of it count, and two poly shapes beside a bar of their net are treated
the same way. A pin column then moves right to the next 0.48 um grid point
that no other pin holds, from 0.48 um inwards. Within an island the
contact-to-gate distance (Cnt.f) and the stepped-Activ distance come from the
finger's own length in each row, so a long P finger may sit over a short N
finger. Every distance lands at the
rule's value where it is tight, so a rule taken below the kit's value moves
real shapes (F3).

The width is the last column's reach plus half of each spacing, rounded up to
whole sites, so abutted cells keep every spacing.


5. Routing
==========

A Metal2 line's Via1 sits on a Metal1 landing as wide as Via1 with V1.c on
both sides and as tall as Via1 with V1.c1 above and below, so the landing
adds little to its column's width. A landing that no wire joins and whose
Metal1 in its column holds less than M1.d, as on a gate contact with nothing
else of its net, is widened until it holds M1.d. The line is Mn.a tall, which gives
Via1 its Mn.c above and below, and it runs M2.c1 past its outer vias, or
further, evenly on both ends, where Mn.d needs a longer line. Two Metal2
lines keep Mn.b whatever their nets, unless they overlap, so lines at
neighbouring levels need the three-level gap, and a net has at most one line
at a level. M2.c1 is checked only by the kit's maximal deck and is missing
from the rule file, so its value is read from that deck's message for the
rule. The LEF abstract carries every Via1 and Metal2 shape as an
obstruction.

A wire runs from the leftmost to the rightmost of its net's shapes at its
level. A column between its ends must hold nothing of another net within the
table's distance of the wire, or the build stops naming the wire, the column
and the other net. A poly bar is checked the same way against fingers of
other nets. Because the two ends of a wire belong to its end columns during
compaction, a later column keeps its distance from the wire's end.

Every signal port has a pin column, whose landing is as tall as its level's
wire and as wide as Via1 with V1.c1 at both ends, or wider where M1.d needs
it. A wire of the port's net at the landing's level joins it to the cell. A
pin that no wire of its net reaches at its level takes a Via1 of the net's
Metal2 line at that level instead, with V1.c1 at both ends and V1.c above and
below. Its landing then stands alone, so M1.d is held by the landing itself. A
pin that meets neither stops the build. The
pin is the whole Metal1 of the port's net, so an output whose P and N contacts
sit in different columns is one pin. Wires of different nets are checked
against each other and against the rails with the spacing table, and a
column refuses poly or Metal1 of two nets closer than their rule and a notch
between its own pads.

A gate net needs at least one gate contact or a poly bar to a contacted
finger, and every contacted diffusion needs a strap, wire or rail, or the
build stops naming the net. LVS against the hand-written CDL remains the
judge of connectivity.


6. Tests
========

Each technique has a small description in tests/cases/ that the earlier
generator refused, with a hand-written CDL: a split gate column, a two-finger
device, a long P finger over a short N finger, stepped Activ, an output whose
P and N contacts sit in different columns, bridges along both band edges
beside the rails, an N row that breaks under a P island that runs on, an
input on both sides of the output wall joined by a Metal2 line to a split
column on one net whose P contact runs down to the N contact, an inverter
whose pins sit beyond the far wall and only Metal2 reaches them (gen_far_pin),
and the bridges with
0.42 um devices, whose rows are moved toward the gap (gen_narrow_bridge). A
unit test builds each and checks the technique in the written GDS, and ``make cases``
runs the kit's DRC, LVS and the LEF check on all of them through signoff
(signoff/cases.toml, only these checks, because the cases are not library
cells). The Metal2 line is tested for its via enclosures and end enclosure,
and two lines are built exactly Mn.b apart and stopped one grid step
closer. The bridge test checks that the generator draws the bridge
exactly M1.e from the rail. A gap wire at high over a wide P rail column and
one at low over a 0.66 um N rail column each take one contact from the
column, which keeps M1.b plus M1.c1 from the wire. The spacing table is
tested at each key's limit and just past it, and with two matching rows in
both orders. The switch-level check is tested on every library cell, on the
select delay with its selector reversed and with one pass gate on a single
phase, on the NAND2 without each of its eight stack and pair devices, on a
latch, a rail fight and a wrong function, and just below and past its limit
of 12 internal gate nets.

In gen_far_pin both pin landings and the via landing on the gate contact
are tested to be single boxes whose area is M1.d within one grid step of
their width. The widths hold at exactly their area and grow one step just
past it. With M1.d one grid step lower the landings fall below the kit's area,
and the kit's DRC of the cases flags them. Every library
cell is built with each band rule (Gat.c, Gat.d, pSD.c, pSD.i, pSD.j) one
grid step lower. The row move is tested on gen_bridge with devices whose output
column holds exactly one contact, and one grid step narrower and wider, and
in gen_narrow_bridge each output contact is found M1.b plus M1.c1 from its
bridge and Cnt.c inside the Activ's gap edge. A
finger exactly Act.a wide and one exactly Gat.a long build, and one grid step
less stops the build.

The generator does not read Gat.e, Cnt.g1 and Cnt.g2. The row template holds
them with room, and a test measures them in the GDS of every library cell.
Table 4 gives the least values found.

.. list-table:: Table 4. Least values of the rules measured on the library cells.
   :header-rows: 1
   :widths: 14 22 16 16 32

   * - Rule
     - Measure
     - Kit value
     - Least found
     - Where
   * - Gat.e
     - GatPoly area
     - 0.09 um²
     - 0.1771 um²
     - dh_pdly2_1
   * - Cnt.g1
     - pSD space to Cont on n+ Activ
     - 0.09 um
     - 0.10 um
     - well tap contacts, every cell
   * - Cnt.g2
     - pSD overlap of Cont on p+ Activ
     - 0.09 um
     - 0.10 um
     - substrate tap contacts, every cell
