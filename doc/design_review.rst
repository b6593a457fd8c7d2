====================
dehyst design review
====================

Every dehyst cell but dh_adjbuf_1 starts with the feedback Schmitt inverter
of the first reference document (Section II.A, Fig. 1(a)), with every body tied
to its rail. Buffers add an inverter, delay and hold cells chain further Schmitt
stages, and the two-input gates put a second input on each stack of the stage.
The findings against this design are kept below with their severity, the fix or
the reason for none, the test or run that covers each, and its state.

The library is built in numbered steps. Step 1 (rule table, row template,
generator, dh_stbuf_1 through layout and sign-off, with F3) and step 2
(characterisation, Liberty, Verilog and the hysteresis testbench of
dh_stbuf_1, with F1) are built, and so is step 3 (the generator in parts
with the kit's drawing techniques, dh_stbuf_1 in 8 sites, dh_stdly2_1, and
dh_pdly2_1 and dh_stnand2_1 with F2). The margin rows then gained the
kit's process corners over the supply and temperature box and under mismatch,
and the cells were repaired to hold them (Sections 7 and 8). Step 4 added the
hold-fix block and the fast corner, and step 5 the injection testbench with
F4, after which dh_pdly2_1 and dh_stnand2_1 were resized to be at least as
hard to upset as their kit references at tt and ss (Section 9). The flow's
own hold repair, the datasheets, the theory and IPDR studies with
dh_adjbuf_1, and the second-release cells follow.


1. Findings of the plan's design review
=======================================

The plan's design review filed the eleven findings of Table 1 before design
work started.

.. list-table:: Table 1. Findings DR1 to DR11.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - DR1
     - high
     - Removing N3 from dh_stbuf_1 (F1) leaves a width far above 40 mV,
       because P3 alone still shifts V_HL. A width limit cannot catch F1.
     - The hysteresis bench also prints margin_mv, held to at least 20 mV at
       both corners (dehyst library specification, R6.6). F1 must fail
       margin_dh_stbuf_1.
     - F1 [[fault]] (tests/faults/f1_no_n3.patch, planted by the faults
       check of every signoff run) and the bench hyst_dh_stbuf_1
     - covered, step 2
   * - DR2
     - high
     - dh_pdly2_1 drawn as two Schmitt buffers, a selector and an output
       inverter gives X = !A. LVS passes against a CDL drawn from the same
       composition.
     - The selector takes n1 (first Schmitt stage) or n2 (inverter and second
       Schmitt stage), both equal to !A, and the output inverter gives X = A.
     - signoff logic on dh_pdly2_1
     - covered, step 3 (logic of dh_pdly2_1 passes in the clean-clone CI
       run of commit d9653e4)
   * - DR3
     - high
     - X = A at either setting of S, so an S to X arc has no output edge. The
       characteriser stops, and a written arc fails the Liberty and arc
       checks.
     - S is a static select with pin capacitance and internal power only. The
       A arcs carry when conditions on S, the hysteresis bench sweeps A at
       each setting, and the block holds S by case analysis.
     - signoff liberty and arcs on dh_pdly2_1
     - covered, step 3 (liberty and arcs pass in the same run, with the A
       arcs under !S and S and no arc from S)
   * - DR4
     - high
     - dh_stbuf_4 composed as a Schmitt stage, an inverter and a 4x inverter
       has three inversions (X = !A).
     - A Schmitt stage of twice the width drives the 4x inverter directly.
     - signoff logic on dh_stbuf_4
     - open, step 7
   * - DR5
     - high
     - The injection self-test compared a kit inverter's output charge with
       C_node x VDD/2. The on transistor removes most of the charge, so a
       correct bench fails its self-test, no cell is measured and F4 catches
       nothing.
     - The self-test uses a circuit with an exact answer, 10 fF with a
       restoring resistor, and a positive charge must raise the node. The kit
       inverter's charge is recorded only. DR12 raises the resistor from
       1 MOhm to 1 GOhm.
     - injection self-test command and F4 [[fault]]
     - open, step 5
   * - DR6
     - medium
     - F3 as a Gat.b reduction moves no shape, because a contact sits between
       every two gates of dh_stbuf_1. Rules that only the maximal deck checks
       would be missed as well.
     - F3 reduces Cnt.b by 10 nm, a spacing that dh_stbuf_1 draws at exactly
       its minimum.
     - tests/test_layout.py (a Cont to Cont gap equal to Cnt.b in the built
       cell) and the F3 [[fault]] with tests/faults/f3_cnt_space.patch, which
       the faults check of every signoff run plants and the kit DRC flags
     - covered, step 1
   * - DR7
     - high
     - Injection over every node with 20 bisection steps at both corners was
       estimated at about 19,000 transients and at least 53 minutes on two
       cores, against 8 minutes budgeted.
     - Only internal nodes are hit, with 10 log steps from a bracket and a
       2 ps maximum step. Kit gates run once per corner, identical stages
       once, every node at tt and the three weakest nodes at ss.
     - CI stage times in the build log. In the clean-clone CI run of
       commit ec9b043 the injection benches of four cells took 1565 s of
       bench time at tt and ss, inside a signoff run of 795 s on eight cores.
     - covered for four cells. Kit gates and the chain are hit in every
       cell's run (DR21), and every node is hit at ss too (DR19).
   * - DR8
     - high
     - signoff run overran its budget. Injection ran twice, fault builds
       rebuilt the library, and the time of the abutment check was unknown.
     - The hysteresis and injection benches run once, inside signoff run,
       fault builds call partial make targets, step 1 times the abutment
       check, and signoff run has 28 minutes of the CI budget.
     - the stage times that .ci/run prints (install, unit tests, build,
       signoff run) and the time of ``signoff run --only abutment``, which
       batches its junctions into one DRC run
     - measured. The signoff run with the injection benches took 795 s of a
       CI run of about 18 minutes (commit ec9b043, eight cores).
   * - DR9
     - medium
     - With the output node counted, every cell's least critical charge ties
       the kit's, because the output inverters match. Without it, the output
       of a Schmitt stage is weaker than an inverter chain's node, because
       stacks drive it.
     - Only internal nodes are hit, each reported with its distance from the
       output. In delay and hold cells every internal node feeds a Schmitt
       input, and two sizings of the last stage are compared.
     - injection study table
     - open, step 5
   * - DR10
     - low
     - A node with no restoring path runs far beyond the rails without an
       upset, so bisection ends at the top of its range. A node that rests
       between the rails has no defined push sense.
     - Both range ends run first and report "> 1000 fC, no upset" or
       "< 0.1 fC". A node outside -0.5 V to VDD + 0.5 V is flagged. The push
       sense follows the node's diffusion (DR12).
     - bisection unit tests past each end
     - open, step 5
   * - DR11
     - low
     - The kit's rule file spells rule names with an underscore (Gat_b), so a
       lookup of Gat.b stops the first build.
     - The lookup maps the dot to the underscore.
     - tests/test_rules.py (Gat.b to Gat_b, and a missing rule, a garbled rule
       file and the kit name nokit each stop with a message naming them)
     - covered, step 1


2. Cases of the second review
=============================

A second review of the plan filed the cases R2-1 and R2-2 of Table 2. R2-1 was
checked with the schematic probes of Section 7, and R2-2 by reading the build
order against the text of ``signoff help spec``. The third case, ramp-check,
came from a scratch probe of the cross-check that compares a triangular
transient with the DC sweep.

.. list-table:: Table 2. Cases R2-1, R2-2 and ramp-check.
   :header-rows: 1
   :widths: 6 24 28 7 27 8

   * - ID
     - Failing case
     - What the probe showed
     - Severity
     - Fix or rule adopted
     - State
   * - R2-1
     - The NAND2 and NOR2 hysteresis benches hold the other input at its
       non-controlling level and never sweep both inputs together. With both
       inputs falling, two parallel P1 devices of the NAND2 fight P3 and raise
       V_HL towards mid-rail. In the NOR2 two N1 devices fight N3 and lower
       V_LH.
     - doc/probes/stnand2_tied.sp, run on 2026-12-19, tt. Tying A and B raises
       V_HL by 62 mV. With P3 = 0.15 um the margin falls from 68.5 mV to
       6.5 mV, below the 20 mV of R6.6, while the one-input sweep passes. At
       the start width of 0.55 um it falls from 120.5 mV to 58.5 mV.
       In doc/probes/stnor2_tied.sp (same date) tying lowers V_LH by 60 to
       61 mV, and the least margin is 54.5 mV at N3 = 0.15 um. The case
       holds.
     - high
     - The hysteresis bench takes its sweeps from the cell description. A cell
       with two or more data inputs is also swept with all of them tied, and
       hw_mv and margin_mv are the least over every sweep.
     - covered: built in step 2 (tests/test_hysteresis.py, the NAND2 and
       NOR2 sweep lists and the least in either order), and measured on the
       drawn dh_stnand2_1 in the clean-clone CI run of commit d9653e4, whose
       tied sweep gives the least margin, 79.5 mV at tt and 65.5 mV at ss.
       The NOR2 waits for dh_stnor2_1 (step 7)
   * - R2-2
     - On a clean checkout ``make check`` writes the datasheets before
       ``signoff run``, but their writer reads the spec/values.csv that only a
       signoff run or ``signoff sim`` leaves. The committed datasheets cannot
       be rebuilt in time for the rebuilt comparison, and a run name that
       changes between runs makes every rebuilt datasheet differ from the
       committed one.
     - No simulation. The build order gives the loop described, and the case
       holds.
     - high
     - The signoff benches always simulate the netlist that signoff hands
       them and never read stored figures, so a fault build is measured
       afresh. Only the datasheet writer may read figures stored by ``make``.
       How the datasheets meet the rebuilt comparison without doubling the
       injection time is decided in step 5, with its own design review.
     - open, step 5, on signoff/pending
   * - ramp-check
     - The cross-check of the hysteresis width compares a triangular
       transient on the extracted dh_stbuf_1 with the DC sweep, within 5 mV. A
       1 us ramp is too fast for that.
     - A scratch probe on 2026-12-19 (not kept) read the thresholds 6 to
       10 mV from the DC sweep with a 1 us ramp. In the cross-check run of
       2026-12-19 at tt the 1 us ramp gave a width 10.8 mV above the sweep.
     - medium
     - The cross-check doubles the ramp, from 1 us each way, until halving the
       slope moves each threshold by less than 1 mV, and only then compares
       with the DC sweep (dehyst/sim/crosscheck.py, run by ``make check``).
     - covered, step 2 (tests/test_hysteresis.py and the crosscheck stage
       of CI, which on 2026-12-19 settled at an 8 us ramp within +1.6 mV of
       V_LH, -1.4 mV of V_HL and +3.0 mV of the width)

Signoff runs each corner of a command bench in its own folder and plants a
fault in a copy of the project, so a bench that read stored figures would
judge the unpatched cell. The hysteresis bench therefore reads only
$SIGNOFF_NETLIST and the cell description.


3. Findings of the review of the changed plan
=============================================

The plan was changed after step 1 (the generator in parts, LEF antenna areas,
the injection sense by diffusion type and a fast corner for the hold study),
and a fresh review of the changes filed the five findings of Table 3.

.. list-table:: Table 3. Findings DR12 to DR16.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - DR12
     - high
     - The injection self-test with 10 fF and 1 MOhm. The resistor drains
       charge before the peak, so 120 mV needs 1.234 fC, 2.8 % above 1.20 fC
       against a 2 % window. A correct bench always fails its self-test. A
       lone capacitor also leaves the push sense unchecked.
     - 1 GOhm (1.20 fC gives 119.86 mV), the expected charge
       C x 0.1 x VDD of each corner, and three known-answer cases for the
       sense rule.
     - injection self-test and the F4 [[fault]]
     - open, step 5
   * - DR13
     - medium
     - A pmid bridge of 1.18 um along the top of the P band at 0.18 um (M1.b)
       from the VDD rail. M1.e asks 0.22 um beside a line wider than 0.30 um
       over more than 1.0 um, so the kit deck flags it. A spacing table keyed
       by layer pair alone cannot say this.
     - Spacing keyed also by width class and parallel run length, and the
       8-site order checked again with 0.22 um at the band edges.
     - tests/test_generator_cases.py (a bridge beside each rail at exactly
       M1.e), dh_stbuf_1's pmid and nmid bridges in signoff drc
     - covered, step 3
   * - DR14
     - medium
     - A fixed 10 ps time step at ff. A Schmitt buffer with 18.6 ps input
       slew and 1 fF load read its output slew 14.66 ps against 11.97 ps at
       0.5 ps steps, 2.7 ps off against the 2 ps of the arcs check.
     - The maximum step of each grid point is a tenth of its output slew and
       never above 10 ps. The characteriser reruns a point until the step it
       used is no more than a tenth of the slew it measured.
     - tests/test_characterise.py (the rerun just past the limit) and signoff
       arcs at tt and ss; at ff in step 4
     - built in step 2, ff open in step 4
   * - DR15
     - medium
     - Injection at ss took the three weakest nodes from tt, but signoff runs
       each corner in its own folder in no stated order, so ss must redo tt
       or read a stale list. At three corners the first release alone needed
       3,300 to 3,600 transients.
     - At ss the nodes are picked from the netlist (the input of the output
       stage and each comparison circuit's last internal node), comparison
       circuits run once per corner, and the injection rows hold at tt and ss
       only.
     - injection stage time in CI
     - open, step 5
   * - DR16
     - low
     - Centre snapping. A stepped Activ of 0.545 um with its centre on the
       grid has edges at 0.1975 and 0.7425 um, which the kit deck reports as
       off grid. A contact centred on a half grid step came out 0.16 x
       0.165 um, a contact bar to the deck.
     - Geometry in whole grid units and every shape at its drawn size. A
       shape of an odd number of grid units sits half a step right of its
       column's centre, and every spacing is computed from its real edges, so
       one side of it may keep one grid step more than the rule.
     - tests/test_layout.py (every edge of the built cell on the grid, every
       contact 0.16 um square, and the half-step case)
     - covered, step 2


4. Review of the generator in parts
===================================

The generator was rebuilt in parts with the drawing techniques of the kit's
cells (doc/generator.rst). A fresh review, given only the library
specification and that document, filed the twelve findings of Table 4. It
probed seven of them with small layouts in the kit's DRC deck.

.. list-table:: Table 4. Findings G1 to G12.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - G1
     - high
     - Stepped Activ with contacts in the wide column. If the step sits
       Gat.d from the narrow finger and the contacts Cnt.f from it, a contact
       is enclosed by 0.04 um, below Cnt.c.
     - The wide column's Activ piece encloses its contacts by Cnt.c, and the
       narrow finger's end cap keeps Gat.d from that piece, so the contact
       column sits 0.285 um from the narrow finger's centre.
     - tests/test_generator_cases.py (stepped case) and the generator cases'
       signoff drc
     - covered, step 3
   * - G2
     - high
     - A step at an uncontacted series node leaves the wide finger's
       diffusion 0.11 um past its gate, below Act.c.
     - Refused: fingers of unequal width may not meet at a bare column.
     - tests/test_layout.py (LayoutError)
     - covered, step 3
   * - G3
     - high
     - A split column with a gate contact for each row in a narrow gap. The
       two poly pads overlap and short the two gate nets, and DRC sees no
       Gat.b error between merged shapes.
     - Poly of two nets in one column closer than Gat.b stops the build. In
       the 3.78 um row with the template's bands the low and high pads are
       0.22 um apart.
     - tests/test_layout.py (pads too close) and the split-gate case through
       signoff drc and lvs
     - covered, step 3
   * - G4
     - high
     - Gap levels that overlap. Two wires of different nets at neighbouring
       levels run closer than M1.b, and the crossing check compared a wire
       only with column shapes.
     - Wires are also checked against each other and against the rails with
       the spacing table. The low and high levels keep M1.b between wires
       when both carry gate contacts; mid touches both and serves a column
       region that neither uses.
     - tests/test_layout.py (two wires too close) and dh_stbuf_1 in signoff
       drc
     - covered, step 3
   * - G5
     - high
     - Notches between shapes of one net. A landing 0.10 um from its own
       strap, or a poly bar beside a pad on the same finger, fails M1.b or
       Gat.b as a notch.
     - Compaction keeps one net's Metal1 either overlapping or M1.b apart.
       Wires, gate-contact Metal1 and landings of a gap level have one
       height, so they merge flush. A column refuses a notch between its own
       pads, and a bar refuses one beside a pad.
     - tests/test_layout.py (notch cases) and the cases' signoff drc
     - covered, step 3
   * - G6
     - medium
     - A 0.29 um square landing is below M1.d (0.09 um2).
     - A landing is as tall as its wire and as wide as Via1 with V1.c1 and
       the M1.d area need, 0.35 by 0.26 um.
     - tests/test_layout.py and signoff drc
     - covered, step 3
   * - G7
     - medium
     - A landing at x = 0 or at the cell width sticks out of the cell, and
       two pins on one grid x share a Metal2 track.
     - Pins sit from 0.48 um inwards, inside the cell's reach, and each pin
       takes its own grid x.
     - tests/test_layout.py; pin access in the holdfix block (signoff
       routed, 0 pin-access failures and 0 route DRC violations)
     - built in step 3; pin access shown in step 4; routing across the
       Metal2 of dh_pdly2_1 not yet exercised (signoff/pending)
   * - G8
     - medium
     - A long P finger over a short N finger puts the P and N contacts of one
       column at different x.
     - One x for each column. Each row's contact keeps Cnt.f from its own
       finger, so the shorter finger's side keeps more.
     - tests/test_generator_cases.py (long P case) and the cases' signoff
       drc and lvs
     - covered, step 3
   * - G9
     - medium
     - A finger under 0.30 um wide, or a column under another net's bridge,
       can leave no room for a whole contact.
     - The build stops naming the column. Dog-bone Activ is not drawn.
     - tests/test_layout.py (LayoutError)
     - covered, step 3
   * - G10
     - medium
     - Technique tests that only check that a layout builds pass on a
       wrong layout.
     - Each technique case has a hand-written CDL and goes through signoff
       drc and lvs (signoff/cases.toml, ``make cases``). The bridge test
       checks where the generator draws the bridge, as the Cnt.b test does
       for F3; the deck judges it.
     - ``make cases`` in CI
     - covered, step 3
   * - G11
     - low
     - W / ng off the grid, or a pad centred on an odd length, lands off the
       grid.
     - W / ng must be whole grid steps, and every shape is drawn in whole
       steps.
     - tests/test_layout.py
     - covered, step 3
   * - G12
     - low
     - A 3.3 V row on the same spacing table would miss Gat.b1, NW.c1,
       NW.d1, pSD.i1 and pSD.j1.
     - Each row object holds its own spacing table.
     - the 3.3 V row
     - open, step 8


5. Review of the changes for dh_pdly2_1 and dh_stnand2_1
========================================================

dh_pdly2_1 needed three new drawing techniques: Metal2 lines with Via1
landings, gate contacts run on to a second level, and split columns on one
net (doc/generator.rst, Sections 3 and 5). The plan had kept Metal2 free for
the router. A switch-level check of each library description was added, and
F2 swaps S and A throughout the description. One fresh review, given only
the library specification and the changed generator and cell documents,
filed the five findings of Table 5. It ran kit DRC (maximal deck included)
on both cells, ngspice probes on the extracted dh_pdly2_1 and dh_stdly2_1,
and a routed probe of seven dh_pdly2_1 instances at every offset of the
Metal2 track grid, in which all 21 pins were reached with no violation. It
reviewed the 27-site layout that came before the Via1 landings were turned
to put their end enclosure above and below.

.. list-table:: Table 5. Findings R8-1 to R8-5.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - R8-1
     - medium
     - The hysteresis bench sweeps only the cell's input, and the first
       Schmitt stage's output switches rail to rail, so a later stage's
       thresholds never show. On the extracted dh_pdly2_1 at tt the bench read
       742.5 and 478.5 mV with P7 and N7 in place, removed, or on the wrong
       rails, and dh_stdly2_1 read 828.5 and 406.5 mV with and without its
       second stage's feedback devices. A fault in both the description and
       the CDL of a later stage passes every check. Forcing m from a source
       gave 603.5 mV on both edges with P7 and N7 removed.
     - The hysteresis bench also forces the input of each later Schmitt
       stage (a net that the description names and that ``signoff extract``
       keeps by its CDL name) in its own copy of the netlist, and takes the
       least over every sweep. With N7 removed the sweep of m reads a margin
       of -2.5 mV at tt and 1.5 mV at ss.
     - fault R8-1 (tests/faults/r8_1_no_n7.patch, must fail
       spec:margin_dh_pdly2_1) and tests/test_hysteresis.py
     - covered, step 3
   * - R8-2
     - low
     - The rule table had no Metal2 area rule. A line with two vias breaks
       Mn.d (0.144 um2) when its vias are less than 0.43 um apart. No
       description built such a line.
     - Mn.d is read into the table, and a short line grows evenly on both
       ends until it holds the area.
     - tests/test_layout.py (a line at exactly Mn.d keeps its length and
       grows by one grid step just past it)
     - covered, step 3
   * - R8-3
     - low
     - ``wire(net, level)`` did not count a gate contact's run to its level,
       although the Metal2 line and the connectivity check did.
     - Wires count contact runs at their level.
     - tests/test_layout.py (a wire reaching a split column's runs)
     - covered, step 3
   * - R8-4
     - low
     - Two Metal2 lines of one net were not checked against each other, and
       the check for two lines at one level keyed on the device list as well.
     - Every pair of lines that do not overlap keeps Mn.b, whatever their
       nets, and a net has at most one line at a level.
     - tests/test_layout.py (one net's lines exactly Mn.b apart build and one
       grid step closer stop; a second line at one level stops)
     - covered, step 3
   * - R8-5
     - low
     - The LEF abstract listed Metal2 but not Via1, so a router's Via1 kept
       V1.b from the cell's only through the Metal2 spacing, with nothing to
       spare.
     - The LEF abstract lists Via1 too, as the kit's sg13g2_sdfbbp_1 does.
     - tests/test_lef.py, and the lef check of signoff
     - covered, step 3


6. Probe results
================

Table 6 gives the thresholds from doc/probes/stnand2_tied.sp and
doc/probes/stnor2_tied.sp, run on 2026-12-19 with ngspice 45 on schematic
netlists at tt (1.20 V, 25 C). Each input state was swept up and down in DC
steps of 1 mV, and a threshold is the swept input voltage at the output's
0.60 V crossing, resolved to 1 mV. The margin is
min(V_LH - 0.60 V, 0.60 V - V_HL). The NAND2 has N devices of 0.74/0.13 um, N3
of 0.42/0.13 um and P1 = P2 = 1.12/0.13 um. The NOR2 has P devices of
1.12/0.13 um, P3 of 0.55/0.13 um and N1 = N2 = 0.74/0.13 um. A held input sits
at its non-controlling level (VDD for the NAND2, VSS for the NOR2). The ss
corner was not probed.

.. table:: Table 6. Schematic thresholds at tt, one input and both inputs swept.

   ======  ==========  =====  =========  =========  ==========  ===========
   Gate    Feedback    Swept  V_LH (mV)  V_HL (mV)  Width (mV)  Margin (mV)
   ======  ==========  =====  =========  =========  ==========  ===========
   NAND2   P3 0.55 um  A          753.5      479.5       274.0        120.5
   NAND2   P3 0.55 um  B          756.5      479.5       277.0        120.5
   NAND2   P3 0.55 um  A, B       812.5      541.5       271.0         58.5
   NAND2   P3 0.15 um  A          753.5      531.5       222.0         68.5
   NAND2   P3 0.15 um  B          756.5      531.5       225.0         68.5
   NAND2   P3 0.15 um  A, B       812.5      593.5       219.0          6.5
   NOR2    N3 0.42 um  A          740.5      465.5       275.0        134.5
   NOR2    N3 0.42 um  B          740.5      457.5       283.0        140.5
   NOR2    N3 0.42 um  A, B       680.5      408.5       272.0         80.5
   NOR2    N3 0.15 um  A          715.5      465.5       250.0        115.5
   NOR2    N3 0.15 um  B          714.5      457.5       257.0        114.5
   NOR2    N3 0.15 um  A, B       654.5      408.5       246.0         54.5
   ======  ==========  =====  =========  =========  ==========  ===========

The case's own square-law estimate for the NAND2 at P3 = 0.15 um gave margins
of 51 mV with one input and 4 mV with both, so the probe agrees with it in
sense and order. At the start widths the least margin with tied inputs is
58.5 mV (NAND2) at tt.


7. Review of the changes after the first release
================================================

After the first-release cells were built, the specification gained the
margin over the process, supply and temperature box (R6.7), mismatch (R6.8),
the critical charge against the kit reference (R6.9) and the injection
self-test (R6.10), and the locked limits gained the corners ff, sf and fs, a
20-point box on every margin row, 30-sample mismatch rows and the injection
rows. A fresh review of these changes filed the five findings of Table 7.

.. list-table:: Table 7. Findings DR17 to DR21.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - DR17
     - blocking
     - The locked limits file was still the old one, so copying it changed
       nothing and the new rows never reached CI.
     - The new limits were locked first. The project's copy then differed
       until it was copied.
     - the lock check of every signoff run in the work tree (a clone with no
       ../shared beside it reads not applicable)
     - covered (``signoff lock`` passed on the new 805-line file on
       2026-12-20)
   * - DR18
     - high
     - At fs, 1.08 V, -40 C the down sweep failed at the snap of the output,
       where dynamic gmin, true gmin and source stepping all fail and ngspice
       ends on its transient operating point, which the runner refuses. The
       error rows hid dh_stdly2_1's real -5.5 mV at sf, 1.08 V, 125 C.
     - Every sweep point may take 3000 Newton iterations (ngspice's itl2,
       default 50), which carries Newton across the snap. The refusal of a
       transient operating point stays. The refused deck is kept as
       tests/cases/snap_fs_dh_stbuf_1.sp.
     - tests/test_hysteresis.py (the kept deck is still refused with
       ngspice's default, and the bench's deck gives thresholds within
       2 mV of a 128 us ramp, +1.1 and -1.1 mV in a scratch run on
       2026-12-20), and every margin row at
       all 20 points in the clean-clone CI run of commit 3c48e5a
     - covered
   * - DR19
     - high
     - At ss only the input of the output stage was to be hit. In
       dh_stdly2_1 that is n1, which feeds a Schmitt input, while the weak
       node is pmid2, and in dh_stnand2_1 the output stage's inputs are
       ports, so no node is hit.
     - Every internal node of the cell is hit at tt and ss. Reduced node
       sets serve only the comparison circuits.
     - the qcrit rows at ss, met for the four cells in the clean-clone CI
       run of commit ec9b043
     - covered
   * - DR20
     - medium
     - dh_stinv_1's reference sg13g2_inv_1 has no internal node, so its
       least internal charge is a minimum over nothing.
     - Where the reference has no internal node, the outputs of both are hit
       as well, under the same load. The equal-delay chain has at least three
       stages for an inverting cell and two for a non-inverting one.
     - the qcrit and chain rows of dh_stinv_1
     - open, dh_stinv_1 is not drawn (step 9)
   * - DR21
     - high
     - Hitting every node of a 16-inverter chain gave 552 transients for
       dh_stdly2_1 at tt, and about 6,900 for twelve cells, on top of the
       hysteresis rows.
     - The chain is hit only at its last internal node, the kit reference at
       each internal node, and each bisection runs in one ngspice process.
     - the injection time line of every bench table. In the clean-clone CI
       run of commit ec9b043 the four cells took 93 to 412 s a bench and
       1565 s in all
     - covered for four cells, open for twelve (I1)


8. Corner, mismatch and rule-draw findings
==========================================

A probe of the extracted first-release cells over the box, and a draw that
lowered 12 rule-table keys one grid step each on all four cells, filed the
six findings of Table 8. The figures of the fixes are from the sign-off run
of the clean-clone CI run of commit 3c48e5a (2026-12-20) unless the
row says otherwise.

.. list-table:: Table 8. Findings C1 to C6.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - C1
     - high
     - dh_stdly2_1's second stage, swept from n1, read a margin of -5.5 mV
       at sf, 1.08 V, 125 C, -4.6 mV at sf, 1.32 V, 125 C, and 10.4 and
       15.4 mV at ff, 125 C. Its V_HL is set by P6 (0.30 um) against P4
       (2.24 um).
     - P6 widened to 0.90 um and N6 to 0.45 um, nothing else moved. The cell
       keeps 15 sites, and its delays and slews stay in the window against
       sg13g2_dlygate4sd3_1 (doc/cells.rst, Table 2.1).
     - margin_dh_stdly2_1 at 20 points and margin_mismatch_dh_stdly2_1
     - covered, least margin 54.5 mV at sf, 1.08 V, 125 C, and 84.5 mV over the mismatch samples
   * - C2
     - high
     - dh_stnand2_1 with A and B tied read 11.5 mV at ff, 1.32 V, 125 C,
       14.5 mV at sf, 1.32 V, 125 C, 16.5 mV at sf, 1.08 V, 125 C and
       17.5 mV at ff, 1.08 V, 125 C. Both P pairs fight P3 (0.55 um).
     - P3 widened to 0.84 um, the full P band. The cell keeps 8 sites, and
       its rise delay grows by about 16 ps.
     - margin_dh_stnand2_1 at 20 points and margin_mismatch_dh_stnand2_1
     - covered, least margin 42.5 mV at sf, 1.08 V, 125 C, and 78.5 mV over the mismatch samples
   * - C3
     - high
     - The bench stopped at fs, 1.08 V, -40 C on dh_stbuf_1 and dh_stdly2_1
       and at fs, 1.32 V, -40 C on dh_pdly2_1, so those rows read "error".
     - As DR18. A limit of 1000 iterations still failed on a variant of
       dh_stdly2_1 with P6 at 0.80 um at fs, 1.08 V, -40 C, and 2000 passed,
       so the limit is 3000. An iteration count carries no proof, so a point
       that still fails stops the bench and its row reads "error".
     - as DR18
     - covered
   * - C4
     - medium
     - M1.d lowered by one grid step changed no shape that the kit's area
       check measures, because every pin landing of the four cells merges
       into a wire of its own net.
     - A pin with no wire of its net at its level takes a Via1 from the
       net's Metal2 line, and a lone landing is sized to exactly M1.d. The
       case gen_far_pin has two pin landings and a via landing that stand
       alone. A lone Via1 landing on a gate contact had come out at
       0.061 um2 and is now widened to M1.d.
     - tests/test_layout.py and tests/test_generator_cases.py (each lone
       landing's area equals M1.d within one grid step), and ``make cases``.
       With M1.d lowered to 0.085 um2 the cases' DRC flagged gen_far_pin
       three times (a scratch run of 2026-12-20).
     - covered
   * - C5
     - medium
     - pSD.j lowered by one grid step, which gives more room, stopped the
       generator on dh_pdly2_1 ("n diffusion of n1 in column 5 has no room
       for a contact"). The N row hangs from the band floor that pSD.j sets,
       and the n1 column under the nmid1 bridge had room for exactly one
       contact, so the row moved down while the contact floor stayed.
     - After routing, each row moves back toward the gap by the shortfall of
       any contact window that a bridge or a strap floor or ceiling cuts.
       dh_pdly2_1 built with pSD.j one step lower equals its build with the
       kit's value.
     - tests/test_layout.py (every library cell builds with each of Gat.c,
       Gat.d, pSD.c, pSD.i and pSD.j one step lower, and the row move just
       at and past one contact's room), case gen_narrow_bridge
     - covered
   * - C6
     - low
     - No part of the generator read Act.a, Gat.a, Gat.e, Cnt.g1 or Cnt.g2.
     - A finger narrower than Act.a or shorter than Gat.a stops the build.
       Gat.e, Cnt.g1 and Cnt.g2 are measured on the GDS of every library
       cell. The least room is 0.0871 um2 for Gat.e (dh_pdly2_1) and
       0.01 um for Cnt.g1 and Cnt.g2, at the tap contacts. The kit DRC
       checks Cnt.g1 and Cnt.g2 too, in its FEOL tables.
     - tests/test_layout.py (each refusal at the limit and one step past),
       tests/test_held_rules.py
     - covered


9. Review of the injection bench
================================

The injection bench was reviewed from the specification and the bench's own
document (doc/injection.rst) alone, before its sign-off run. The reviewer
filed the eleven findings of Table 9 and found the sense rule, the limit of
10 % of each corner's VDD, the search and the self-test sound.

.. list-table:: Table 9. Findings I1 to I11.
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State
   * - I1
     - high
     - No time budget was written, and the comparison circuits are hit in
       every run. Twelve cells could take over an hour on one core.
     - signoff runs each bench alone, so the comparison circuits cannot be
       shared between runs. Each search runs in one ngspice process, nets
       above the range cost one transient, and the window after the pulse
       follows the longest delay of the run. The measured time of every
       bench is printed in its table and the CI stage time is reported.
       Trimming the searches before the second-release cells is left to
       that step.
     - the injection time line of every bench table and the signoff run
       stage of CI
     - open for twelve cells, measured for four
   * - I2
     - high
     - The netlists of the kit reference and the chain were not named. A
       schematic reference would lack wiring capacitance and read soft.
     - Every kit circuit comes from its ``signoff extract`` netlist, made
       by ``make kits``.
     - Makefile target kits, tests/test_injection.py (chain built from the
       extracted sg13g2_inv_1)
     - covered
   * - I3
     - medium
     - A run that fails the settling check had no defined result.
     - It stops the bench, which fails the rows, and is never counted as
       an upset or a pass.
     - tests/test_injection.py (garbled, silent and out-of-order records
       fail)
     - covered
   * - I4
     - medium
     - The self-test's corners, the capacitor's strike direction and its
       load were not stated.
     - The self-test rows hold at tt and ss, and the capacitor is struck as
       a p+ node with no load but its resistor.
     - tests/test_injection.py (self-test at tt and ss), rows
       selftest_charge and selftest_sense
     - covered
   * - I5
     - medium
     - If the expected directions came from the sense rule, an inverted rule
       would agree with itself.
     - The expected direction of each known-answer case is written in the
       bench, and F4 turns the current source round.
     - fault F4 in the faults check
     - covered
   * - I6
     - medium
     - A floating stack node rests where the operating point's leakage puts
       it, while in a chip it rests where the input history left it, so one
       history is measured.
     - No fix. Only nets with both diffusions take their sense from the
       resting level, and no such net of the four cells floats in any state.
       The charge of a floating n+ or p+ node can still depend on its
       history, and this is not measured.
     - none
     - open
   * - I7
     - low
     - The document called the EXP amplitude the peak current.
     - Reworded. The lone capacitor checks the injected charge against
       C x 0.1 x VDD at tt and ss.
     - row selftest_charge
     - covered
   * - I8
     - low
     - A true ratio just under 1.0 could pass inside the bisection's
       0.9 % bracket.
     - Each ratio divides the lower end of the cell's bracket by the upper
       end of the comparison's.
     - tests/test_injection.py (a ratio whose geometric means give 1.0
       reads below 1.0)
     - covered
   * - I9
     - low
     - At 1000 fC almost every net leaves the models' range, and the run
       may not converge.
     - The range is the specification's. Only the least upsetting run is
       marked, and a run that ngspice does not finish stops the bench.
     - tests/test_injection.py (capacitors just past each end of the range)
     - covered
   * - I10
     - low
     - R5.5 reports every cell beside the nearest kit delay gate, and a logic
       cell was compared only with its same-function cell.
     - A logic cell also prints the least charge of its nearest delay gate,
       which gates nothing.
     - the table of inj_dh_stnand2_1
     - covered
   * - I11
     - low
     - The chain is hit only at its last internal node, and the spacing
       module matches the layout to the CDL itself.
     - The chain's stages are equal, so the node that drives the loaded
       output is taken, as the plan's budget asks, and the chain's figure
       gates nothing. signoff's LVS correspondence is not a file the
       project may read, so the spacing module names nets by its own match.
     - tests/test_spacing.py
     - covered as designed
   * - I12
     - medium
     - Found by the sizing study rather than the reviewer. dh_stdly2_1's
       least charge (pmid2 with A high) drives X from 1.20 V to 1.32 V,
       past its own rail, which no flip-flop takes for a data change. The
       first move towards the other level came at about 18.8 fC.
     - No fix. The specification counts an excursion of the output either
       way, and the kit references are judged by the same rule, so the
       ratio compares like with like and errs towards the cell being soft.
     - doc/injection.rst, Section 5
     - kept as specified

The reviewer also asked whether a longer pulse would change the ratios,
because a Schmitt stage filters by width. Only the specification's pulse
(5 ps and 50 ps) is run.
