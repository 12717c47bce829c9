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
| `make lint` | builds every cell from source and runs the sign-off of our cells (the kit's own checks join it as they are built) |
| `make test` | the tests: cells, transistor orders, `signoff run signoff/ncl.toml`, pytest |

`.ci/run` creates the Python environment in `.venv` from `pyproject.toml`
and calls `make test`.

## Tools

The project needs the following on the machine, as the `chip` machines carry
them: Magic, Netgen, ngspice, KLayout, Python 3.11 and the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| cells/CELL/ | CDL schematic, transistor order, Magic Tcl layout, LEF |
| cellgen/ | z3 transistor order, the Magic cell template, the schematic sweep |
| igneous_lint/ | the QA kit |
| signoff/ | sign-off configuration, locked limits, pending list |
| spec/ | locked site and QA limits |
| tests/ | pytest; tests/cases/ holds our own fixtures |
| doc/ | design review, cell notes, QA kit reference |

`make cells` writes each cell's .mag, GDS and LEF into build/, one Magic
process a cell. The committed LEF and order files are held to the rebuilt
ones by the `[[rebuilt]]` entries of `signoff/ncl.toml`.
