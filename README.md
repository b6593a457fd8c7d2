# dehyst

dehyst is a library of Schmitt-trigger delay, hold-fix and logic cells for the
IHP SG13G2 kit at 1.2 V. The cells sit in sg13g2_stdcell rows (CoreSite,
3.78 um high, Metal1 rails and pins). The kit's own delay gates pass any glitch
that crosses mid-rail, so a single-event transient on a hold-fix chain can
reach the capturing flip-flop. Every dehyst cell starts with a feedback
Schmitt stage (first reference document, Section II, Fig. 1(a)), so a short
transient that does not pass the stage's upper or lower threshold is filtered.

## 1. Cells

Table 1 lists the cells that are drawn. Area is from the lvs check of the sign-off run of
2026-12-19 (`signoff run signoff/dehyst.toml`, figure dh_stbuf_1.area_um2).

| Cell       | Function | Sites | Area (um2) | Kit cell of the same function  |
|------------|----------|-------|------------|--------------------------------|
| dh_stbuf_1 | X = A    | 10    | 18.144     | sg13g2_buf_1, 4 sites, 7.2576  |

The other eleven cells of the specification, their Liberty, Verilog and
datasheets, the testbenches and the hold-fix block are not built yet. Each is a
row of signoff/pending.

## 2. Building

The build needs the kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the
packages in requirements.txt, GNU make, and the `signoff` command, which is
the project's sign-off tool. Two commands serve:

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | builds every cell and view: GDS, LEF and the `signoff extract` netlist |
| `make check` | unit tests, the full build, then `signoff run signoff/dehyst.toml`      |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While
signoff/pending holds a row, the last line is SIGNOFF OPEN at best.

Partial targets serve the fault builds: `make gds`, `make lef` and
`make extract`, each for the cells in `CELL=...`. `make views` copies the
rebuilt LEF over the committed one after a layout change.

## 3. Layout

| Folder         | Contents                                                     |
|----------------|--------------------------------------------------------------|
| dehyst/layout/ | rule table, row template, device and cell generator           |
| dehyst/cells/  | one description a cell: devices, W/L, nets, stick order       |
| dehyst/views/  | LEF writer                                                   |
| cdl/           | CDL schematics, written by hand                              |
| lef/           | committed LEF, rebuilt and compared in sign-off              |
| signoff/       | sign-off configuration, locked limits, pending list          |
| doc/           | design review and probe decks                                |
| tests/         | unit tests, own cases, planted faults                        |

Every rule value is read from the kit's rule file by the rule's name, and a
cell description holds no coordinate, so a layout follows the kit's rules
without a typed dimension.
