====================
dehyst design review
====================

Every dehyst cell but dh_adjbuf_1 starts with the feedback Schmitt stage of
the dehyst architecture (Section 2), with every body tied to its rail. Buffers add an
inverter, delay and hold cells chain further Schmitt stages, and the two-input
gates put a second input on each stack of the stage. The findings against this
design are kept below with their severity, the fix or the reason for none, the
test or run that covers each, and its state. A step is one of the order of work
in the dehyst architecture, Section 12. Step 1 (rule table, row template,
generator, dh_stbuf_1 through layout and sign-off, with F3) is built.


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
     - F1 [[fault]] and hyst_dh_stbuf_1
     - open, step 2
   * - DR2
     - high
     - dh_pdly2_1 drawn as two Schmitt buffers, a selector and an output
       inverter gives X = !A. LVS passes against a CDL drawn from the same
       composition.
     - The selector takes n1 (first Schmitt stage) or n2 (inverter and second
       Schmitt stage), both equal to !A, and the output inverter gives X = A.
     - signoff logic on dh_pdly2_1
     - open, step 3
   * - DR3
     - high
     - X = A at either setting of S, so an S to X arc has no output edge. The
       characteriser stops, and a written arc fails the Liberty and arc
       checks.
     - S is a static select with pin capacitance and internal power only. The
       A arcs carry when conditions on S, the hysteresis bench sweeps A at
       each setting, and the block holds S by case analysis.
     - signoff liberty and arcs on dh_pdly2_1
     - open, step 3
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
     - The self-test uses 10 fF with a 1 MOhm restoring resistor, which must
       give 1.20 fC within 2 %, and a positive charge must raise the node.
       The kit inverter's charge is recorded only.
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
     - CI stage times in the build log
     - open, step 5
   * - DR8
     - high
     - signoff run overran its budget. Injection ran twice, fault builds
       rebuilt the library, and the time of the abutment check was unknown.
     - The hysteresis and injection benches run once, fault builds call
       partial make targets, step 1 times the abutment check, and signoff run
       has 28 minutes of the CI budget. R2-2 moves the single bench run into
       make.
     - the stage times that .ci/run prints (install, unit tests, build,
       signoff run) and the time of ``signoff run --only abutment``, which
       batches its junctions into one DRC run
     - measured in step 1, kept open until the benches exist (steps 2 and 5)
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
       "< 0.1 fC". A node outside -0.5 V to VDD + 0.5 V is flagged, and nodes
       between the rails are pushed both ways with the smaller charge kept.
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

A second review of the plan filed the two cases of Table 2. R2-1 was checked
with the schematic probes of Section 3, and R2-2 by reading the build order of
the dehyst architecture (Sections 1, 7.2, 9 and 11) against the text of
``signoff help spec``.

.. list-table:: Table 2. Cases R2-1 and R2-2.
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
     - The NAND2 and NOR2 hysteresis benches also sweep with all inputs tied,
       and hw_mv and margin_mv are the least over those sweeps too.
     - not built yet, on signoff/pending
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
     - The hysteresis and injection figures that a committed datasheet prints
       are produced by ``make`` into build/ and read from there by both the
       datasheet writer and the signoff benches. Datasheets carry no run name.
     - not built yet, on signoff/pending

Two conditions come with the R2-2 rule. A fault is planted in a copy of the
project together with its build folder, so a fault that a hysteresis or
injection figure must catch (F1) names the bench target in its build, to avoid
judging the unpatched figures left in build/. The signoff bench stops when the
figures in build/ were made from a netlist other than the one that signoff
supplies, because a corner with its own parasitics (ss sets res and cap to
wcs) may be given a different netlist. The time moves from the signoff run
stage of the CI budget to the build stage, and the total is unchanged.


3. Probe results
================

Table 3 gives the thresholds from doc/probes/stnand2_tied.sp and
doc/probes/stnor2_tied.sp, run on 2026-12-19 with ngspice 45 on schematic
netlists at tt (1.20 V, 25 C). Each input state was swept up and down in DC
steps of 1 mV, and a threshold is the swept input voltage at the output's
0.60 V crossing, resolved to 1 mV. The margin is
min(V_LH - 0.60 V, 0.60 V - V_HL). The NAND2 has N devices of 0.74/0.13 um, N3
of 0.42/0.13 um and P1 = P2 = 1.12/0.13 um. The NOR2 has P devices of
1.12/0.13 um, P3 of 0.55/0.13 um and N1 = N2 = 0.74/0.13 um. A held input sits
at its non-controlling level (VDD for the NAND2, VSS for the NOR2). The ss
corner was not probed.

.. table:: Table 3. Schematic thresholds at tt, one input and both inputs swept.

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
