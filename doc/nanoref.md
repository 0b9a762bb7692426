# nanoref: schematic, benches and hand analysis

The reference is sized by `analysis/nanoref_sizing.tcl`, which writes the
sizing dict `blocks/nanoref/sizing.tcl`. `blocks/nanoref/netlist.tcl` types
the schematic `blocks/nanoref/nanoref.spice` from that dict, and signoff
holds the schematic to the DC, PSRR and noise rows through the benches in
`benches/nanoref/`. The layout is not drawn yet, so signoff judges no
extracted netlist, and the rows stay in `signoff/pending` with their
schematic figures. The plan is gossamer-tiles architecture (sections
nanoref: Topology, Operating budget, Start-up, Output filter, Benches), and
the limits are `signoff/nanoref.limits.toml`.

## Schematic

The subcircuit is `nanoref VDD VREF VSS`. VREF is taken from CF through RF
(288 MOhm at tt), so it drives gate loads only. The benches load it with
1 pF, and every figure here holds for that load. A DC load of 1 nA would
move VREF by about 0.29 V.

Every device is a kit device or one of two subcircuits of kit devices:
`nanoref_unit`, the sources' unit (six pfet_01v8_lvt fingers of 4.8/20 um in
series), and `nanoref_fraction`, the same stack at 1.2 um width for the
start-up branch. Parallel devices are repeated instances, never `m=`. The
topology without its resistors comes from `sizing::core_lines`, which also
types the sizing's own model of the core, so the two cannot drift apart.
`make netlist` retypes the schematic and the benches' tables after the sizing
dict changes.

| Net | Role |
|-----|------|
| `na`, `nb` | Q1's emitter side and the eight Q2 units' side of R1 |
| `e2` | Q2's emitters, the far end of R1 |
| `vr` | the output before the filter, across R3 |
| `pg` | the sources' common gate, driven by the clamp (MP2, MN2) |
| `d1` | the clamp load's diode MP1 |
| `tail` | the clamp's common source, over MNT |
| `ns`, `x` | the self-cascode's gate and middle node |
| `ng`, `d8` | the VFCM's gate (MB9) and the bias mirror's diode (MB4) |
| `nt` | the tail mirror's gate (MB7, MNT) |
| `sg` | the start-up branch's hold node, the gate of the pull-down MS1 |

The start-up branch senses the drop across R1 and the bias current
(`blocks/nanoref/netlist.tcl` types it; the comment there names each
device). Its hold node `sg` is high while the branch is on. MS1 then pulls PG
down through MS2, a mirror of twice the clamp's tail, so PG is pulled only
once the bias generator runs. MS3 lifts the bias mirror's gate `d8` through
RS, a 10,000 um res_xhigh_po strip that limits the kick: with 1,400 um the
core overshot into a state where the comparator had no headroom at 1.4 V, sf
and ss at -40 C, and the branch stayed on.

The comparator's tail MS4 is a source unit on `d8`, so it carries current
only while the bias generator runs. Its 1:2 lvt PMOS pair, MS5 on E2 and MS6
on NB, gives MS5 more than half of the tail only when the drop exceeds
n phi_t ln 2. The lvt NMOS mirror MS7, MS8 passes MS5's share to `sg` through
MS9, a standard-threshold NMOS on the tail mirror's gate `nt`.

Four things pull against the comparator:
- two slivers MS10 (1.2/20 um lvt PMOS, twelve in series, on `d8`);
- the sliver MS14, through the switch MS13, while the branch is on. This is
  the hysteresis, driven by the inverter MS11, MS12;
- MS15, an lvt PMOS held at VSG = 0. Its leakage, with CS, keeps `sg` up
  while nothing runs;
- MS22 with the sliver MS23. While the bias generator runs and the core does
  not, MS20, a quarter unit on PG, cannot hold `sd` up against MS21, and MS22
  adds MS23 to the pull-up. With NA and NB near ground the comparator's pair
  has no headroom, and without this pull-up the core started only through
  leakage on the 10 ms ramp to 1.4 V at sf, 125 C.

MS16 to MS19 release the branch when the core runs at more than about three
times its current (MS16, a sliver on PG, against MS17 on `nt`). Before they
were added, 5 of 12 mismatch samples at sf, -40 C latched with the core
saturated and the branch on after the 1 us ramp to 1.4 V; with them, none of
12 did (scratch runs). The PG pull-down MS1, the kick MS3 and the switches
MS9, MS13, MS18, MS19 and MS22 are standard-threshold devices.

Released, the branch draws 16 to 30 nA of supply current. That is the
schematic's `idd` less the same schematic's with the branch deleted: 16 nA
at ss_cold, 21 nA at tt, 26 nA at sf_hot and 30 nA at ff_hot. It moves VREF
by at most 0.02 %. The state check of every DC deck reads the branch's
current into PG through a copy of MS1 in the benches (`probes.inc`), whose
terminals follow `pg`, `sg` and `sp`. Released at nominal mismatch, it reads
5.2 to 12.6 pA at 125 C (run S2), about 1 pA of which is ngspice's gmin: it
reads 1.0 pA at -40 C. The current with the sense at -3 sigma was not
measured.

The copy of MS1 draws its own mismatch sample, which moves the other
devices' draws. The 40-sample `mismatch` figure read 0.69 % without the copy
and 0.88 % with it on the same schematic, and 0.78 % on the final schematic
(run S2). In a transient run the copy's terminal current reads hundreds of
pA that its channel does not carry, so the mismatch start-up deck reads its
channel current instead.

The branch does not turn on again when the bias current alone is lost. With
the bias dead, only MS15's leakage and CS pull `sg` up (case 8.4, open).

The start-up bench is `benches/nanoref/startup.sp`. Run S2 ran it as
`signoff sim signoff/nanoref.toml startup --schematic` at every corner.
- It finds the running state at 1.8 V and at 1.4 V, then ramps the supply
  from 0 V over 1 us and over 10 ms to each.
- Each run lasts the ramp, plus 4 ms for the core's own start-up, plus six
  of the corner's filter time constants. VR was within 1 % by 2.5 ms after
  the ramp at worst.
- The time constants come from an `.ac` of a copy of RF, CF and the 1 pF
  load, with the res_xhigh_po drift restored: 4.47 ms at ff_hot to 9.65 ms
  at ss_cold.
- A run in which a node leaves the supply's range runs again once with
  steps of at most 1 us.

Every run at every corner ends in the running state. VREF settles through
the filter alone, so it is within 1 % only about 4.6 of the corner's filter
time constants after the core has started. Every run ends within the settled
rows' 1 %.

The runs do not start from 0 V, although the comments in `startup.sp` and
`ramp_run.inc` say they do. Under `uic` ngspice takes each node's
`.nodeset` as its initial voltage, and the nodesets still hold the line
table's running state at 1.4 V, which `running.inc` set for the last
reference. Every run of both decks therefore begins with CF charged and the
core's nodes near their running values while the supply starts at 0 V. The
times that signoff prints for the stretch rows (`t_fast_ms`, `t_slow_ms`)
come from such a start and are shorter than a start from 0 V gives, and no
run yet shows the core starting from 0 V at every corner and in every
mismatch sample.

On the 10 ms ramp at tt, ss_hot and sf_hot, ngspice needs about 27 Newton
iterations per timepoint while the supply passes 0.13 to 0.29 V, where the
bias generator's VFCM loop has no current. Those runs take 60 to 150 s each.

The start-up deck over mismatch is `benches/nanoref/startup_mc.sp`, with the
row `startup_mismatch` of `signoff/nanoref.toml`. It runs 30 samples at
sf_cold, and `make startup_mc SAMPLES=100` runs more. Each sample:
- finds its own running state at 1.8 V and 1.4 V;
- ramps over 1 us and 10 ms to each;
- 8 ms after the ramp, judges VR's minimum and maximum over the last fifth
  of the run against its own operating point (within 1 %);
- runs the state check on the run's last point.

In run S2 all 30 samples were running after all four ramps. In two samples
the 10 ms ramp to 1.4 V ran again with 1 us steps, after emitter and tail
voltages of 10^7 V in the first try.

## DC benches and the state check

Each deck instantiates `nanoref`, feeds it from `{vdd}` and loads VREF with
1 pF. Its control block first reads the corner, from the kit's process and
sheet-resistance parameters and the temperature, at one point with the
supply at 0 V. It then takes the nodesets of that corner and temperature
from `benches/nanoref/tables.inc` (written by `benches/nanoref/tables.tcl`
from the sizing dict), applies them with `alterparam` and `reset`, and
solves. Every point is checked against the sizing's own operating point at
that corner and temperature, and the deck stops with an error when

- the drop across R1 lies outside 0.5 to 1.5 times the expected one,
- Q1's current, read as MPC's (VR / R3) less R2A's, is under half the
  expected one, or
- the tail's current is under half the expected one, read from MN1's gate
  and source in weak inversion as exp(dNB / (n phi_t) - dTAIL / phi_t).

| Bench | Analysis | Figures |
|-------|----------|---------|
| `op` | operating point at the corner, then a 1 ms transient with 0.2 nA drawn from PG for 20 us | `vref_v`, `idd_ua`, and `r1_drop_ratio` and `kick_pg_mv` for the record |
| `temp` | an operating point every 5 C from -40 to 125 C, each from its own nodesets | `tc_ppm`, VREF at -40, 25 and 125 C |
| `line` | an operating point every 10 mV from 1.95 V down to 0.8 V | `ls_pct_per_v` (1.4 to 1.95 V), `vmin_v` |
| `psrr` | the running state, then `.ac` from 100 Hz to 10 kHz with the supply as the source | `psrr_1k_db`, and VR's unfiltered `psrr_vr_1k_db` for the record |
| `noise` | a command: the running state, the noise twins, then `.noise` at VREF from 10 Hz to 100 kHz | `vn_uvrms`, and ngspice's own total `vn_ngspice_uvrms` for the record |

`op`, `psrr` and the noise command reach the running state through one
fragment, `running.inc`: the nodesets of the line table at the corner's own
supply, an operating point and the state check.

The kick must move PG, and VR must end within 1 % of its operating point.
The temperature and supply sweeps are loops of operating points rather than
`.dc` sweeps. A `.dc` of the supply with the kit's resistors, in the
compatibility mode that signoff runs ngspice in, needed gmin stepping at most
points, took 95 s at tt and jumped to other states at some supplies, and with
a larger iteration limit it settled on solutions thousands of volts off.
Down to 1.4 V the line points take nodesets interpolated between the table's
supplies. Below 1.4 V each takes the point above it as its nodesets, which
follows the running state down the way the plan's downward sweep does, and
is not checked, since the core may leave regulation there.

## Figures

Run D1 is `signoff run signoff/nanoref.toml` on the schematic, at the
commit that typed the sizing's model and the schematic from one topology.
That commit reordered the schematic's instances, which changes the
mismatch samples' draw (the run at the commit that added the benches read
0.683 %); the other rows read the same in both runs. The analysis column is the hand analysis at tt
(VR, supply, TC) or the sized core of the sizing (line at the worst corner).

| Row | Limit | Schematic, worst | Corner | Range over corners | Analysis |
|-----|-------|------------------|--------|--------------------|----------|
| `vref` | at most 1 V | 0.3504 V | tt | 0.3487 to 0.3504 V | 0.3500 V at tt |
| `idd` | at most 1 uA | 0.576 uA | ff_hot | 0.387 to 0.576 uA | 0.554 uA at tt, with 50 nA for start-up |
| `tc` | at most 100 ppm/C | 22.6 ppm/C | ss | 18.1 to 22.6 ppm/C | 19.8 ppm/C at tt |
| `line` | at most 0.5 %/V | 0.142 %/V | sf_cold | 0.046 to 0.142 %/V | 0.155 %/V at sf_cold |
| `mismatch` | sigma/mean at most 1.5 % | 0.723 % | tt, 40 samples | VREF 0.3445 to 0.3553 V | 0.80 % |
| `vmin` (stretch) | at most 1.2 V | 1.3 V, missed | sf_cold | 0.8 to 1.3 V | |
| `psrr` (run P1) | at most -40 dB | -91.7 dB | ff_hot | -101.6 to -91.7 dB | -91.2 dB at ff_hot, sized core |
| `noise` (run P1) | at most 100 uVrms | 86.9 uVrms | sf_cold | 38.4 to 86.9 uVrms | 87.9 uVrms at sf_cold, sized core |

The bench figures at tt are 0.3504 V, 0.469 uA, 20.3 ppm/C and
0.063 %/V. No mismatch sample was voided. The R1 drop of the 40 samples lies
between 0.986 and 1.009 times the expected drop, so the smallest margin to
the 0.5 to 1.5 window is 0.49. In every `op` run the kick moved PG by 0.11
to 0.13 mV, and VR came back. `tests/nanoref_schematic.test` compares VR,
the supply current and the TC at tt with the hand analysis, VR's
temperature curvature with the hand's in sign, and the line sensitivity at
tt with the sized core's, each within 0.7 to 1.4 times.

## PSRR, noise and the output filter

### The noise twins

The kit's `res_xhigh_po` has a voltage-dependent body, which ngspice builds
as a behavioural source without thermal noise, so a plain `.noise` of the
schematic leaves out kT/CF and the noise of R1 to R3 and RF. The noise
bench is therefore a command, `tclsh benches/nanoref/noise.tcl`, which
signoff runs at each corner in its run folder with its header and netlist.
`benches/twins.tcl` reads the netlist, finds every kit resistor under
`nanoref` (a subcircuit with kit resistors placed more than once, a garbled
instance line or a netlist without one is refused), and writes a copy in the
run folder. In the copy each resistor has a 0 V source at each terminal and
a twin beside it: a plain resistor of value `tw_r_k` in parallel with a
voltage-controlled current source of `-1/tw_r_k`, which cancel in DC and AC
at any value. The deck reaches the running state with the state check, runs
an `.ac` at 1 kHz with the first source of every resistor at 1 V (at 90
degrees), and takes each body's small-signal resistance as its first head's
resistance (at the run's temperature, from the head model's tc1 and tc2)
times the body's drop over that head's drop. The run fails unless the two
heads' drops agree and the ratio is real, each within 1e-3. The twins then
take those values by `alterparam`, the sources lose their AC value, the
circuit is reset and checked again, and `.noise` runs at VREF from 10 Hz to
100 kHz at 20 points a decade. The command integrates the output density
itself (power density times f over ln f by trapezoids) and prints it as
`vn_uvrms`, and fails if it differs from ngspice's own total by more than
2 %, or if the devices' totals do not add up to that total within 2 %. It
also prints each twin's resistance and each instance group's term.

At tt each twin reads its resistor's value in the sizing dict within 0.5 %,
and at every corner the twins read the same at -40 and 125 C, as the
combined models' resistors do. The tests (`tests/nanoref_noise.test`, run N1)
measured:

| Case | Figure | Expected |
|------|--------|----------|
| one kit strip of 2170 um into 20 pF, with its twin | 14.267 uVrms | kT/C 14.394 uVrms, 14.28 uVrms in the 10 Hz to 100 kHz band |
| the same without its twin | 0.053 uVrms | near zero |
| the twin's resistance, at 27 C | within 2 % of 2170 um at 7.37 kOhm/um | |
| the twin at -40 C with a DC current | within 0.1 % of the strip's V/I | |
| nanoref at tt, with and without twins | 55.25 and 53.99 uVrms | the resistors' terms, 11.73 uVrms in quadrature, add 11.73 |

### Figures

Run P1 is `signoff run signoff/nanoref.toml` at the commit that added the
psrr and noise benches; run H2 is the sizing's (see Budgets), whose sized
core has plain resistors and no start-up branch.

| Corner | psrr_1k_db | VR's gain, dB | H2, dB | vn_uvrms | ngspice's total | H2, uVrms |
|--------|-----------|---------------|--------|----------|-----------------|-----------|
| tt | -96.5 | -63.9 | -95.7 | 55.25 | 55.22 | 55.88 |
| ss_cold | -101.6 | -66.9 | -100.3 | 53.99 | 53.95 | 54.73 |
| ss_hot | -97.1 | -62.3 | -96.6 | 41.52 | 41.49 | 42.11 |
| ff_cold | -94.0 | -63.9 | -93.1 | 70.05 | 70.02 | 70.65 |
| ff_hot | -91.7 | -61.6 | -91.2 | 55.09 | 55.07 | 55.59 |
| sf_cold | -98.5 | -66.0 | -97.4 | 86.95 | 86.90 | 87.90 |
| sf_hot | -95.2 | -62.6 | -94.6 | 70.08 | 70.05 | 70.88 |
| fs_cold | -97.5 | -64.9 | -96.4 | 49.95 | 49.92 | 50.51 |
| fs_hot | -94.3 | -61.7 | -93.7 | 38.43 | 38.41 | 38.89 |

The psrr row (at most -40 dB) holds by 51.7 dB at its worst corner, ff_hot,
and the noise row (at most 100 uVrms) by 13.1 uVrms at sf_cold. PG's
capacitor (one 30 x 30 um MIM unit) returns to VDD, so VR's own supply gain
at 1 kHz is -61.6 dB at worst and the filter takes VREF 30 dB below it.

The noise at tt by term, the bench (run P1) against the sizing's sized core
(run H2), in uVrms: Q1 42.17 (42.66), Q2 32.95 (33.33), RF with CF 11.38
(11.58), MN1 and MN2 3.90 each (3.97), MPB 2.85 (2.90), R1 2.32 (2.36), MPC
1.87 (1.90), MP1 and MP2 1.5 each, R3 1.24, R2B 1.01, MPA 1.00, R2A 0.35.
The RF term is kT/C of CF with the load and RF's own capacitance within the
band (11.5 uVrms by hand for a 25 Hz pole). At sf_cold the PNPs' flicker
noise grows (Q1 69.5, Q2 50.8 uVrms) and sets the worst corner.
`tests/nanoref_sizing.test` holds the bench's Q1, Q2, RF, R1, MN1 and MN2
terms and its total at tt to the analysis within 10 %, and its VREF and VR
supply gains at 1 kHz within 3 dB.

### The filter

RF is 39092 um of the 0.35 um strip (288 MOhm at tt) and CF twelve 30 x 30 um
MIM units (21.8 pF at tt), sized by the noise budget with RF CF at least
3.2 ms at every corner and temperature with the resistor drift restored. The
least is at ff, 125 C: 4.16 ms by hand (RF CF), and 4.47 ms from an `.ac` of
the schematic's RF and CF with the drift restored into the 1 pF load
(`sizing-filter-1`, run N1), which also carries the load and RF's own
capacitance. No RF bypass is drawn, so VREF settles to 1 % no sooner than
4.6 filter time constants after the core has started: 19 ms even at ff,
125 C, the fastest filter with the drift restored (4.16 ms by hand), against
the stretch rows' 1 ms, which stay unmet.

### The fault filter_cap_deleted, predicted

The fault deletes CF from the layout and the schematic; the layout does not
exist yet. `tests/nanoref_noise.test` applies
`tests/faults/nanoref_filter_cap_deleted.patch` (CF's twelve units deleted)
to a copy of the schematic and runs the noise (with twins) and psrr benches
at every corner through `signoff sim` (run N1):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|--------|----|---------|--------|---------|--------|---------|--------|---------|--------|
| noise, uVrms | 119.7 | 123.6 | 106.0 | 134.2 | 116.8 | 175.5 | 149.1 | 107.6 | 96.1 |
| psrr, dB | -73.7 | -78.3 | -73.8 | -71.9 | -69.6 | -75.7 | -72.4 | -74.7 | -71.5 |

The noise leg fails at eight corners (all but fs_hot), so it will catch the
fault. The psrr leg passes at every corner (-69.6 dB at worst, ff_hot): RF
with its own capacitance and the load still filters VR's -62 dB supply gain.
It is a listed miss, `twins-cf-psrr`, as review findings L5 and B4 expect.

## The schematic check and more Monte Carlo

Once a layout exists, signoff judges only the extracted netlists, so `make
schematic` (`analysis/nanoref_schematic.tcl`, run by `.ci/run`) holds the
schematic to the specification itself. It runs every bench of
`signoff/nanoref.toml` with `signoff sim --schematic` at every corner, each
into a folder of its own under `build/schematic` (every `signoff sim`
rewrites its `spec/values.csv`), reads each corner's printed figures, and
holds each row of `signoff/nanoref.limits.toml` at its worst corner. The
mismatch row takes its 40 samples at tt from each sample's log, and a voided
sample leaves the row not measured. A row whose bench is not written is open
only when `signoff/pending` lists it as `nanoref:spec:ROW`; stretch rows are
printed and gate nothing; the area row is a figure of the layout. The script
exits non-zero when a binding row is missed, or not measured and not listed.
`tests/nanoref_check.test` holds its pieces to made-up figures: a figure at
and just past a max and a min limit, the worst corner with unequal figures
in either order, a missing figure, a garbled line, a run that printed
nothing, voided samples, and the statistic by hand. It also checks one run
of `op` with 40 samples: the samples' sigma/mean from their logs equals
signoff's own mismatch figure of that run, and the printed `vref_v` equals
the one in the run's ngspice log.

Run SC1 is `make schematic` at the commit that added it:

| Row | Schematic, worst | Corner | Verdict |
|-----|------------------|--------|---------|
| `vref` | 0.35039 V | tt | met |
| `idd` | 0.57645 uA | ff_hot | met |
| `tc` | 22.572 ppm/C | ss_cold | met |
| `line` | 0.14178 %/V | sf_cold | met |
| `psrr` | -91.723 dB | ff_hot | met |
| `noise` | 86.948 uVrms | sf_cold | met |
| `mismatch` | 0.7228 % sigma/mean, 40 samples | tt | met |
| `settled_fast`, `settled_slow` | not measured: the start-up bench is not written | | open, listed |
| `vmin` (stretch) | 1.3 V | sf_cold | missed |
| `startup_fast`, `startup_slow`, `area` (stretch) | not measured | | |

`make mc N=400` (`analysis/nanoref_mc.tcl`) runs `op` at tt on the schematic
with N mismatch samples. signoff draws sample k from seed k, so the first 40
are the mismatch row's. It writes the statistics to `build/mc/stats.txt`
and a histogram of VREF to `build/mc/histogram.png`, reports any sample
that the state check voids with its R1 drop against the 0.5 to 1.5 window,
and exits non-zero if one is voided. The interval of sigma/mean is the
large-sample one, sigma (1 +- 1.96 / sqrt(2 (n - 1))) over the mean.

Run MC1 is `make mc N=400` at the commit that added it. No sample was
voided.

| Samples | Mean VREF | Sigma | Sigma/mean | 95 % interval |
|---------|-----------|-------|------------|---------------|
| all 400 | 0.35047 V | 2.421 mV | 0.691 % | 0.643 to 0.739 % |
| the first 40 | 0.35033 V | 2.532 mV | 0.723 % | 0.562 to 0.883 % |

The first 40 read 0.7228 %, the mismatch row's figure in runs D1 and P1
(signoff's 40 samples), and signoff's own figure for the 400 samples of the
same run is 0.6908 %, as the script computes it. Both lie well under the
row's 1.5 % and under the analysis's 0.80 %.

## Drift study

`make drift` (`analysis/nanoref_drift.tcl`) reruns `temp` and `line` at
every corner through `signoff sim`, on copies whose resistor bodies scale by
1 + tc1 (T - 25) + tc2 (T - 25)^2 (tc1 = -1.47e-3 /K, tc2 = 2.7e-6 /K^2),
which signoff's models drop. It prints the figures beside the signed-off
ones. The state check in those copies still compares against the tables of
the undrifted sizing. Run DS1, at the commit that added the benches:

| Corner | TC, ppm/C | TC with drift | Line, %/V | Line with drift | vmin, V | vmin with drift |
|--------|-----------|---------------|-----------|-----------------|---------|-----------------|
| tt | 20.3 | 21.0 | 0.063 | 0.063 | 0.99 | 0.99 |
| ss_cold | 22.6 | 17.7 | 0.080 | 0.063 | 1.20 | 1.19 |
| ss_hot | 22.6 | 17.7 | 0.046 | 0.058 | 0.80 | 0.82 |
| ff_cold | 18.3 | 23.8 | 0.088 | 0.074 | 1.10 | 1.09 |
| ff_hot | 18.3 | 23.8 | 0.064 | 0.075 | 0.80 | 0.80 |
| sf_cold | 18.5 | 23.8 | 0.142 | 0.103 | 1.30 | 1.29 |
| sf_hot | 18.5 | 23.8 | 0.048 | 0.061 | 0.89 | 0.93 |
| fs_cold | 18.1 | 20.4 | 0.074 | 0.062 | 0.99 | 0.98 |
| fs_hot | 18.1 | 20.4 | 0.076 | 0.083 | 0.80 | 0.80 |

Every binding row holds with the drift restored. The hand analysis predicts
36.8 ppm/C at tt with the drift against the study's 21.0 ppm/C. A copy of
the study's temp deck that also printed NA and the R1 drop at tt shows
where the difference lies. VEB1 moved by +4.39 mV at 125 C and -2.04 mV at
-40 C, 6.43 mV in all, as the hand's +39.5 uV/K (6.5 mV over the range)
says. The hand holds dVBE fixed, though, while in the simulation the R1 drop
fell by 0.10 mV at 125 C as the PNP current rose by 14 %, which takes
0.34 mV off VR's rise there.

## How the sizing works

The script reads the nine corners from the limits file and runs ngspice once
per corner on the model files that signoff loads for that corner. That run
reads the emitter voltage of one W3p40L3p40 unit and of eight units at the
design's PTAT current from -40 to 125 C, the res_xhigh_po_0p35 strip's value,
the MIM capacitance, and a saturated gate sweep of each MOS geometry at -40,
27 and 125 C, from which it takes the ACM constants (n from the
weak-inversion peak of gm/I, the specific current where gm n phi_t / I is one
half, VT0 where I is three times the specific current). The ACM equations of
Sub-1V Voltage References, appendix A, live in `analysis/acm.tcl`.

On those numbers the core is solved by hand: equal branch currents hold NA on
NB, both PNP sides carry I_Q = dVBE / R1, and VR = (I_Q + VEB1 / R2) R3. R1
follows from the PTAT current at 27 C, R2 / R1 from the least box TC on the
typical models, and R3 from the output target. Inversion levels, gate
voltages and saturation voltages of every MOS group follow from the ACM
constants, and the bias generator's current from Vx = phi_t ln(JK) on the
self-cascode's eq. 5.3. RF is the shortest strip that keeps RF CF at 3.2 ms
or more, with 30 % to spare, at every corner and temperature with the
resistor drift restored.

A second run per corner simulates the sized core (core, clamp, bias
generator, PG capacitor to VDD and output filter, without a start-up branch)
at every bench temperature, at 1.4, 1.6, 1.8 and 1.95 V, at 1 kHz for its
supply gain, and in `.noise` at VREF from 10 Hz to 100 kHz. That core is an
analysis model, not the block. It reads two currents through 0 V sources,
carries two 100 GOhm resistors that remove the zero-current states, and uses
plain resistors of the kit strip's value (see Findings). Its operating points
give the nodesets and the expected R1 drop, Q1 current and tail current of
every corner and temperature in the sizing dict, and each point is checked to
be the running state (VR within 20 % and the R1 drop within 0.5 to 1.5 times
the hand values) before it is kept. A third run, at tt with the mismatch
switch on, takes the spread of each device kind over 100 instances.

Every budget of the plan is printed with its margin at every corner, every
mismatch and noise term with its gain to VR, and the script exits non-zero
when any budget does not close. `make sizing` runs it, and
`tests/nanoref_sizing.test` runs it within `make test`.

## Sizes

| Device | Size | Notes |
|--------|------|-------|
| Q1, Q2 | pnp_05v5_W3p40L3p40, 1 and 8 units | 52 nA each at 27 C, tt |
| R1 | res_xhigh_po_0p35, 142.70 um | 1.052 MOhm |
| R2A, R2B | res_xhigh_po_0p35, 1662.08 um each | 12.26 MOhm, R2 / R1 11.65 |
| R3 | res_xhigh_po_0p35, 469.33 um | 3.461 MOhm, VR 0.350 V |
| RF | res_xhigh_po_0p35, 39092 um | 288 MOhm |
| CF | 12 cap_mim_m3_1 of 30 x 30 um | 21.8 pF at tt, pole 25 Hz |
| PG capacitor | one cap_mim_m3_1 of 30 x 30 um to VDD | |
| Sources' unit | pfet_01v8_lvt, six 4.8/20 um fingers in series, middle node after the fifth | 20 nA per unit, i_f 8 to 16 |
| MPA, MPB, MPC | 5 units each | branch current 101 nA |
| MP1, MP2 | 1 unit each | equal current density with the sources at 27 C, tt |
| MN1, MN2 | nfet_01v8_lvt, 24 fingers of 8/6.25 um | i_f near 0.005 |
| MNT, MB7 | nfet_01v8, 4/8 um | tail 37 nA in the sized core at tt |
| MB1 (SCM bottom) | nfet_01v8, three 0.5/20 um fingers in series | M = 4 with N = 1 |
| MB2 (SCM top) | nfet_01v8, two 0.5/20 um fingers in series | |
| MB8, MB9 (VFCM) | nfet_01v8, five and one fingers of 8/8 um | K = 5 |
| MB4, MB3, MB5, MB6 | 1, 1, 4 and 3 sources' units | MB4 the diode, J = 4, N = 1 |

The sources' unit needs a bottom of five fingers in series, which
`mirror` with `unit scm` does not draw yet (its bottom fingers are in
parallel). The block layout needs that before the source group can be drawn.

## Budgets

Figures are from run H2, `tclsh analysis/nanoref_sizing.tcl` on this
machine at the commit that added the benches, which solves the sized core
at reltol 1e-6. Its tightest margins equal those of run H1 at the commit
that added the script, except for the line figures at some corners, which
fell (tt from 0.125 to 0.077 %/V), and PSRR (+51.2 dB in both). Run H3, at
the commit that added the stress study, carries a 25 % rise of the bias
generator's current for the layout-dependent stress that sign-off cannot
see (design review case 10.5) in `supply_125c` and `tail_headroom_125c`;
its other margins equal run H2's. With it the tail headroom misses by hand
at fs (the sized core, without stress, has TAIL 34 mV above the hand
value), so the script names that budget and exits non-zero,
`tests/nanoref_sizing.test` lists it as a miss, and `signoff/pending` holds
it under `analysis:hand_analysis`.

| Budget | Condition | Tightest margin | Corner |
|--------|-----------|-----------------|--------|
| `supply_125c` | 3 branches, tail, bias generator and 50 nA for start-up at 125 C, at most 1 uA (the larger of hand and sized core; the hand's bias current 25 % up for stress, run H3) | +0.24 uA | ff |
| `headroom_sources_1v4` | 1.4 V, -40 C: NA + VDSsat of a source | +0.51 V | ff |
| `headroom_pg_1v4` | 1.4 V, -40 C: PG above TAIL + VDSsat of MN2 | +0.113 V | sf, the slowest lvt PMOS corner by the models |
| `headroom_bias_1v4` | 1.4 V, -40 C: SCM gate + VDSsat of MB3 | +0.48 V | fs |
| `tail_headroom_125c` | TAIL at least VDSsat of MNT + 50 mV at 125 C | +6 mV by hand (the sized core's TAIL is 26 mV higher); -3.0 mV, open, with the bias current 25 % up for stress (run H3) | fs |
| `load_vsg_125c` | VSG of MP1 at least 0.3 V at 125 C | +14 mV | fs |
| `line` | sized core from 1.4 to 1.95 V, at most 0.5 %/V | +0.34 %/V | sf_cold |
| `psrr_1k` | VREF's supply gain at 1 kHz, at most -40 dB | +51 dB | ff_hot |
| `tc` | hand curve plus the sized core's clamp offset, at most 100 ppm/C | +70 ppm/C | sf |
| `noise` | sized core's `.noise` at VREF, at most 100 uVrms | +12 uVrms (87.9 uVrms) | sf_cold |
| `filter_tau_drift` | RF CF with the drift restored, at least 3.2 ms | +0.96 ms | ff |
| `mismatch` | sum of squares of the terms at tt, at most 1.0 % | +0.20 % (0.80 %) | tt |

The hand TC at tt is 19.8 ppm/C on the sign-off models and 36.8 ppm/C with
the resistor drift restored. With the drift, VEB1 along the branch current
moves by +39.5 uV/K. The mismatch terms at tt are 0.42 % (MPA against MPB,
through a current into NB), 0.36 % (R3), 0.35 % (R1), 0.27 % (MPC against
MPA), 0.24 % (input pair), 0.21 % (load pair), 0.15 % (R2B), 0.07 % (PNPs)
and 0.05 % (R2A). The noise is dominated by the PNPs' flicker noise (Q1
42.7 uVrms and Q2 33.3 uVrms of 55.9 uVrms at tt, 70 and 51 of 87.9 uVrms at
sf_cold), then RF's kT/C.

## Findings

The kit's res_xhigh_po makes ngspice's `.op` of this core unreliable. Its
body resistance depends on its own voltage, and on some corners and
temperatures `.op` lands on a solution with NB thousands of volts off or in
the false state, while the same core with plain resistors of the same value
finds the running state at every point. The sizing's core therefore uses
plain resistors, and a few points still need a second attempt with the
temperature moved by 1 mK (the output lists them). The DC benches load the
kit's resistors and answer this with nodesets for every corner and
temperature, and with nodesets for the start-up branch's nodes at their
released levels. Without the latter, `line` landed in the zero state or on
such a solution at some supplies at ss_cold, ff_cold and fs_cold.

The sizing solved its points at ngspice's default reltol of 1e-3 at first,
which settles VR to only about 0.1 mV, as large as its change from 1.4 to
1.95 V. Its line figure at tt was 0.125 %/V then. It now solves at reltol
1e-6 and reads 0.077 %/V at tt, against the schematic's 0.063 %/V. The
schematic's line figure did not move with reltol 1e-6.

The first start-up branch starts every corner on a 10 ms ramp from 0 V, but
not on a 1 us ramp. In an ngspice run of the schematic on signoff's models,
with every node at 0 V at the start, VR was back at its operating point
14 ms after the 10 ms ramp at all nine corners. Two ms after the 1 us ramp
it was at its operating point only at sf_cold. It sat near 1.7 V at tt,
ss_hot, sf_hot and fs_hot, near 0 V at ff_cold and fs_cold, and was still
moving at ss_cold and ff_hot. In the high state NB is far above NA and the
clamp's input pair is out of its common-mode range, so nothing pulls PG up
but leakage. `.op` from nodesets in that state returns to the running state,
so it is a slow recovery rather than a second equilibrium. The start-up
bench has to settle it.

The PNPs' flicker noise sets the output voltage and the filter. A first
sizing with VR near 0.6 V and RF CF near 2.7 ms read 125 uVrms at tt, so VR
is 0.35 V, which scales every term at VREF, and RF CF is at least 4.2 ms
at every corner and temperature with the drift restored (6.3 ms at tt, 27 C
on the sign-off models).

The ACM prediction of the bias generator is off from the models by about a
third. Vx comes out near 97 mV against phi_t ln(JK) of 77.5 mV at 27 C, and
the tail current near 37 nA against 50 nA by hand. Sub-1V Voltage References
(sections 4.2.2 and 5.1.1) saw the same and took Vx from simulation. The
budgets take the hand current, which is the larger, and print the sized
core's beside it.

The cross-checks in `tests/nanoref_sizing.test` compare the analysis with
short simulations of the same models: dVBE and its slope with a `.dc temp`
of the drawn 1:8 array, the offset gain with 1 mV on MN1's gate, the current
gains of NA and NB with 1 nA drawn from each, the one-for-one gain of a
source ratio with a sixth unit in MPC, and each resistor's noise term with
the sized core's `.noise`.

## Rules for the parts not yet built

The second review of the plan found four cases that the parts still to come
must meet. Each is a row of `doc/design_review.rst`, and each rule below
belongs to the part named. The pending rows `nanoref:spec:settled_fast` and
`nanoref:spec:settled_slow` carry cases 8.1, 8.2 and 8.4, and `layout:nanoref`
carries case 8.3.

1. Start-up bench (`benches/nanoref/startup.sp`), case 8.1. Both supply
   ramps (1 us and 10 ms) are also run over mismatch samples with fixed
   seeds, at least at sf, -40 C. Each sample ends with the running-state
   check (drop across R1, Q1 current, clamp tail current), and the bench
   fails if any sample is not running. A Monte Carlo of `op` cannot show this,
   because its `.nodeset` starts every sample in the running state.
2. Start-up bench, case 8.2. Both ramps are also run to a final supply of
   1.4 V, the bottom of the specified range, at every corner, with the same
   settling limit as the 1.8 V runs. Times are taken from the supply crossing
   90 % of its final value, not 1.62 V, which a ramp to 1.4 V never reaches.
3. Layout, case 8.3. The self-cascode sources MPA, MPB, MPC and the clamp
   load MP1, MP2 are drawn as one common-centroid group: `mirror` takes a
   self-cascode unit for each letter, the group is declared, and the block
   lists the groups that the layout check must find, so that a block drawn
   from separate `scm` cells fails the check.
4. Start-up branch, case 8.4. The branch stays on until both the bias
   generator's current and the PNP current flow, and turns on again if
   either is lost; sensing R1's drop alone can leave the bias generator at
   zero current while PG's capacitance keeps the core conducting. The first
   branch in the schematic is wired so, and every DC deck's state check reads
   the clamp's tail current, but no run has yet shown the branch turning on
   again.
