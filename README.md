# dehyst

dehyst is a library of Schmitt-trigger delay, hold-fix and logic cells for the
IHP SG13G2 kit at 1.2 V. The cells sit in sg13g2_stdcell rows (CoreSite,
3.78 um high, Metal1 rails and pins). The kit's own delay gates pass any glitch
that crosses mid-rail, so a single-event transient on a hold-fix chain can
reach the capturing flip-flop. Every dehyst cell starts with a feedback
Schmitt stage (first reference document, Section II, Fig. 1(a)), so a short
transient that does not pass the stage's upper or lower threshold is filtered.

## 1. Cells

Table 1 lists the cells that are drawn. Areas are the lvs figures of the
sign-off run in the clean-clone CI run of commit ec9b043 (2026-12-20).

| Cell         | Function     | Sites | Area (um2) | What a kit user would place for the same function      | Ratio |
|--------------|--------------|-------|------------|--------------------------------------------------------|-------|
| dh_stbuf_1   | X = A        | 8     | 14.5152    | sg13g2_buf_1, 7.2576 um2                               | 2.00  |
| dh_stdly2_1  | X = A        | 15    | 27.216     | sg13g2_dlygate4sd3_1, 16.3296 um2                      | 1.67  |
| dh_pdly2_1   | X = A        | 28    | 50.8032    | two sg13g2_dlygate4sd1_1 and a sg13g2_mux2_1, 47.1744 um2 | 1.08 |
| dh_stnand2_1 | Y = !(A & B) | 12    | 21.7728    | sg13g2_nand2_1, 7.2576 um2                             | 3.00  |

Each drawn cell has a LEF abstract, Liberty at the typical (1.20 V, 25 C),
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners and a Verilog model
with specify delays. The Liberty tables come from ngspice runs on the
netlist that `signoff extract` writes, on the kit's 7 x 7 grid of input slew
and load. The fast corner is where hold is checked. The LEF gives each
input's gate area and each output's diffusion area for antenna repair,
traced from the layout (doc/cells.rst, Section 5). doc/cells.rst gives each
cell's devices and how they were sized. The other cells of the library and
the datasheets are not built yet, and each is a row of signoff/pending.

dh_pdly2_1 passes A through one Schmitt stage while its static select S is
low and through two while S is high. S has no timing arc, so S must be held
steady while A moves, as its Liberty and Verilog model note. It is the only
cell that uses Metal2 (three short lines, listed with their vias as
obstructions in its LEF).

Table 2 gives the hysteresis on the extracted netlists, from the benches
hyst_CELL of the same sign-off run. V_LH and V_HL are the input levels at
which the output passes mid-rail on DC sweeps up and down in 1 mV steps, and
the margin is the nearer of the two to mid-rail. A cell with a select is
swept at each setting, and dh_stnand2_1 with each input alone (the other at
VDD) and with both tied. The input of each later Schmitt stage (n1 of
dh_stdly2_1, m of dh_pdly2_1) is also forced from a source and swept, because
the first stage's output switches rail to rail and hides the later stage's
thresholds. Sign-off takes the least width and margin of a cell over all its
sweeps. Each sweep point may take 3000 Newton iterations, because at the
output's snap the previous point lies on a branch that has just vanished, and
with ngspice's default of 50 the sweep fell back to stepping methods that
fail there (tests/cases/snap_fs_dh_stbuf_1.sp). A point that still fails
stops the bench.

| Cell         | Sweep      | Corner            | V_LH (mV) | V_HL (mV) | Width (mV) | Margin (mV) |
|--------------|------------|-------------------|-----------|-----------|------------|-------------|
| dh_stbuf_1   | A          | tt, 1.20 V, 25 C  | 740.5     | 479.5     | 261.0      | 120.5       |
| dh_stbuf_1   | A          | ss, 1.08 V, 125 C | 665.5     | 437.5     | 228.0      | 102.5       |
| dh_stdly2_1  | A          | tt                | 828.5     | 406.5     | 422.0      | 193.5       |
| dh_stdly2_1  | n1 forced  | tt                | 705.5     | 489.5     | 216.0      | 105.5       |
| dh_stdly2_1  | A          | ss                | 752.5     | 394.5     | 358.0      | 145.5       |
| dh_stdly2_1  | n1 forced  | ss                | 637.5     | 444.5     | 193.0      | 95.5        |
| dh_pdly2_1   | A, S = 0   | tt                | 742.5     | 478.5     | 264.0      | 121.5       |
| dh_pdly2_1   | A, S = 1   | tt                | 742.5     | 478.5     | 264.0      | 121.5       |
| dh_pdly2_1   | m forced, S = 1 | tt           | 742.5     | 478.5     | 264.0      | 121.5       |
| dh_pdly2_1   | A, S = 0   | ss                | 666.5     | 437.5     | 229.0      | 102.5       |
| dh_pdly2_1   | A, S = 1   | ss                | 666.5     | 437.5     | 229.0      | 102.5       |
| dh_pdly2_1   | m forced, S = 1 | ss           | 666.5     | 437.5     | 229.0      | 102.5       |
| dh_stnand2_1 | A          | tt                | 803.5     | 465.5     | 338.0      | 134.5       |
| dh_stnand2_1 | B          | tt                | 773.5     | 421.5     | 352.0      | 173.5       |
| dh_stnand2_1 | A, B tied  | tt                | 843.5     | 507.5     | 336.0      | 92.5        |
| dh_stnand2_1 | A          | ss                | 720.5     | 426.5     | 294.0      | 113.5       |
| dh_stnand2_1 | B          | ss                | 692.5     | 390.5     | 302.0      | 149.5       |
| dh_stnand2_1 | A, B tied  | ss                | 761.5     | 464.5     | 297.0      | 75.5        |

The margin must also hold at every process corner of the kit's models (tt,
ss, ff, sf and fs) at 1.08 and 1.32 V and at -40 and 125 C, 20 points a
cell, and in 30 mismatch samples at tt and at ss, where the width must also
stay at 40 mV or more at tt. Table 3 gives the least figures of each cell
from the same sign-off run. The three delay cells come closest to mid-rail
at sf, 1.08 V, 125 C, and dh_stnand2_1 at ff, 1.32 V, 125 C, always on V_HL.

| Cell         | Least margin over the box (mV) | Sweep that sets it | Least margin, mismatch (mV) | Least width, mismatch at tt (mV) |
|--------------|--------------------------------|--------------------|-----------------------------|----------------------------------|
| dh_stbuf_1   | 64.5                           | A                  | 91.5 (ss, sample 11)        | 248 (sample 26)                  |
| dh_stdly2_1  | 54.5                           | n1 forced          | 84.5 (ss, sample 1)         | 200 (sample 7)                   |
| dh_pdly2_1   | 64.5                           | m forced           | 93.5 (ss, sample 27)        | 241 (sample 1)                   |
| dh_stnand2_1 | 26.5                           | A, B tied          | 66.5 (ss, sample 29)        | 325 (sample 10)                  |

Table 4 compares the delays at the Verilog grid point (input slew 0.0966 ns,
load 0.0234 pF, tt). The dehyst figures are from the typical Liberty written
by the same CI run, and the kit's from its typical Liberty. For the select
delay the kit column is the sum of the kit cells' own entries at that point
(sg13g2_dlygate4sd1_1 216.1 and 229.3 ps, sg13g2_mux2_1 from A0 182.6 and
204.3 ps), a rough guide only, because each kit cell would drive the next
one's input rather than the grid load.

| Cell, arc                 | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | Kit cell, same arc (rise, fall, ps)        |
|---------------------------|----------------|----------------|----------------------|----------------------|--------------------------------------------|
| dh_stdly2_1, A            | 462.6          | 491.4          | 130.9                | 115.8                | sg13g2_dlygate4sd3_1: 463.6, 480.2          |
| dh_pdly2_1, A when S = 0  | 328.6          | 343.3          | 122.7                | 94.7                 | one delay gate and the mux: 398.7, 433.6    |
| dh_pdly2_1, A when S = 1  | 457.6          | 491.0          | 121.2                | 92.6                 | two delay gates and the mux: 614.8, 662.9   |
| dh_stnand2_1, A           | 197.6          | 359.5          | 155.4                | 253.5                | sg13g2_nand2_1: 129.5, 165.6                |
| dh_stnand2_1, B           | 305.7          | 356.0          | 261.4                | 253.7                | sg13g2_nand2_1: 133.5, 165.1                |

dh_stnand2_1 rises 1.5 times (from A) to 2.3 times (from B) slower than the
kit's NAND2 and falls about 2.2 times slower, because its pull-down is a
stack of four N devices and P3 fights the P pairs while Y rises. The wide
A devices that its critical charge needs make the rise from A the fastest
arc (doc/cells.rst, Section 3).

A particle strike on a diffusion collects charge on its net, and a cell
fails when its output moves by more than 10 % of VDD. The injection bench
(doc/injection.rst) hits every internal net of the extracted cell in every
input state with a double-exponential current of 5 ps rise and 50 ps fall,
and bisects on a log scale for the least charge that fails the cell. The
kit cell that the dehyst cell replaces is hit the same way in the same run:
the kit delay gate nearest in delay for the buffer and delay cells, at each
setting of S for dh_pdly2_1, and sg13g2_nand2_1 for dh_stnand2_1. Table 5
gives the least charges from the benches inj_CELL of the same sign-off run.
The ratio divides the lower end of the cell's bracket by the upper end of
the reference's, and it must be at least 1.0 at tt and ss.

| Cell         | Corner | Least charge (fC), node and state | Kit reference, least (fC)          | Ratio | Equal-delay inverter chain (fC) |
|--------------|--------|-----------------------------------|------------------------------------|-------|---------------------------------|
| dh_stbuf_1   | tt     | 12.2, n1, A = 0                   | sg13g2_dlygate4sd1_1, 11.3         | 1.075 | 18.0 (4 stages)                 |
| dh_stbuf_1   | ss     | 8.94, n1, A = 0                   | sg13g2_dlygate4sd1_1, 8.32         | 1.065 | 12.5                            |
| dh_stdly2_1  | tt     | 11.5, pmid2, A = 1                | sg13g2_dlygate4sd3_1, 8.94         | 1.275 | 18.0 (16 stages)                |
| dh_stdly2_1  | ss     | 7.81, pmid2, A = 1                | sg13g2_dlygate4sd3_1, 6.76         | 1.144 | 12.5                            |
| dh_pdly2_1   | tt     | 11.9, sel, A = 0, S = 1           | sd2_1 (S = 0) 11.4, sd3_1 (S = 1) 8.94 | 1.241 | 18.0 (10 and 16 stages)     |
| dh_pdly2_1   | ss     | 9.43, sel, A = 0, S = 1           | sd2_1 (S = 0) 8.39, sd3_1 (S = 1) 6.76 | 1.264 | 12.5                        |
| dh_stnand2_1 | tt     | 5.65, n2, A = 0, B = 1            | sg13g2_nand2_1, 5.26               | 1.065 | 18.0 (9 stages)                 |
| dh_stnand2_1 | ss     | 4.05, n2, A = 1, B = 1            | sg13g2_nand2_1, 3.67               | 1.094 | 12.5                            |

At tt and ss every cell is at least as hard to upset as the kit cell it
replaces. At ff and sf dh_stnand2_1 fails this, because it is easier to
upset there than sg13g2_nand2_1. No cell reaches the equal-delay chain of
sg13g2_inv_1, whose figure is printed as a stretch goal. The least charge
always lies in the output stage or on the node that drives it. dh_pdly2_1's
pass gates and dh_stnand2_1's P devices were widened for these figures
(doc/cells.rst, Sections 3 and 4), which took the cells from 26 to 28 and
from 8 to 12 sites.

## 2. Hold-fix block

The block in block/holdfix/ shows the library in use. Five kit
sg13g2_dfrbp_1 registers capture data from input ports whose minimum input
delay is 0 ns against the propagated clock, so each path fails hold by about
the clock insertion delay. Every first-release cell sits on one of these
paths, and one path has no cell as a reference. OpenROAD-flow-scripts places
and routes the block with the dehyst views added, keeps the cells with
dont_touch and inserts no hold buffers of its own. signoff's `routed` check
runs DRC and LVS on the routed GDS. OpenSTA then reports each path's hold
slack with its SPEF at tt, ss and ff, and again on a copy of the netlist in
which every dehyst cell is a wire. doc/holdfix.rst gives the whole table.
Table 6 gives the least slack of each path over the three corners, with the
corner that sets it, from the clean-clone CI run of commit ec9b043.

| Path to register D         | Cell            | Least slack with the cell (ns) | Least slack with a wire (ns) |
|----------------------------|-----------------|--------------------------------|------------------------------|
| d_stbuf to reg_stbuf/D     | dh_stbuf_1      | -0.0091 (ss)                   | -0.1765 (ss)                 |
| d_stdly2 to reg_stdly2/D   | dh_stdly2_1     | 0.2120 (ff)                    | -0.1766 (ss)                 |
| d_pdly2 to reg_pdly2/D     | dh_pdly2_1      | 0.1063 (ff)                    | -0.1738 (ss)                 |
| d_stnand2 to reg_stnand2/D | dh_stnand2_1    | 0.0056 (ss)                    | -0.1741 (ss)                 |
| d_direct to reg_direct/D   | none, reference | -0.1755 (ss)                   | -0.1755 (ss)                 |

In the same run the block held 13 cells (five registers, the four dehyst
cells, three clock buffers and a clock inverter) in 426 um2 of a
100 x 100 um core, 4.5 % of it, and the flow took 79 s on 8 cores. The
router reported no DRC violation and the antenna check, which reads the
LEF antenna areas, no violation. dh_stbuf_1 does not fix its path at ss:
the buffer covers all but 9.1 ps of the hold violation, because it is a
buffer rather than a delay cell. Its path cleared hold by 6.6 ps at ss
before dh_pdly2_1 and dh_stnand2_1 were widened. The wider cells moved the
placement, and the path with its buffer lost 15.7 ps of slack, 1.6 ps of it
from the path without the buffer. A path that needs more delay than a buffer
takes a delay cell.

## 3. Building

The build needs the kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the
packages in requirements.txt, GNU make, OpenROAD-flow-scripts in
`$FLOW_HOME` with OpenROAD and OpenSTA (`sta`) on the path, and the
`signoff` command, which is the project's sign-off tool. Two commands serve:

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | builds every cell: GDS, LEF, the `signoff extract` netlist, characterisation, Liberty and Verilog |
| `make check` | the full build, unit tests, the generator cases, the hysteresis and injection cross-checks, the holdfix block and its hold study, then `signoff run signoff/dehyst.toml` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While
signoff/pending holds a row, the last line is SIGNOFF OPEN at best.

Partial targets serve the fault builds: `make gds`, `make lef` and
`make extract`, each for the cells in `CELL=...`. `make char`, `make lib` and
`make verilog` run the characterisation and write the views into build/.
`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
ones after a change, and `make crosscheck` compares a slow triangular
transient on dh_stbuf_1 with its DC sweep. `make kits` extracts the kit
cells that the injection bench loads and compares with (sg13g2_dfrbp_1,
sg13g2_inv_1, sg13g2_nand2_1 and the three sg13g2_dlygate4sd cells) into
build/extracted/, and `make injcheck` runs one node's bisected critical
charge against direct runs at 0.9 and 1.1 times it.

`make block` places and routes the holdfix block in build/block/holdfix/
with as many cores as `nproc` gives, and `make holdstudy` runs OpenSTA on it
and writes build/holdfix/holdfix.rst.

`make cases` builds the generator's technique cases in tests/cases/ (a split
gate column, two fingers, a long P finger over a short N finger, stepped
Activ, an output in two columns, band-edge bridges, a break in one row only
and a Metal2 line over a wall) and runs
`signoff run signoff/cases.toml --only drc,lvs,lef` on them. Only DRC, LVS and
the LEF check are run, because the cases test drawing techniques and are not
library cells, so that run ends in SIGNOFF PARTIAL and fails on any error of
those checks.

## 4. Layout

The repository keeps each view where the kit keeps its own, as listed below.

| Folder         | Contents                                                     |
|----------------|--------------------------------------------------------------|
| dehyst/layout/ | rule table, row object, generator parts (doc/generator.rst)   |
| dehyst/cells/  | one description a cell: devices, W/L, nets, stick order, function |
| dehyst/sim/    | ngspice runner, characterisation, hysteresis and injection benches, cross-check |
| dehyst/views/  | LEF, Liberty and Verilog writers                              |
| dehyst/doc/    | hold table writer and the netlist copy with wires            |
| block/holdfix/ | block netlist, SDC, flow configuration, OpenSTA script        |
| cdl/           | CDL schematics, written by hand                              |
| lef/, lib/, verilog/ | committed views, rebuilt and compared in sign-off      |
| signoff/       | sign-off configuration, locked limits, pending list          |
| doc/           | cells, generator design, design review, hold study, probe decks |
| tests/         | unit tests, own cases, planted faults                        |

Every rule value is read from the kit's rule file by the rule's name (or, for a
rule that only the kit's maximal deck checks, from that deck's message), and a
cell description holds no coordinate, so a layout follows the kit's rules
without a typed dimension. Before a cell is drawn, `make gds` solves its
devices as switches for every input state and stops when an output differs
from the cell's function or a selector passes the wrong source
(doc/generator.rst, Section 3.1).
