=====================
Critical charge bench
=====================

A particle strike on a diffusion collects charge on the net of that
diffusion, and the cell fails when its output moves far enough to be taken
for a data change. The injection bench (dehyst/sim/injection.py) finds the
least charge that does this on every internal net of a cell's extracted
netlist, and sets it beside the same figure for the kit cell that the dehyst
cell replaces and for a chain of kit inverters of equal delay.


1. Method
=========

Every internal net of the netlist that signoff hands over is hit in every
input state, each setting of S included. Identical stages of a cell may be
hit once, on the stage nearest the output, but none of the drawn cells has
two. The two Schmitt stages of dh_pdly2_1 have equal devices, but n1 also
drives the inverter to the second stage and is selected with S low, so
every net of the four cells is hit. The strike is a double-exponential
current (ngspice EXP source with both delays equal, 5 ps rise and 50 ps fall
time constants), so an amplitude I carries the charge I x 45 ps. The peak
current is about 0.70 I. A net that carries only p+ diffusion is raised, a
net with only n+ diffusion is lowered, and a net with both is pushed towards
the rail it does not rest at, as read from an operating point of the state.
A net with no diffusion is listed and not hit.

The output drives the D input of a kit sg13g2_dfrbp_1 (clock low, reset
high). The flip-flop, the kit references and the inverters of the chain are
all taken from their ``signoff extract`` netlists, as the cell is, so every
circuit carries its wiring capacitance. A strike fails the cell
when the output moves more than 10 % of the corner's VDD from the level it
holds just before the pulse (120 mV at tt, 108 mV at ss).

Each net and state is searched in one ngspice process. The top of the range
(1000 fC) runs first and the bottom (0.1 fC) second. A net that the top
charge does not upset reads "> 1000 fC" and one that the bottom charge upsets
reads "< 0.1 fC". Otherwise ten log-scale halvings follow, which leave a
bracket of 0.9 %, and the critical charge is its geometric mean. Every
transient takes a largest step of 2 ps. ngspice decides each step from its
exact excursion and prints the decision with the levels, which confirm it
wherever they lie clear of the limit by more than their rounding (10 uV).
The bench checks the record of every run. The output must rest at its operating point before the pulse, each
charge must be the one that the search asks for, and a run that leaves the
output within the limit must end with every internal net that drives a gate
back within 5 % of VDD of its resting level, so that no disturbance is still
on its way to the output. A run that breaks any of these, or that ngspice
does not finish, stops the bench, so it is never counted as an upset or as
a pass. A net that leaves the range from -0.5 V to VDD + 0.5 V in the least
upsetting run is marked, because the models hold only inside it. The top of
the range drives nearly every net out of it, so the mark means something only
beside a finite charge.

The window after the pulse is twice the longest delay of the circuits hit in
the run, and at least 1 ns. A stack node behind a source follower (nmid of a
Schmitt stage, for example) recovers over nanoseconds without driving any
gate, so only gate-driving nets are held to the settling check.


2. Comparison circuits
======================

The kit reference and the chain are measured in the same run as the cell,
at the same corner and under the same load. For a buffer or delay cell the
reference is the kit delay gate (sg13g2_dlygate4sd1_1, sd2_1 or sd3_1)
nearest in delay at the Verilog grid point (input slew 0.0966 ns, load
0.0234 pF, the mean of the rising and falling 50 % delays). For a logic
cell it is the kit cell of the same function (sg13g2_nand2_1 for
dh_stnand2_1). A cell with a setting picks its reference and chain for each
setting from that setting's delay, and its ratio is the least over the
settings of its least charge in that setting over the reference's. The chain
is sg13g2_inv_1 stages with the cell's polarity, at least two stages, with
the stage count nearest the cell's delay. It is hit at its last internal
node, and the kit reference at every internal node in every state. Where a
reference has no internal node the outputs of the cell and the reference are
hit as well.

The bench prints ``qcrit_fc`` (the cell's least charge over nets and states),
``kit_ratio`` (the cell's least charge over its reference's) and
``chain_ratio`` (over the chain's). Each ratio divides the lower end of the
cell's bracket by the upper end of the comparison's, so it holds whatever the
search left inside the brackets. A cell net below the range gives a ratio of
0, and a comparison circuit that no charge in the range upsets stops the
bench. A logic cell also prints the least charge of the nearest kit delay
gate, which gates nothing. The locked rows hold ``kit_ratio`` to at
least 1.0 at tt and ss, and print ``chain_ratio`` as a stretch goal.


3. Self-test
============

The bench ``inj_selftest`` runs the same pulse, sense and search code on
circuits with known answers before any cell figure is read. A 10 fF
capacitor with a 1 GOhm restoring resistor and no other load is struck as a
p+ node and must give C x 0.1 x VDD within 2 % (``charge_ratio``). Its
rows hold at tt and ss. Three cases must move their node the way the sense
rule says (``sense_cases``): a node with only n+ diffusion resting high
(an off NMOS drain pulled to VDD) must fall, a node with only p+ diffusion
resting low (an off PMOS drain pulled to VSS) must rise, and a stage output
of dh_stbuf_1 with both diffusions resting high (n1 with A low) must fall.
The expected direction of each case is written in the bench and never taken
from the sense rule. The third case uses the netlist that signoff hands the
bench, because a signoff bench must measure a cell of the library. The planted fault F4 turns
the current source round and must fail ``sense_cases``.


4. Cross-checks
===============

The charge figure is checked against a hand calculation by the lone
capacitor of the self-test. The search is checked by direct runs
(``make injcheck``): dh_stbuf_1's n1 with A low is bisected at tt, and the
same deck is run at 0.9 and 1.1 times the result. The first must leave the
output within the limit and the second must upset it. Node spacings are the
least Activ-to-Activ distance between the diffusions of two internal nets,
read from the GDS with klayout.db after its nets are named by a match to the
CDL (dehyst/layout/spacing.py). One pair of dh_stbuf_1 is worked by hand from
the GDS coordinates in tests/test_spacing.py.


5. Results
==========

Table 1 gives each cell's least charge beside its comparison circuits, from
the benches inj_CELL of the sign-off run in the clean-clone CI run of
commit ec9b043 (2026-12-20), with the time that each bench took. signoff
ran the benches one process each, beside the hysteresis benches, on eight
cores.

.. table:: Table 1. Least critical charge in fC, node and state.

   ============  ======  ===================  ===========================  ============  =====  ==========
   Cell          Corner  Cell                 Kit reference                Chain         Ratio  Time (s)
   ============  ======  ===================  ===========================  ============  =====  ==========
   dh_stbuf_1    tt      12.2 n1 A=0          sd1_1 11.3 net1 A=0          4 inv, 18.0   1.075  93
   dh_stbuf_1    ss      8.94 n1 A=0          sd1_1 8.32 net1 A=0          4 inv, 12.5   1.065  100
   dh_stdly2_1   tt      11.5 pmid2 A=1       sd3_1 8.94 net3 A=0          16 inv, 18.0  1.275  140
   dh_stdly2_1   ss      7.81 pmid2 A=1       sd3_1 6.76 net3 A=0          16 inv, 12.5  1.144  158
   dh_pdly2_1    tt      11.9 sel A=0 S=1     sd2_1 11.4, sd3_1 8.94       10, 16 inv    1.241  321
   dh_pdly2_1    ss      9.43 sel A=0 S=1     sd2_1 8.39, sd3_1 6.76       10, 16 inv    1.264  412
   dh_stnand2_1  tt      5.65 n2 A=0 B=1      nand2_1 5.26 net1 A=1 B=0    9 inv, 18.0   1.065  169
   dh_stnand2_1  ss      4.05 n2 A=1 B=1      nand2_1 3.67 net1 A=1 B=0    9 inv, 12.5   1.094  172
   ============  ======  ===================  ===========================  ============  =====  ==========

The kit cells are named without their sg13g2\_ and sg13g2_dlygate4 prefixes.
dh_pdly2_1 is compared with sg13g2_dlygate4sd2_1 while S is low (delay
336 ps at tt) and with sg13g2_dlygate4sd3_1 while S is high (474 ps), and
its ratio is set by S low. The nearest delay gate of dh_stnand2_1 is
sg13g2_dlygate4sd2_1, whose least charge is 11.4 fC at tt and 8.39 fC at
ss. The cell benches took 1565 s in all, the longest 412 s.

In the same run the self-test gave 1.2 fC at tt and 1.08 fC at ss for the
lone capacitor (charge_ratio 1.0021 and 0.9995) and passed its three sense
cases at both corners. The direct runs of ``make injcheck`` bisected n1 of
dh_stbuf_1 with A low at 12.24 fC. At 0.9 times it (11.02 fC) the output
moved 33.6 mV, within the 120 mV limit, and at 1.1 times it (13.47 fC) it
moved 362.4 mV.


6. Sizing of the last Schmitt stage
===================================

The least charge of a buffer is set by the output of its Schmitt stage, and
that of a delay cell by the last Schmitt stage, so two sizings of that stage
were drawn beside each of dh_stbuf_1 and dh_stdly2_1, passed the kit DRC and
LVS, and were run through this bench and the hysteresis bench. The variants
are kept on the branch sizing (commits bd4eb97 and 3a0ea2a for dh_stbuf_1,
c0c5be0 and fa40d7d for dh_stdly2_1) and were run with the bench of commit
8979600, whose ratios are the geometric means of the brackets. Table 2 gives
the results.

.. table:: Table 2. Sizings of the last Schmitt stage (tt / ss).

   ============  ===================================  =====  ===========  ===============  ===============  ===============  ==========
   Cell          Sizing                               Sites  Delay (ps)   Least (fC)       kit_ratio        chain_ratio      Margin (mV)
   ============  ===================================  =====  ===========  ===============  ===============  ===============  ==========
   dh_stbuf_1    as drawn                             8      188.6/274.7  12.2/8.94        1.084/1.075      0.679/0.717      64.5
   dh_stbuf_1    stage 1.5 x, two fingers             11     176.7/256.2  16.9/12.1        1.499/1.459      0.939/0.973      64.5
   dh_stbuf_1    P3 and N3 1.5 x                      8      195.3/284.2  12.5/9.18        1.104/1.104      0.692/0.737      88.5
   dh_stdly2_1   as drawn                             15     476.2/720.0  11.5/7.81        1.286/1.155      0.638/0.626      54.5
   dh_stdly2_1   P4, P5, N4, N5 1.5 x, P6 1.12 um     18     558.5/848.0  16.9/11.6        1.894/1.715      0.939/0.931      43.5
   dh_stdly2_1   P6 1.12 um, N6 0.675 um              15     484.1/732.2  11.6/7.95        1.298/1.176      0.644/0.638      67.5
   ============  ===================================  =====  ===========  ===============  ===============  ===============  ==========

The delay is the bench's mean of the rising and falling delays at the
Verilog grid point, and the margin is the least over tt, ss, sf and fs
across the supply and temperature box. A wider stage raises the least
charge by 38 to 47 %, but it costs three sites and, in dh_stdly2_1, 17 % of
delay, because the larger stage loads n1 behind the long first stage. Wider
feedback devices keep the site count and add margin, but raise the charge by
only 1 to 3 % and cost 2 to 4 % of delay. No variant wins at equal or smaller
area and delay, so both cells stay as drawn.

The least charge of dh_stdly2_1 (pmid2 with A high) moves X above its own
rail, from 1.20 V to 1.32 V, rather than towards the other level. The
specification counts an excursion either way, and the kit gates are judged
the same way. In the same runs the least charge that moves X towards the
other level was about 18.8 fC at tt, at n1 with A low.

dh_pdly2_1 and dh_stnand2_1 missed their kit references as first drawn
(ratios 0.80 and 0.59 at tt) and were resized, as doc/cells.rst describes in
Sections 4 and 3.
