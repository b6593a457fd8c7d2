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
sign-off run in the clean-clone CI run of commit 2b6fffc (2026-12-19).

| Cell        | Function | Sites | Area (um2) | Kit cell of the same function           |
|-------------|----------|-------|------------|-----------------------------------------|
| dh_stbuf_1  | X = A    | 8     | 14.5152    | sg13g2_buf_1, 4 sites, 7.2576           |
| dh_stdly2_1 | X = A    | 15    | 27.216     | sg13g2_dlygate4sd3_1, 9 sites, 16.3296  |

Each drawn cell has a LEF abstract, Liberty at the typical (1.20 V, 25 C) and
slow (1.08 V, 125 C) corners and a Verilog model with specify delays. The
Liberty tables come from ngspice runs on the netlist that `signoff extract`
writes, on the kit's 7 x 7 grid of input slew and load. doc/cells.rst gives
each cell's devices and how they were sized. The other cells of the library,
the datasheets, the injection testbench and the hold-fix block are not built
yet, and each is a row of signoff/pending.

Table 2 gives the hysteresis on the extracted netlists, from the benches
hyst_dh_stbuf_1 and hyst_dh_stdly2_1 of the same sign-off run. V_LH and V_HL
are the input levels at which the output passes mid-rail on DC sweeps up and
down in 1 mV steps, and the margin is the nearer of the two to mid-rail.

| Cell        | Corner            | V_LH (mV) | V_HL (mV) | Width (mV) | Margin (mV) |
|-------------|-------------------|-----------|-----------|------------|-------------|
| dh_stbuf_1  | tt, 1.20 V, 25 C  | 740.5     | 479.5     | 261.0      | 120.5       |
| dh_stbuf_1  | ss, 1.08 V, 125 C | 665.5     | 437.5     | 228.0      | 102.5       |
| dh_stdly2_1 | tt, 1.20 V, 25 C  | 828.5     | 406.5     | 422.0      | 193.5       |
| dh_stdly2_1 | ss, 1.08 V, 125 C | 752.5     | 394.5     | 358.0      | 145.5       |

Table 3 compares dh_stdly2_1 with sg13g2_dlygate4sd3_1 at the Verilog grid
point (input slew 0.0966 ns, load 0.0234 pF, tt). The dehyst figures are from
the typical Liberty written by the same CI run, and the kit's from its
typical Liberty.

| Figure               | dh_stdly2_1 | sg13g2_dlygate4sd3_1 |
|----------------------|-------------|----------------------|
| cell_rise (ps)       | 448.5       | 463.6                |
| cell_fall (ps)       | 483.2       | 480.2                |
| average delay (ps)   | 465.8       | 471.9                |
| rise_transition (ps) | 129.0       | 112.6                |
| fall_transition (ps) | 114.3       | 100.0                |

## 2. Building

The build needs the kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the
packages in requirements.txt, GNU make, and the `signoff` command, which is
the project's sign-off tool. Two commands serve:

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | builds every cell: GDS, LEF, the `signoff extract` netlist, characterisation, Liberty and Verilog |
| `make check` | the full build, unit tests, the generator cases, the hysteresis cross-check, then `signoff run signoff/dehyst.toml` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While
signoff/pending holds a row, the last line is SIGNOFF OPEN at best.

Partial targets serve the fault builds: `make gds`, `make lef` and
`make extract`, each for the cells in `CELL=...`. `make char`, `make lib` and
`make verilog` run the characterisation and write the views into build/.
`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
ones after a change, and `make crosscheck` compares a slow triangular
transient on dh_stbuf_1 with its DC sweep.

`make cases` builds the generator's technique cases in tests/cases/ (a split
gate column, two fingers, a long P finger over a short N finger, stepped
Activ, an output in two columns and band-edge bridges) and runs
`signoff run signoff/cases.toml --only drc,lvs` on them. Only DRC and LVS are
run, because the cases test drawing techniques and are not library cells, so
that run ends in SIGNOFF PARTIAL and fails on any DRC or LVS error.

## 3. Layout

The repository keeps each view where the kit keeps its own, as listed below.

| Folder         | Contents                                                     |
|----------------|--------------------------------------------------------------|
| dehyst/layout/ | rule table, row object, generator parts (doc/generator.rst)   |
| dehyst/cells/  | one description a cell: devices, W/L, nets, stick order, function |
| dehyst/sim/    | ngspice runner, characterisation, hysteresis bench, cross-check |
| dehyst/views/  | LEF, Liberty and Verilog writers                              |
| cdl/           | CDL schematics, written by hand                              |
| lef/, lib/, verilog/ | committed views, rebuilt and compared in sign-off      |
| signoff/       | sign-off configuration, locked limits, pending list          |
| doc/           | cells, generator design, design review and probe decks       |
| tests/         | unit tests, own cases, planted faults                        |

Every rule value is read from the kit's rule file by the rule's name, and a
cell description holds no coordinate, so a layout follows the kit's rules
without a typed dimension.
