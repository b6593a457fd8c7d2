============
dehyst cells
============

Each cell starts with the feedback Schmitt inverter of the first reference
document (Section II.A, Fig. 1(a)), with every body tied to its rail. In the
stage, P1 and P2 (N1 and N2) form the input stack, pmid (nmid) is their shared
node, and P3 (N3) is the feedback device from the output to that node.


1. dh_stbuf_1
=============

dh_stbuf_1 is a Schmitt stage followed by an inverter (X = A). Table 1 gives
its devices.

.. table:: Table 1. Devices of dh_stbuf_1, W / L in um.

   ======  ============  ============  ==========================
   Stage   P             N             Feedback P3, N3
   ======  ============  ============  ==========================
   1       1.12 / 0.13   0.74 / 0.13   0.55 / 0.13, 0.42 / 0.13
   output  1.12 / 0.13   0.74 / 0.13   none
   ======  ============  ============  ==========================

The output inverter shares its rail column with P1 and N1. pmid and nmid run
as Metal1 bridges along the outer edges of the bands, so the gap between the
rows carries only A and n1. P3 and N3 sit in their own islands at the right
end, one column apart, so that P3's VSS strap passes over N3's finger and
N3's VDD strap passes the end of the P row. The cell takes 8 sites.


2. dh_stdly2_1
==============

dh_stdly2_1 is two Schmitt stages in series (X = A). The first stage gives the
delay, and the second drives X. It is matched to sg13g2_dlygate4sd3_1 at the
Verilog grid point (input slew 0.0966 ns, load 0.0234 pF, tt). Table 2 gives
its devices.

.. table:: Table 2. Devices of dh_stdly2_1, W / L in um.

   ======  ==================  ==================  ==========================
   Stage   Stack P             Stack N             Feedback P, N
   ======  ==================  ==================  ==========================
   1       1.12 / 0.25         0.39 / 0.13         1.12 / 0.13, 0.74 / 0.13
   2       2.24 / 0.13, ng 2   1.48 / 0.13, ng 2   0.90 / 0.13, 0.45 / 0.13
   ======  ==================  ==================  ==========================

2.1 Sizing
----------

The output slew sets the design. A long, narrow first stage gives delay, but
the slow tail of n1 then reaches X, so the first stage takes its delay in
other ways. Its long P gates couple the input edge onto n1, which adds to the
rise delay, and its wide feedback devices make the stack fight the feedback
before n1 moves, which adds to both delays at little cost in slew. Its P
length (0.25 um) balances the fall against the rise, and its N width
(0.39 um) sets the rise. The second stage drives X through two-device stacks,
so each stack device has two fingers at the band's full width.

The first-stage sizes were found on the schematic with scratch decks at tt,
which are not kept. A scan of about 1,100 sizings gave the sensitivities
below, and the extracted netlist then moved the P length from 0.235 to
0.25 um and the N width from 0.41 to 0.39 um.

- 0.01 um more first-stage P length adds about 16 ps to the fall delay and
  4 ps to the rise delay.
- 0.02 um less first-stage N width adds about 17 ps to the rise delay and
  1.3 ps to the rise slew.

The second stage sets the cell's least hysteresis margin, which is read with
n1 forced from a source. P6 against P4 sets its V_HL, and N6 against N4 its
V_LH. Both thresholds move towards mid-rail at 125 C, V_HL furthest at sf and
V_LH furthest at fs. With feedback devices of 0.30 um, V_HL crossed mid-rail
by 5.5 mV at sf, 1.08 V and 125 C. P6 is now 0.90 um, and N6 0.45 um, which
brings the least margins at sf and fs to within 2 mV of each other. Against
the 0.30 um devices, the wider pair adds 14.1 ps to the rise delay, 8.2 ps to
the fall delay, 1.9 ps to the rise slew and 1.5 ps to the fall slew. Wider
devices were tried on a copy of the extracted netlist, where a further
0.1 um on P6 gained 6 mV of margin at sf.

The figures below are from scratch runs on 2026-12-20 on the extracted cell.
Table 2.1 gives the timing at the grid point, from
``python3 -m dehyst.sim.characterise --cells dh_stdly2_1 --corners tt``.

.. table:: Table 2.1. Timing of dh_stdly2_1 at the Verilog grid point, tt, in ps.

   ==================  ===========  =====================================
   Figure              dh_stdly2_1  Limit
   ==================  ===========  =====================================
   cell_rise           462.6        417.2 to 510.0
   cell_fall           491.4        432.2 to 528.2
   mean of the two     477.0        448.3 to 495.5
   rise_transition     130.9        at most 135.1
   fall_transition     115.8        at most 119.9
   ==================  ===========  =====================================

Table 2.2 gives the least margin over the supply and temperature box (1.08 and
1.32 V, -40 and 125 C) at each process corner, from
``signoff sim signoff/dehyst.toml hyst_dh_stdly2_1 --corner CORNER -j 3``.
Every least value comes from the sweep of n1.

.. table:: Table 2.2. Least hysteresis margin of dh_stdly2_1 over the box.

   ======  ===========  ==============  ===========
   Corner  Margin (mV)  Point           Threshold
   ======  ===========  ==============  ===========
   tt      79.5         1.08 V, 125 C   V_HL
   ss      93.5         1.32 V, 125 C   V_LH
   ff      65.5         1.08 V, 125 C   V_HL
   sf      54.5         1.08 V, 125 C   V_HL
   fs      56.5         1.32 V, 125 C   V_LH
   ======  ===========  ==============  ===========

Table 2.3 gives the least margin and width over 30 mismatch samples, from the
same command with ``--samples 30``.

.. table:: Table 2.3. Least figures of dh_stdly2_1 over 30 mismatch samples.

   ===================  ===========  ==========
   Corner               Margin (mV)  Width (mV)
   ===================  ===========  ==========
   tt, 1.20 V, 25 C     91.5         200.0
   ss, 1.08 V, 125 C    84.5         179.0
   ===================  ===========  ==========

2.2 Layout
----------

The output stage is one island in each row, with the N row one column left of
the P row, so that every column holds a contact in one row and a finger in the
other. The order of each row is a single path through its devices
(VSS, P6, pmid2, P5, X, P5, pmid2, P4, VDD, P4, pmid2 in the P row). pmid2 and
nmid2 cross the output column as bridges along the band edges, and the rail
columns as wires in the gap. All n1 fingers share one poly bar, which also
reaches the first stage's feedback fingers. P6 and N6 grow from the gap
towards their rails, so their width does not move any column. The first stage
follows with its feedback islands staggered as in dh_stbuf_1. The cell takes
15 sites, against 9 for sg13g2_dlygate4sd3_1, because the second stage has
four two-finger stack devices and each stage has its own feedback islands.


3. dh_stnand2_1
===============

dh_stnand2_1 is the Schmitt NAND2 of the first reference document (Fig. 4(a),
first stage), with Y = !(A & B). The N stack runs from VSS through B, A, nmid,
A and B to Y, and N3 holds nmid towards VDD while Y is high. The P devices
form two parallel pairs, VDD to pmid and pmid to Y, and P3 pulls pmid towards
VSS while Y is low. Table 3 gives its devices.

.. table:: Table 3. Devices of dh_stnand2_1, W / L in um.

   ========  =================  ===================================
   Devices   W / L              Between
   ========  =================  ===================================
   NB1, NA1  0.90 / 0.13        VSS to n1, n1 to nmid
   NA2, NB2  0.90 / 0.13        nmid to n2, n2 to Y
   N3        0.90 / 0.13        VDD to nmid, gate Y
   PA1       2 x 0.78 / 0.13    VDD to pmid
   PB1       0.80 / 0.13        VDD to pmid
   PA2       2 x 1.00 / 0.13    pmid to Y
   PB2       2 x 0.70 / 0.13    pmid to Y
   P3        1.00 / 0.13        VSS to pmid, gate Y
   ========  =================  ===================================

3.1 Sizing
----------

A particle strike sets the P widths. With A low and B high the stack node n2
hangs on Y through NB2, so a strike on its n+ diffusion pulls Y down, and
only the A path (PA1 and PA2 in series) holds Y up. With the first sizing
(every P device 0.84 um, N 0.66 um, 8 sites) n2 took 3.09 fC at tt against
5.26 fC at the stack node of sg13g2_nand2_1, a ratio of 0.59. Probes that
scaled the extracted netlist showed that PA1 and PA2 both need two fingers:
with every device one finger at the tallest bands that the layout allows the
ratio was about 0.74, with only PA2 doubled about 0.94, and with only PA1
doubled about 0.85. The A devices therefore take two fingers each and the
B devices stay smaller. N3 takes the stack's 0.90 um, and with PB2 at
2 x 0.70 um this sizing gave more margin at ff than the first of 12 sites
(Table 3a).

The sweep with A and B tied sets the feedback sizes. Both P pairs then turn
on together and fight P3, which raises V_HL towards mid-rail. P3 takes the
full 1.00 um of the P band, and PB1 stays below the band, so that this margin
holds at the hot corners with a fast P. The figures below come from
``signoff sim signoff/dehyst.toml hyst_dh_stnand2_1`` on the extracted netlist
of the drawn cell (runs of 2026-12-20 on the branch that drew it), with
``--corner`` set to each process corner over the box of 1.08 and 1.32 V and
-40 and 125 C, and ``--samples 30`` at tt and ss:

- Width at tt 336 mV. Least margin tt 52.5 mV, ss 75.5 mV, fs 78.5 mV.
- ff 26.5 mV and sf 27.5 mV, both at 125 C, on V_HL of the tied sweep.
- Over 30 mismatch samples the margin is 83.5 to 97.5 mV at tt and 66.5 to
  78.5 mV at ss, and the width 325 to 348 mV at tt.

The margin at ff and sf, 125 C, is the thinnest of the library. Table 3a
compares the sizings that were drawn and extracted, with the critical charge
over that of sg13g2_nand2_1 from the injection bench of that branch (the
geometric means of the brackets) and the delay at the Verilog grid point.

.. table:: Table 3a. Sizings of dh_stnand2_1 (ratio at tt / ss).

   =============================================  =====  ===========  ===========  ======  ==========
   Sizing                                         Sites  Ratio        Margin (mV)  Width   Delay (ps)
   =============================================  =====  ===========  ===========  ======  ==========
   first sizing, all P 0.84, N 0.66               8      0.588/0.655  42.5         323     353.9
   PA2 and PB2 two fingers, three gap levels      11     0.783/0.828  30.5         318     342.0
   PA1 2 x 0.78, PA2 and PB2 2 x 1.00, N3 0.60    12     1.074/1.104  21.5         311     284.4
   as drawn (PB2 2 x 0.70, N3 0.90)               12     1.075/1.104  26.5         336     304.3
   =============================================  =====  ===========  ===========  ======  ==========

The wider P devices also speed the rising output, so the cell is faster than
it was at 8 sites (README, Table 4), and it is still slower than
sg13g2_nand2_1, because its pull-down is a stack of four N devices.

3.2 Layout
----------

The P row is one chain from VDD to P3's VSS: PB1, the two fingers of PA1,
the two of PA2 side by side on one poly bar for A, the two of PB2, and P3.
The N stack runs from under the inner VDD column to the Y column, with NB1
in a split column under the second finger of PA1, and N3's island starts
under P3 and sits staggered as in the buffer. The bands are sized for two
wires in the gap: 1.00 um of P and 0.90 um of N leave 0.92 um between them,
the least that keeps the poly of the split column apart. The cell needs no
Metal2 and takes 12 sites, three times the area of sg13g2_nand2_1. A layout
with three wires in the gap and narrower bands fitted 11 sites but reached a
ratio of only 0.78, and the devices that the ratio needs span 5.715 um,
against 4.80 um for 10 sites.


4. dh_pdly2_1
=============

dh_pdly2_1 is a delay of one or two Schmitt stages, picked by a static select
S (X = A at either setting). The first Schmitt stage gives n1 = !A. An
inverter and a second Schmitt stage give n2 = !A one stage later. A
transmission gate passes n1 to sel while S is low, a second one passes n2
while S is high, and the output inverter gives X from sel. A select inverter
gives SB for the gates. S has no timing arc to X, so the Liberty and the
Verilog model carry the A arcs under the conditions !S and S, and both note
that S must be held steady while A moves. Table 4 gives the devices.

.. table:: Table 4. Devices of dh_pdly2_1, W / L in um.

   ===============  ============  ============  ==========================
   Part             P             N             Feedback P, N
   ===============  ============  ============  ==========================
   Schmitt stages   0.84 / 0.13   0.58 / 0.13   0.42 / 0.13, 0.32 / 0.13
   inverter n1, m   0.56 / 0.13   0.42 / 0.13   none
   select inverter  0.56 / 0.13   0.42 / 0.13   none
   pass gate of n1  2 x 0.84      0.58 / 0.13   none
   pass gate of n2  0.84 / 0.13   0.58 / 0.13   none
   output inverter  2 x 0.56      2 x 0.58      none
   ===============  ============  ============  ==========================

The Schmitt stages are the buffer's stage at three quarters of its widths, so
their thresholds stay close to the buffer's. sel feeds a plain inverter, so
it is the cell's weakest node under a particle strike. With A low it rests
high and is restored from n1 or n2 through the P device of the passing gate,
so the pass gates set its critical charge. The pass gate of n1 has a second
P finger because with S low the cell is compared with
sg13g2_dlygate4sd2_1, whose weakest node is harder than that of
sg13g2_dlygate4sd3_1, the reference with S high. The output inverter's N
fingers were widened with the pass gates, which holds sel low harder with A
high and speeds the falling output.

Table 4a compares the sizings that were tried, as the ratio of the cell's
least critical charge to its kit reference's from the injection bench (the
geometric means of the brackets, runs of 2026-12-20 on the branch that
resized the cell). Only the first and the last rows were drawn and
extracted. The others scaled device widths in the extracted netlist of the
first and hit sel alone, and the chosen sizing's scaled probe came within
3 % of its extracted figure. A dash marks a sizing whose layout was not
worked out, and a single ratio one that was run at tt only.

.. table:: Table 4a. Sizings of dh_pdly2_1 (ratio at tt / ss, delays at tt with S low / high).

   ==============================================================  =====  ===========  ===========
   Sizing                                                          Sites  Ratio        Delay (ps)
   ==============================================================  =====  ===========  ===========
   first sizing (pass gates 0.56 / 0.42, output N 2 x 0.37)        26     0.80/0.835   329.0/454.1
   pass gates 0.84 / 0.58, output N 2 x 0.58                       26     1.009/1.066  326.8/456.7
   output inverter 2 x 1.12 / 2 x 0.74                             -      0.91         319.6/445.2
   every Schmitt device 1.5 x                                      -      0.85         285.4/416.7
   both pass gates with two P fingers                              29     1.27/1.30    342.3/479.4
   as drawn (pass gate of n1 with two P fingers)                   28     1.252/1.275  336.1/474.0
   ==============================================================  =====  ===========  ===========

A wider Schmitt stage does not fit the row heights that the gap wiring
leaves, and it helps little, because sel is held through the pass gate, not
by the stage. A Schmitt output stage in place of the output inverter gave
1.39 at tt only because its extra delay of about 150 ps moved both settings
to sg13g2_dlygate4sd3_1; against sg13g2_dlygate4sd2_1 it gave 1.10.

4.1 Layout
----------

The first stage, the inverter and the second stage run left to right as in
dh_stbuf_1, with the inverter turned so that it shares its rail column with
the second stage. The pass gate of n2, the output inverter, the pass gate of
n1 and the select inverter follow. Each pass gate is an island of its own,
with its source, its split gate column and sel. The output inverter has one
finger on each side of X, and each finger is split on sel, with its P
contact run down to the N contact, so that S can pass between the P and N
contacts as one poly bar at mid. That bar joins the S fingers of both pass
gates and of the select inverter.

Three nets cannot reach their columns in Metal1 or poly, because walls of
other nets stand in the way: SB, whose contacts on the two pass gates lie
inside the walls of n1, n2 and sel, and n1 and n2, whose pass gates stand
away from their stages. Each of them runs on one Metal2 line (n1 at low, SB
at mid, n2 at high), with a Via1 where it meets its own Metal1. Every device
is at most 0.84 um (P) or 0.58 um (N) wide, so the three gap levels keep
Mn.b between their Metal2 lines. The second P finger of the pass gate of n1
stands beside the first with no N partner, and its sel diffusion joins the
first one's along the edge of the P band. The cell takes 28 sites, two more
than two sg13g2_dlygate4sd1_1 and a sg13g2_mux2_1. Without the second finger
it took 26, but the critical charge with S low then cleared its kit
reference by under 1 % in a probe of the widths alone, too little to hold
after extraction.


5. Pin antenna areas
====================

The LEF abstract of every cell gives each input's gate area
(ANTENNAGATEAREA) and each output's diffusion area (ANTENNADIFFAREA), in
the form that the kit's LEF uses, so that the block flow's antenna repair
can read them. The LEF writer traces each pin's net through Activ, GatPoly,
Cont, Metal1, Via1 and Metal2 of the GDS with KLayout. The gate area is
GatPoly over Activ on the net, and the diffusion area is Activ outside
GatPoly on the net. The same method gives the kit LEF's figures for
sg13g2_buf_1 (A 0.1807 um2, X 0.7086 um2) from the kit's GDS. Table 5 gives
the figures of the committed LEF, which ``make lef`` wrote at commit 8450e5c
for dh_stbuf_1 and dh_stdly2_1 and at commit ec9b043 for the resized
dh_pdly2_1 and dh_stnand2_1.

.. table:: Table 5. Pin antenna areas in um2.

   ============  ===  ===============  ===============
   Cell          Pin  ANTENNAGATEAREA  ANTENNADIFFAREA
   ============  ===  ===============  ===============
   dh_stbuf_1    A    0.4836
   dh_stbuf_1    X                     0.7905
   dh_stdly2_1   A    0.6614
   dh_stdly2_1   X                     0.802
   dh_pdly2_1    A    0.3692
   dh_pdly2_1    S    0.4212
   dh_pdly2_1    X                     1.1172
   dh_stnand2_1  A    0.6968
   dh_stnand2_1  B    0.52
   dh_stnand2_1  Y                     1.478
   ============  ===  ===============  ===============

Each gate area equals the sum of W x L over the pin's gates in the cell's
CDL, and each diffusion area equals the sum of the extracted netlist's drain
and source areas on the output.
