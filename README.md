# gossamer-tiles

Analog layout on the open sky130A process kit. A Tcl library of Magic layout
primitives draws matched cells from a parameter dict: guard rings, a 1:8
PNP array with dummies, interdigitated and common-centroid MOS mirrors of
plain or self-cascode units, and a self-cascode pair now, and res_xhigh_po
and cap_mim_m3_1 arrays next. From them come a
nanopower sub-1V PNP voltage reference (`nanoref`) and a 32.768 kHz Pierce
crystal oscillator (`xosc32k`). The reference has a schematic typed from
its hand analysis, which sign-off holds to the DC, PSRR and noise rows at
nine corners. Its layout is not drawn yet, and the oscillator is not
started.

Each case is a dict in `tests/cases/` with a hand-written schematic netlist
beside it. `make` draws its `.mag`, GDS and LEF in `build/`, and sign-off
judges the drawn cells for DRC, LVS and the specification's rows, with
benches in plain SPICE and ngspice control scripts under `benches/`.

## Tools it needs

- Magic (8.3), netgen, ngspice (45) and KLayout, on PATH;
- the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`);
- tclsh 8.6 with tcllib (Debian packages `tcl` and `tcllib`) and GNU make;
- `signoff`, the project's sign-off command, on PATH. Its last line decides:
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
  that failed is listed in `signoff/pending` with its reason; it is not a
  sign-off.

Every package the project names is served on this machine, so no stand-in
package is used.

## Commands

    make         # draws every case into build/, runs the layout check and signoff on every configuration
    make check   # the layout check of every case: one line per matched group, non-zero on any failure
    make test    # the tcltest cases; ends with "N passed, N failed, N listed misses", non-zero on any failure
    make sizing  # the reference's hand analysis: every budget at every corner, and its sizing dict (non-zero while a budget is open)
    make netlist # the reference's schematic and its benches' tables, typed from the sizing dict
    make drift   # the reference's temp and line benches with the resistor drift restored, beside the signed-off figures
    make stress  # the stress study: each mirror and self-cascode case with and without the drawn fingers' sa and sb
    make schematic  # the reference's schematic at every corner, held to its rows (signoff judges only extracted netlists once a layout exists)
    make mc N=400   # more mismatch samples of the reference's op bench: statistics and a histogram in build/mc
    make lef     # copies the rebuilt LEF views over the committed ones

A listed miss is a test case that is known to miss and is kept. `make test`
prints each one with its figure above the count, and it does not fail the
run. A listed case whose script cannot run fails like any other.

Extractions that the tests run work on a flattened copy of the cell under
`build/`, because Magic writes a `.ext` beside every subcell, kit cells
included, and `make test` fails if anything under `$PDK_ROOT` is new or
changed when it ends.

The layout check (`tcl/check.tcl`, `gossamer::check`) proves from each
drawn `.mag` what extraction and LVS cannot see: every device of a matched
group on the group's centre, taken from the extracted connectivity rather
than from instance names, dummy units along every side the pattern lines
with them, and a closed guard ring with every contact row its kind promises.
`doc/prims.md` describes it.

`make` ends, for each configuration, with the last line of its `signoff run`
and fails unless that run exited 0 with `SIGNOFF PASS` or `SIGNOFF OPEN`.
CI runs `.ci/run`, which installs the Debian packages, checks the tools, runs
`make test`, `make` and `make schematic`, and prints `signoff/pending`.

## Layout

- `tcl/gossamer/` the Tcl package (`package require gossamer` inside
  `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`);
  `tcl/build.tcl` draws one case and `tcl/check.tcl` runs the layout check.
- `tests/` tcltest files and their runner `tests/all.tcl`; `tests/cases/`
  the cases, their schematics and committed LEF views (written by Magic
  through `make lef`); `tests/fixtures/`.
- `analysis/` the reference's hand analysis: the ACM equations
  (`acm.tcl`) and the sizing script (`nanoref_sizing.tcl`), which reads the
  models at every corner, closes the budgets and writes the sizing dict
  `blocks/nanoref/sizing.tcl` (generated, committed with its script).
  `make test` runs it. `nanoref_drift.tcl` is the drift study, and
  `stress.tcl` the stress study of the primitive cases.
- `blocks/nanoref/` the reference's sizing dict and its schematic
  `nanoref.spice`, written by `netlist.tcl` (both generated and committed).
- `benches/` SPICE benches: `benches/prims/` for the primitives and
  `benches/nanoref/` for the reference (`op`, `temp`, `line`, `psrr` with
  their shared control fragments and the tables written by `tables.tcl`,
  and `noise.tcl`, the noise command); `benches/twins.tcl` puts a noise
  twin beside every kit resistor on a copy of the netlist, because the
  kit's res_xhigh_po carries no thermal noise in ngspice's `.noise`;
  `signoff/` the configurations (`prims.toml`, `nanoref.toml`), the locked
  specification and the pending list.
- `tests/faults/` the planted copies, patches that the tests apply to a
  copy of the project.
- `doc/prims.md` the primitives' datasheet; `doc/nanoref.md` the
  reference's schematic, benches, figures and sizing;
  `doc/design_review.rst` the design review's findings and what covers each.

## Cases and their parameters

    primitive ring
    params {ring ptap box {0 0 10 6}}

    primitive pnp_array
    params {device sky130_fd_pr__pnp_05v5_W0p68L0p68 pattern {DDDDD DBBBD DBABD DBBBD DDDDD} ring ptap}

    primitive mirror
    params {device sky130_fd_pr__pfet_01v8 w 2 l 4 fingers 2 pattern {DABBAD DBAABD} diode A gate common ring ntap diffusion unit}

    primitive scm
    params {device sky130_fd_pr__nfet_01v8 w 1 l_bottom 8 l_top 2 fingers_bottom 2 fingers_top 6 units 2 ring ptap}

Ring kinds are `ptap`, `ptap2`, `ntap` and `ntap2` (one or two contact rows).
A ring's box is its opening, and an opening that the ring's layers cannot
span is refused: a ptap ring needs sides of 0.27 um or more, a metal1 hole of
0.14 um2 or more and no side of exactly 0.625 um, and an ntap ring needs
sides of 1.27 um or more (`doc/prims.md` gives the rules). A key the primitive does not take, a missing key, a device the kit does not
have or a device value that is not a plain name, a size off the 5 nm grid or
under the kit's minimum, a pattern of unequal rows or with a border that is
not all `D`, and a pattern whose letters do not share one centroid (in one
row as in several, so `DABBAD` is drawn and `DABABD` refused) are refused
with an error naming the key or row, before anything is drawn. The keys of
`mirror` (with plain or self-cascode units, on shared diffusion or an island
per unit) and `scm` are described in `doc/prims.md`. A group wider and taller
than the latch-up reach of its ring (LU.2 and LU.3, about 15 um) gets tap
strips between its rows, mirrored about its centre; such a pattern must be
point-symmetric. `tests/cases/typed_cases.tcl` types the schematic netlists
of the three cases that show it.
