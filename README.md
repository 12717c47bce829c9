# igneous-lint

Static NCL threshold gates for SKY130, drawn on the unithd site of
sky130_fd_sc_hd so that they sit in the same rows as the kit's cells, and a
cell-level QA kit (`igneous-lint`) that checks what sign-off does not: cells
off the site grid, broken wells at the boundary, pins that cannot be reached
and unbalanced Liberty arcs.

## Set-up and use

Two commands do all the set-up on a fresh machine and run the work:

| command | does |
|---|---|
| `make lint` | builds every drawn cell from source and runs the sign-off of our cells (the kit's own checks join it as they are built) |
| `make test` | the tests: cells, transistor orders, `signoff run signoff/ncl.toml`, pytest |

Both build the Python environment in `.venv` from `pyproject.toml` first,
and build it again whenever `pyproject.toml` is newer. `.ci/run` installs
Debian's python3-venv if the machine lacks it and calls `make test`.

## Cells

The cells are static NCL threshold gates in the topology of *Multi Objective
Analysis of NCL Threshold Gates with Return To Zero Protocols* (section III).
The nfets are sky130_fd_pr__nfet_01v8 and the pfets are
sky130_fd_pr__pfet_01v8_hvt, not the pfet_01v8 named in the request, because
every kit cell carries hvtp from y = 1.25 to 2.72 um and a cell without that
band fails hvtp.1 and hvtp.2 where it meets kit cells of mirrored rows
(Design Review, section Third round). The logic of each cell is written once,
in `cells/functions.toml`.

## Tools

Magic, Netgen, ngspice, KLayout, GNU Make, Python 3.11 with its venv module,
and `signoff`, the sign-off command, are installed on the machine and found on
`PATH`. The sky130A PDK is read from `$PDK_ROOT`, which holds the cells of
sky130_fd_sc_hd, the Magic technology files and the combined ngspice models.
The Python packages (klayout, gdstk, liberty-parser, ortools, z3-solver and
pytest) come from PyPI at the exact versions in `pyproject.toml`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| cells/CELL/ | CDL schematic, transistor order and its optional pinned slots, Magic Tcl layout, LEF (a cell not drawn yet has only its schematic and order) |
| cells/functions.toml | the logic of every cell |
| cellgen/ | z3 transistor order, the Magic cell template, cell functions and their arcs, ngspice decks and runs, the sizing sweep, the generator of the balance bench |
| benches/ | the testbench decks that sign-off runs on the extracted cells |
| igneous_lint/ | the QA kit |
| signoff/ | sign-off configuration, locked limits, pending list |
| spec/ | locked site and QA limits |
| tests/ | pytest; tests/cases/ holds our own fixtures, and tests/cases/faults/ the faults that sign-off plants |
| doc/ | design review, cell template reference, cell notes, benches, QA kit reference |

`make cells` writes the .mag, GDS and LEF of each cell that has a layout
script into build/, one Magic process a cell. It then prints, for each of
these cells, which of the six inner met1 tracks are free and the area of met1
between the rails (`cellgen/tracks.py`), and fails if a cell leaves fewer than
four tracks free. It also checks licon.9, 0.11 um from every poly contact to
psdm (`cellgen/licon9.py`), because the KLayout deck of the sign-off has no
such rule and Magic's rules hold poly contacts only to p diffusion, not to the
psdm that the template draws as mask hints. `make orders` makes the transistor
order of every schematic. The order has the fewest columns with a diffusion break in either row, then
the fewest breaks in each row, then the fewest misaligned gate columns, then
the least span of the nets other than VPWR and VGND, and ties are broken by
device name. An internal net (not a port, VPWR or VGND) of exactly two
devices in a row is always the node between them, and a column is only
misaligned where its n and p fingers leave room for two gate contacts. A cell
can pin devices or fingers to slots in an optional `cells/CELL/CELL.slots`
file, one `DEVICE SLOT` a line. The committed LEF and order files are held to the rebuilt ones by the
`[[rebuilt]]` entries of `signoff/ncl.toml`. Sign-off judges the committed LEF,
because that is the file that flows read.
