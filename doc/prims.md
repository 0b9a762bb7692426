# Primitives datasheet

Figures of the primitive cases in `tests/cases/`, drawn by `make` and judged
by `signoff run signoff/prims.toml` (corners tt 27 C, ss -40 C with resistors
and capacitors high, ff 125 C with them low, all at 1.8 V).

The PNP figures below come from these runs on 2026-12-24 and the mirror
figures from the same runs on 2026-12-25, at the commits that added those
primitives. The self-cascode figures come from the same runs on 2026-12-25
at the commit that added them (2f86ced). The island and gate-port cases, the
redrawn `mirror_nmos_min` and the hand sigmas against their rows' limits
come from runs A and D on 2026-12-25 at the tree this file was committed
with. That tree draws every other case exactly as before (the same committed
LEF views), and its run A repeats their earlier rows and areas:

- run A: `make` (which ends in `signoff run signoff/prims.toml`), read from
  its printed rows and figures. These are the judged rows, on the extracted
  netlists.
- run B: `signoff sim signoff/prims.toml BENCH --corner C --samples 20`, and
  the same with `--schematic`, for each bench and corner (the self-cascode
  pairs without samples), read from the printed lines.
- run C: `signoff sim signoff/prims.toml BENCH --corner tt --schematic
  --samples 300` for each bench.
- run S1: `make stress`, the stress study, read from `build/stress/stress.md`
  (see Layout-dependent stress).
- run D: `make test`, whose `tests/pnp_slope.test` prints the 1:7 slope,
  the hand sigmas next to the simulated ones, and the slopes of the model
  card copies. `tests/mirror_match.test` prints the mirrors' hand and
  simulated sigmas, and `tests/scm_rout.test` the self-cascode pairs against
  the ACM expression.

## pnp_array and pnp_array_w3p40: 1:8 PNP array with dummies

A 5x5 array of `sky130_fd_pr__pnp_05v5` units. Q1 (letter A) sits in the
centre, the eight Q2 units (letter B) around it, and a border of 16 dummy
units, all inside a ptap guard ring. The pattern is `DDDDD DBBBD DBABD DBBBD
DDDDD`. Every unit is a named instance (`A_0`, `B_0` to `B_7`, `D_0` to
`D_15`). The unit is `W0p68L0p68` (default) or `W3p40L3p40`.

Each unit is the kit's fixed-layout cell (`sky130_fd_pr__rf_pnp_05v5_W0p68L0p68`
or `_W3p40L3p40`), placed as Magic's own device generator places it
(`sky130::fixed_draw`), because the device's model holds only for that
drawing. Everything around the units (placement, dummies, straps, routing and
the ring) is drawn by `pnp_array`. No other kit cell is instanced in any case,
which `tests/draw.test` checks on every drawn case.

| Pin | Layer  | Use |
|-----|--------|-----|
| EA  | metal3 | emitter of Q1 (one unit) |
| EB  | metal3 | emitters of Q2 (eight units in parallel) |
| VSS | metal1 | bases, collectors (substrate), dummy emitters and the ring |

Bench `benches/prims/pnp_dvbe.sp` (and `pnp_dvbe_w3p40.sp`) forces 100 nA
into EA and 100 nA into EB from the supply, so Q2 runs at an eighth of Q1's
current density. `dvbe_mv` is V(EA) - V(EB) at the corner's temperature, and
`slope_uv_per_k` the end-point slope of dVBE from -40 to 125 C.

Figures of the W0p68L0p68 array (`pnp_array`, bench `pnp_dvbe`):

| Figure | Limit | Schematic | Extracted | Worst corner | Run |
|--------|-------|-----------|-----------|--------------|-----|
| `pnp_slope`, slope of dVBE | 178 to 187 uV/K | 183.81 to 184.07 | 183.81 to 184.07 | ff_hot, 184.07 | A, B |
| `pnp_slope_mismatch`, slope of each of 20 samples at tt | 178 to 187 uV/K | 180.51 to 187.46 | 179.41 to 190.28, **missed** | tt sample 10, 190.28 | A, B |
| `pnp_match`, sigma of `dvbe_mv`, 20 samples at tt | at most 1.0 mV | 0.412 mV | 0.451 mV | tt is the only corner judged | A, B |
| `dvbe_mv` at tt / ss_cold / ff_hot | none | 55.96 / 43.39 / 73.68 mV | the same | | B |
| sigma of `dvbe_mv` at ss_cold / ff_hot, 20 samples | none | 0.347 / 0.574 mV | 0.388 / 0.624 mV | ff_hot | B |
| sigma of the slope, 20 samples at tt | none | 2.37 uV/K | 2.68 uV/K | | B |
| 300 samples at tt: sigma of `dvbe_mv`, sigma and range of the slope | none | 0.514 mV, 2.44 uV/K, 177.45 to 190.27 (34 outside the band) | | | C |
| area, ring included | none | | 457.7 um2 (20.67 x 22.145 um) | | A |

Figures of the W3p40L3p40 array (`pnp_array_w3p40`, bench `pnp_dvbe_w3p40`):

| Figure | Limit | Schematic | Extracted | Worst corner | Run |
|--------|-------|-----------|-----------|--------------|-----|
| `pnp_slope_w3p40`, slope of dVBE | 178 to 187 uV/K | 180.97 to 181.23 | 180.97 to 181.23 | ss_cold, 180.97 | A, B |
| `pnp_slope_mismatch_w3p40`, slope of each of 20 samples at tt | 178 to 187 uV/K | 179.28 to 182.88 | 178.52 to 183.50 | tt sample 8, 178.52 | A, B |
| `pnp_match_w3p40`, sigma of `dvbe_mv`, 20 samples at tt | at most 1.0 mV | 0.065 mV | 0.073 mV | tt is the only corner judged | A, B |
| `dvbe_mv` at tt / ss_cold / ff_hot | none | 54.61 / 42.55 / 72.33 mV | the same | | B |
| sigma of `dvbe_mv` at ss_cold / ff_hot, 20 samples | none | 0.087 / 0.147 mV | 0.107 / 0.157 mV | ff_hot | B |
| sigma of the slope, 20 samples at tt | none | 1.17 uV/K | 1.33 uV/K | | B |
| 300 samples at tt: sigma of `dvbe_mv`, sigma and range of the slope | none | 0.078 mV, 1.09 uV/K, 178.53 to 183.98 (none outside) | | | C |
| area, ring included | none | | 1225.0 um2 (34.27 x 35.745 um) | | A |

The area is signoff's `area_um2`, the bounding box of the GDS that Magic
writes, which includes the p+ implant 0.125 um outside the ring's tap.

The nominal figures of the schematic and the extracted netlist agree to the
last printed digit, because the extracted parasitics are capacitances of a few
femtofarads and the bench is DC. Their mismatch figures are two different sets
of draws, not one set seen twice. Magic's netlist lists the units in another
order (its first device is a Q2 unit, and dummies come between), so the same
seed gives each unit a different draw. The two sigmas then differ as two
independent 20-sample estimates do, by up to 23 % here (W3p40L3p40 at
ss_cold, 0.087 against 0.107 mV), where each estimate alone has a standard
error of about 16 %.

### Slope over mismatch, and the unit the reference uses

The `pnp_slope_mismatch` row holds every one of 20 samples at tt to the same
band as the nominal slope. The W0p68L0p68 array misses it (one sample at
190.28 uV/K extracted, and 34 of 300 schematic samples outside the band in
run C), and the miss is listed in `signoff/pending`. Its slope sigma of 2.68
uV/K (1.5 %) would reach the reference's output multiplied by R2/R1 (near
11 in the plan) over a bracket near 1.2 V, which is about 25 ppm/C of untrimmed
temperature coefficient per sigma. The reference therefore uses the
W3p40L3p40 array, whose row is met with a slope sigma of 1.33 uV/K.

The slope spreads because the kit's mismatch model varies each unit's
saturation current, and with it the card's `xti`. A unit whose saturation
current is off by a fraction d shifts dVBE by nf (kT/q) d, which is
proportional to T, so the slope moves by nf (k/q) d. The `xti` part adds
nf (k/q) d xti g, with g = 1.028 for the end points -40 and 125 C and the
card's reference temperature of 30 C. With d = 1 % on Q1 alone the W0p68L0p68
slope moved by 0.889 and 1.004 uV/K for the two parts, against 0.886 and
1.002 by hand, and the W3p40L3p40 slope by 0.876 and 4.469 uV/K, against
0.863 and 4.437 (run D). The card writes both parts with one parameter, but
ngspice draws a parameter's `agauss` afresh wherever it is used, so in
simulation the two vary independently (`tests/pnp_slope.test` shows this on
two resistors). Summed in quadrature with the kit's per-unit sigma and
sqrt(1 + 1/8), that gives 2.36 uV/K for W0p68L0p68 (xti 1.1, sigma 1.662 %)
and 1.04 uV/K for W3p40L3p40 (xti 5.0, sigma 0.216 %), against 2.44 and 1.09
uV/K over 300 samples (run C). The larger unit's smaller saturation-current
sigma outweighs its larger `xti`.

### Hand values

`tests/pnp_slope.test` computes each of these and holds it to a simulation
(run D), with a tolerance that refuses a factor of 2:

| Figure | By hand | Simulated | Held to |
|--------|---------|-----------|---------|
| slope of a 1:8 array | (k/q) ln 8 = 179.2 uV/K | 183.94 uV/K | within 3 % |
| dVBE at 27 C | (kT/q) ln 8 = 53.78 mV | 55.96 mV | within 5 % |
| slope of a 1:7 array (one Q2 unit removed) | (k/q) ln 7 = 167.7 uV/K, or 172.1 scaled by the model's 183.94 / 179.19 | 172.2 uV/K, which fails the row | within 1 % of the scaled hand value, and under 178 |
| sigma of `dvbe_mv`, W0p68L0p68 | nf (kT/q) 0.01662 sqrt(1 + 1/8) = 0.469 mV | 0.412 mV (20 samples) | 0.7 to 1.4 times the hand value |
| sigma of `dvbe_mv`, W3p40L3p40 | 0.059 mV | 0.065 mV (20 samples) | the same |
| sigma of the slope | 2.36 and 1.04 uV/K | 2.37 and 1.17 uV/K (20 samples) | the same |

The 1:7 slope comes from ngspice run directly on the schematic with one Q2
unit deleted and the kit's library loaded once at tt. The same path repeats
signoff's 1:8 slope within 0.05 %, which the test also checks. The per-unit
saturation-current sigma is read from the kit's model files: 1.662 % for
W0p68L0p68, and 0.13 of that for W3p40L3p40.

The hand sigma of dVBE counts the saturation-current term alone. Over 300
samples (run C) the simulated sigma is 0.514 mV for W0p68L0p68 and 0.078 mV
for W3p40L3p40, so the model's other mismatch terms add about 0.21 and 0.05
mV in quadrature. We have not split them further.

### Why the slope sits above (k/q) ln 8

The emission coefficient does not explain it alone. `tests/pnp_slope.test`
runs the array on copies of the kit's model card, made at run time, with one
term switched off at a time and then all of them (run D, slopes in uV/K):

| Card | W0p68L0p68 | W3p40L3p40 |
|------|-----------|-----------|
| kit card, unchanged | 183.94 | 181.05 |
| emission coefficient 1 with no temperature terms (card: nf 1.028 and 1.0009) | -2.17 | -0.43 |
| reverse Early voltage removed (card: var 4.3 V on both) | -2.46 | -2.19 |
| high-injection knee removed (card: ikf 33 uA and 386 uA) | -0.68 | -0.03 |
| non-ideal base current removed (card: ise) | +1.19 | +0.97 |
| all of these and the series resistances removed | 179.19 | 179.18 |

With all of them off the card gives (k/q) ln 8 within 0.05 %, so these terms
are the whole excess. They interact, so the single changes do not add up
exactly. The reverse Early voltage is the largest part for both units. Q1
runs about 50 mV higher in VBE than a Q2 unit, so the factor
1 / (1 - VBE/var) takes more from its current. For W3p40L3p40 it alone is
more than the whole excess, and for W0p68L0p68 the emission coefficient adds
about as much again. The base current works the other way, because beta is
lower at Q2's density and rises with temperature.

## Mirrors

`mirror` draws MOS units of one device in rows, a letter per unit as the
pattern places them. One row gives an interdigitated group (`DABBAD`), two
or more rows a common-centroid one (`DABBAD DBAABD`). The ratio of two
letters is the ratio of their unit counts. Every letter must have its
centroid on the group's centre, compared as exact whole-number sums of unit
positions, in one row as in several. So `DABBAD`, `DBBABBD` and `DABCCBAD`
are drawn, while the alternating `DABABD` and `DABABABD` and the
side-by-side `DAABBD` and `DAAABBBD` are refused with an error naming
`pattern`. Every row starts and ends with a dummy unit, a row or column of
dummies is drawn wherever the pattern has one, and a guard ring (`ptap` or
`ptap2` for NMOS, `ntap` or `ntap2` for PMOS) encloses the whole group. A
PMOS group sits in one nwell that the ntap ring closes.

A unit is `fingers` gates of `w` by `l` joined by one poly strap above the
diffusion. Its drains lie between gates and its sources at both ends, so the
finger count must be even. With `diffusion row` neighbouring units in a row
share one source column and one diffusion. With `diffusion unit` every unit,
dummies included, sits on its own island of diffusion, 0.27 um (difftap.3)
from the next, so each costs 0.56 um more along the row. Every unit is an
instance of one unit cell of the case's own (`CELL_unit`), named by letter
and count (`A_0`, `B_3`, `D_1`). Sources and drains go down on metal1 to
metal2 buses under the row, gates go up to buses above it, and each bus
crosses the ring to a metal3 trunk per net on the right, which carries the
port. Dummies have gate, drain and source on `S`.

| Key | Meaning | Default |
|-----|---------|---------|
| `device` | `sky130_fd_pr__nfet_01v8`, `_nfet_01v8_lvt`, `_pfet_01v8`, `_pfet_01v8_lvt` or `_pfet_01v8_hvt` | required |
| `w`, `l` | width and length of one finger in um | required |
| `fingers` | gates per unit, even | 2 |
| `pattern` | one word per row, `A` to `H` (skipping `D`) per device, `D` for a dummy | required |
| `diode` | letters whose gate is tied to their own drain | none |
| `gate` | `separate` (a gate port per letter), `common` (one port `G`), or groups such as `{ABC EF}` with a port per group named `G` and its first letter | `separate` |
| `ring` | ring kind | `ptap` for NMOS, `ntap` for PMOS |
| `diffusion` | `row` (units share diffusion along a row) or `unit` (an island per unit) | `unit` for one row, `row` for several |

A gate net that holds a diode letter is that letter's drain, so a 1:1 mirror
with `diode A` and `gate common` has the ports `DA DB S B`, and the reference's
source group (three letters on one gate, two on another with one of them
diode-connected) has `DA DB DC DE DF GA S B`. Two diode letters on one gate
net would join their drains and are refused. Without a diode, `gate common`
gives the port `G` even for a single letter (`mirror_gate_common`), and a
written group gives `G` and its first letter even when it is the only group
(`gate BCA` gives `GB`, `mirror_gate_group`).

On a shared row, a symmetric one-row pattern leaves some letters nearer the
diffusion ends than others (in `DABBAD` the A units sit beside the end
dummies). The kit's models respond to the distance from a gate to the ends
of its diffusion (BSIM4's `sa` and `sb`), which Magic's extraction does not
write, so sign-off cannot see the difference. One-row groups are therefore
drawn on islands unless `diffusion row` is given, and any group can ask for
islands. On an island every unit's fingers see the same distances to the
diffusion ends.

| Pin | Layer | Use |
|-----|-------|-----|
| `DA` ... | metal3 | drain of each letter's units |
| `GA`, `G` ... | metal3 | a gate net that is no drain |
| `S` | metal3 | every source, and the dummies |
| `B` | metal1 | the ring: substrate for NMOS, nwell for PMOS |

### Tap strips inside wide groups

Magic's full DRC deck holds the latch-up rules LU.2 (every N diffusion within
15 um of a P tap) and LU.3 (every P diffusion within 15 um of an N tap). It
grows every tap contact by 14.915 um and flags diffusion left outside, and
the package's rule table (`latchup_reach` in `tcl/gossamer/rules.tcl`) states
that reach once. A ring alone reaches about 15 um into a group, so a group
wider and taller than about 30 um fails. `mirror` (and `scm`, which draws
through it) measures, before it places any unit, the greatest distance from
any diffusion to the nearest contact of the ring, square as the deck grows
it. When that distance passes the reach it draws tap strips of the ring's
kind between rows: each a one-contact-row tap (0.41 um for ptap, 0.48 um
for ntap) across the ring's opening, with li and metal1 over it, joined to
the ring's tap, li and metal1 at both ends. Its contact row stops 0.2 um
short of the ring's (ct.2): run into it, the joined contact areas of a
two-row ring were cut into mcons too close together.

Which gaps take strips comes from the drawn row pitch and the reach, not
from a row count: the primitive tries every set of gaps mirrored about the
centre (pairs of gaps, and the middle gap for an odd count), fewest strips
first and then the least worst distance, and draws the first set that
brings every diffusion within reach. A strip's gap grows by the strip, 0.1
um, and twice the distance that the strip moves off the gap's middle so
that the strips stand symmetric about the units' centre rather than about
the centre of the rows' buses (0.75 um in the two self-cascode cases below,
whose gate straps and bus counts make the two differ; none in the clamp).

Strips make the row pitch uneven, so a letter's centroid stays on the
centre only when the pattern is point-symmetric: every unit has a unit of
the same letter opposite it through the centre. A pattern that needs strips
and is not point-symmetric is refused with an error naming `pattern` and its
first unit without a partner, even when its centroids are exact by index
(`mirror-strip-9`). A group that even a strip in every gap cannot bring
within reach (a unit's diffusion taller than about 30 um across a wide
group) is refused naming `w`, with the diffusion's height and the distance,
before any unit is placed. The group's declaration lists its strips (tap,
box, contact row) and its worst distance with and without them, and the
layout check tests each strip: of the ring's tap, reaching the ring at both
ends, tap, li and metal1 over its box, licon and mcon along its contact
row (`check-strip-1`, `check-strip-2`).

Three cases that the package drew with the ring alone and that failed the
full deck (LU.3 19 times, LU.2 42 and 44 times) now carry strips and are
clean in DRC and LVS (`signoff run signoff/prims.toml`, run A), and the
layout check finds every letter's centroid on the centre. Figures are from
the cases' declarations as `make` draws them (run A):

| Case | Dict | Strips | Farthest diffusion, ring alone | With strips | Area without strips | With strips | Cost |
|------|------|--------|-------------------------------|-------------|---------------------|-------------|------|
| `scm_pfet_five_rows` | pfet_01v8 self-cascode, w 1.08, l 1.77 and 0.15, 2 and 4 fingers, `DDDDDDD DAABCBD DABABAD DBCBAAD DDDDDDD` on islands, ntap | 2 ntap | 20.17 um | 5.71 um | 2337.7 um2 | 2565.9 um2 | 9.8 % |
| `scm_lvt_ptap2` | nfet_01v8_lvt self-cascode, w 0.42, l 3.295 and 0.815, 6 and 2 fingers, `DDDDDD DCABAD DCBBCD DABACD DDDDDD` on islands, ptap2 | 2 ptap | 17.97 um | 4.88 um | 6145.4 um2 | 6770.0 um2 | 10.2 % |
| `clamp_four_rows` | the reference's clamp pair, nfet_01v8_lvt 8/6.25, 2 fingers, 24 fingers a side in `DDDDDDDD DABBAABD DBAABBAD DABBAABD DBAABBAD DDDDDDDD`, ptap | 2 ptap | 35.21 um | 10.77 um | 8495.7 um2 | 8608.6 um2 | 1.3 % |

The area without strips is the drawn outline less the height the strips
add, at the same width. In the two self-cascode cases most of the cost is
the symmetry shift (2 x 1.5 um of height); the strips themselves add 1.0
and 1.2 um. Every other case needs no strip and is drawn as before (the
same committed LEF views): the widest, `scm_sources` (870.8 x 22.1 um), has
its farthest diffusion 7.6 um from the ring.

The test `mirror-strip-1` puts the middle of three rows exactly at the
reach and gets no strip; `mirror-strip-2` puts it one internal unit (5 nm)
past and gets a mirrored pair. `mirror-strip-4` to `-6` cover the refusal,
a narrow group that needs none however tall, and the worst row found at the
bottom and at the top.

### Mirror cases and their figures

| Case | Device, finger w x l, fingers | Pattern | Keys | Ports | Area (run A) |
|------|------------------------------|---------|------|-------|--------------|
| mirror_nmos_id | nfet_01v8, 2 x 4 um, 2 | `DABBAD` | `diode A`, `gate common`, `diffusion row` | DA DB S B | 496.0 um2 |
| mirror_pmos_cc | pfet_01v8, 2 x 4 um, 2 | `DABBAD DBAABD` | `diode A`, `gate common` | DA DB S B | 858.6 um2 |
| mirror_1to4 | nfet_01v8_lvt, 2 x 4 um, 2 | `DBBABBD DBBABBD` | `diode A`, `gate common` | DA DB S B | 943.3 um2 |
| mirror_two_gates | pfet_01v8_lvt, 4 x 8 um, 2 | `DABCEFD DFECBAD` | `diode E`, `gate {ABC EF}` | DA DB DC DE DF GA S B | 2877.7 um2 |
| mirror_pair_hvt_min | pfet_01v8_hvt, 0.42 x 0.15 um, 4 | `DABBAD DBAABD` | `gate separate`, ring `ntap2` | DA DB GA GB S B | 246.3 um2 |
| mirror_nmos_min | nfet_01v8, 0.42 x 0.15 um, 2 | `DABBAD` | `diode A`, `gate common`, islands by default | DA DB S B | 94.1 um2 |
| mirror_dummy_rows | nfet_01v8_lvt, 1 x 1 um, 2 | `DDDDDD DABBAD DBAABD DDDDDD` | `gate separate`, ring `ptap2` | DA DB GA GB S B | 561.8 um2 |
| mirror_nmos_island | nfet_01v8, 2 x 4 um, 2 | `DABBAD` | as mirror_nmos_id, `diffusion unit` | DA DB S B | 520.6 um2 |
| mirror_pmos_island | pfet_01v8, 2 x 4 um, 2 | `DABBAD DBAABD` | as mirror_pmos_cc, `diffusion unit` | DA DB S B | 900.7 um2 |
| mirror_gate_common | nfet_01v8_lvt, 1 x 1 um, 2 | `DAAD` | `gate common`, islands by default | DA G S B | 123.7 um2 |
| mirror_gate_group | pfet_01v8_hvt, 0.42 x 0.15 um, 2 | `DABCCBAD` | `gate BCA`, islands by default | DA DB DC GB S B | 149.4 um2 |

Every case is clean on the Magic and KLayout DRC decks and matches its
hand-written schematic in LVS (run A). The first four carry the benches
below. The others carry none. They cover the hvt device, the kit's minimum
sizes, four fingers, two contact rows, dummy rows, islands and the two gate
port names. Every size was first simulated at all nine corners of the
combined library, and none stopped ngspice. `mirror_nmos_min` was drawn as
`DABABD` on one shared row (73.9 um2) until one-row patterns took the
centroid test.

`mirror_nmos_id` keeps its shared row on purpose. It is the case whose A
units sit beside the end dummies, which the stress study compares with its
island twin `mirror_nmos_island`.

### Islands against shared diffusion

The island cases draw the same devices as a shared-diffusion case, so their
areas compare directly (signoff's `area_um2`, run A). An island costs 0.56 um
for each step between neighbouring units along a row (the two source
diffusion ends of 0.145 um and the 0.27 um spacing), and the height does
not change. The width then grows by that 0.56 um times the number of units
in a row less one, which the widths below repeat exactly.

| Devices | Pattern | Shared diffusion | Islands | Width grows by | Area grows by |
|---------|---------|------------------|---------|----------------|---------------|
| nfet_01v8 2 x 4 um, 2 fingers | `DABBAD` | mirror_nmos_id, 496.0 um2 (56.455 x 8.785 um) | mirror_nmos_island, 520.6 um2 (59.255 x 8.785 um) | 5 x 0.56 = 2.80 um | 5.0 % |
| pfet_01v8 2 x 4 um, 2 fingers | `DABBAD DBAABD` | mirror_pmos_cc, 858.6 um2 | mirror_pmos_island, 900.7 um2 | 2.80 um | 4.9 % |
| pfet_01v8_lvt self-cascode units, 2 x 1/20 um around 2 x 1/2 um | `DABCABCAEBFCABCABCD DCBACBACFBEACBACBAD` | scm_sources, 19209 um2 | scm_sources_island, 19432 um2 | 18 x 0.56 = 10.08 um | 1.2 % |

The island cases carry no bench of their own. Their devices, sizes and
connections are those of their shared twins, and the models that signoff
loads give a unit the same current wherever it sits, so every simulated
figure would repeat the twin's. What islands change is the stress that
sign-off cannot see, and the stress study, which annotates each finger's
`sa` and `sb` from the drawn cell, is where the two drawings differ.

The benches (`benches/prims/mirror_*.sp`) force the input current into the
diode-connected letter and hold every output drain at the input drain's
voltage, so that channel-length modulation adds no error. `ratio_err_pct` is
the output current over the input current, scaled by the unit counts, less 1.
In `mirror_two_gates` the bench ties GA to E's drain, `ratio_err_pct` is F
against E, and `source_err_pct` is B against A.

| Row | Current | Limit | Schematic | Extracted | Worst corner | Run |
|-----|---------|-------|-----------|-----------|--------------|-----|
| `mirror_nmos_id_ratio` | 5 uA | -0.5 to 0.5 % | under 1e-9 % | under 1e-9 % | all alike | A, B |
| `mirror_nmos_id_sigma`, 20 samples at tt | 5 uA | at most 2.0 % | 1.33 % | 1.39 % | tt only | A, B |
| `mirror_pmos_cc_ratio` | 5 uA | -0.5 to 0.5 % | under 1e-9 % | under 1e-9 % | all alike | A, B |
| `mirror_pmos_cc_sigma` | 5 uA | at most 2.0 % | 1.18 % | 0.71 % | tt only | A, B |
| `mirror_1to4_ratio` | 1 uA in, 4 uA out | -0.5 to 0.5 % | under 1e-8 % | under 1e-8 % | all alike | A, B |
| `mirror_1to4_sigma` | 1 uA in | at most 2.0 % | 1.94 % | 1.96 % | tt only | A, B |
| `mirror_two_gates_ratio`, F against E | 100 nA | -0.5 to 0.5 % | under 1e-7 % | under 1e-7 % | all alike | A, B |
| `mirror_two_gates_sigma` | 100 nA | at most 4.0 % | 2.39 % | 2.06 % | tt only | A, B |
| `mirror_two_gates_sources`, B against A | 100 nA | -0.5 to 0.5 % | under 1e-7 % | under 1e-7 % | all alike | A, B |
| `mirror_two_gates_sources_sigma` | 100 nA | at most 4.0 % | 1.99 % | 1.84 % | tt only | A, B |

The nominal ratio errors are zero to rounding. Every unit is the same cell
with its drain voltage held equal, and the kit's models hold no gradient
across the die, so these rows can only catch a wrong connection or unit
count. A gradient is what the common-centroid pattern cancels, and no
simulation here can show it. The drawn centroids are checked in
`tests/mirror.test` from the unit placements, and by the layout check from
the extracted connectivity (see Layout check).

`mirror_1to4_sigma` is met only by the draw of its fixed samples. Its hand
value is 2.13 %, past the row's 2.0 %, and 200 schematic samples at tt
(seeds 1001 to 1200, a one-off run that was not kept) gave 2.00 %, so the 20
fixed samples at 1.94 and 1.96 % sit under the limit by chance.
`tests/mirror_match.test` holds every mirror case's hand sigma to its sigma
row's limit, and the 1:4 case's 2.128 % against 2.0 % is a listed miss of
`make test` (run D). The case and its row stay as they are. More gate area in
A and B would give it margin.

### Layout-dependent stress

Magic's extraction writes no `sa` or `sb`, the distances from a gate to the
two ends of its diffusion, so sign-off's figures see none of the stress that
the kit's models (BSIM4's length-of-diffusion terms) give them. `make
stress` (`analysis/stress.tcl`) reads every finger's `sa` and `sb` from the
drawn cell (`gossamer::finger_stress`: the gate's distance to the ends of
the run of diffusion pieces that joins it, across neighbouring units on a
shared row), writes a copy of the case's schematic with them
(`gossamer::stress_schematic`, which matches fingers by letter and gate
length, exact because they are in parallel), and runs the case's bench on
the plain and the annotated schematic through `signoff sim` at tt and -40,
27 and 125 C. Each run loads the models once and runs one thread, and the
study writes only under `build/stress`. Cases without a bench of their own
take a generic bench of the study: every gate net on one node set for 1 uA
per unit of A, every drain held 0.9 V from its rail, and each letter's
current per unit against A's. In it a diode letter's drain sits at the gate
voltage, so its plain figure carries that drain voltage; what stress does is
the change from plain to annotated. `mirror_gate_common` has a single letter
and no ratio.

Run S1 is `make stress` at the commit that added the study (figures in %,
or mV for `vm_mv` and nA for `id_fixed_na`; plain / with stress). The plain
ratio errors of the cases' own benches are all under 1e-6 %:

| Case | Diffusion | Figure | -40 C | 27 C | 125 C |
|------|-----------|--------|-------|------|-------|
| `mirror_nmos_id` (`DABBAD`, 5 uA) | shared | ratio_err_pct | 0 / 0.329 | 0 / 0.284 | 0 / 0.237 |
| `mirror_nmos_id` at 20 nA | shared | ratio_err_pct | 0 / 0.685 | 0 / 0.544 | 0 / 0.413 |
| `mirror_nmos_island` (5 uA and 20 nA) | islands | ratio_err_pct | 0 / 0 | 0 / 0 | 0 / 0 |
| `mirror_pmos_cc` (`DABBAD DBAABD`) | shared | ratio_err_pct | 0 / 0 | 0 / 0 | 0 / 0 |
| `mirror_pmos_island` | islands | ratio_err_pct | 0 / 0 | 0 / 0 | 0 / 0 |
| `mirror_1to4` (`DBBABBD DBBABBD`) | shared | ratio_err_pct | 0 / -0.307 | 0 / -0.268 | 0 / -0.226 |
| `mirror_two_gates` | shared | ratio_err_pct | 0 / 0.396 | 0 / 0.338 | 0 / 0.293 |
| `mirror_two_gates` | shared | source_err_pct | 0 / -0.395 | 0 / -0.337 | 0 / -0.292 |
| `scm_sources` | shared | ab_err_pct | 0 / -0.014 | 0 / -0.012 | 0 / -0.010 |
| `scm_sources` | shared | ac_err_pct, load_err_pct | 0 / 0 | 0 / 0 | 0 / 0 |
| `scm_sources` | shared | vm_mv (A's middle node below VDD) | 109.1 / 106.7 | 117.2 / 114.8 | 124.7 / 122.4 |
| `scm_sources_island` | islands | every ratio | 0 / 0 | 0 / 0 | 0 / 0 |
| `scm_sources_island` | islands | vm_mv | 109.1 / 106.4 | 117.2 / 114.6 | 124.7 / 122.2 |
| `mirror_dummy_rows`, `mirror_pair_hvt_min`, `mirror_gate_group`, `clamp_four_rows` (generic) | shared | every ratio | 0 / 0 | 0 / 0 | 0 / 0 |
| `mirror_nmos_min` (generic, `DABBAD` of 0.42/0.15 um) | shared | b_err_pct | 18.68 / 16.85 | 23.26 / 21.45 | 28.46 / 26.70 |
| `scm_pfet_five_rows` (generic) | islands | c_err_pct | 0.138 / 0.161 | 0.074 / 0.080 | 0.017 / 0.014 |
| `scm_lvt_ptap2` (generic) | islands | c_err_pct | -2.763 / -2.754 | -2.524 / -2.516 | -2.297 / -2.292 |
| `scm_nmos` | one row | vm_mv at 1 uA | 89.04 / 90.11 | 109.9 / 111.1 | 142.5 / 143.7 |
| `scm_nmos` | one row | id_fixed_na at the plain middle node | 1000 / 958.2 | 1000 / 962.4 | 1000 / 964.7 |
| `scm_pmos` | one row | vm_mv at 200 nA | 102.5 / 97.64 | 125.2 / 120.3 | 146.7 / 141.9 |
| `scm_pmos` | one row | id_fixed_na at the plain middle node | 200.1 / 344.7 | 199.9 / 337.2 | 200.1 / 281.7 |

Two expectations that do not come from the study hold (`tests/stress.test`,
run D): the two-row `DABBAD DBAABD` reads under 0.01 % at every
temperature, and the one-row `DABBAD` of 2/4 um nfet_01v8 units on shared
diffusion reads 0.284 % at 5 uA and 0.544 % at 20 nA, against design review
case 10.1's 0.28 % and 0.54 %. On islands stress moves no ratio by more than
0.1 % at any temperature (by at most 0.023 %, `scm_pfet_five_rows` at -40 C). The one-row
case's stress error grows as the temperature falls, as case 10.4 says.

Signoff cannot see these errors, so the cases whose ratio stress moves past
0.5 % are listed misses of `make test`: `mirror_nmos_id` at 20 nA (not its
row's 5 uA; +0.685 % at -40 C and +0.544 % at 27 C) and `mirror_nmos_min`
(no ratio row; -1.8 % at every temperature, minimum-length units in one
shared row). The cases and their rows stay as they are; at their rows' own
currents every case with a ratio row stays within its limits with stress.

A self-cascode unit's bottom and top cannot be stress-matched, since their
lengths differ (case 10.5). Without stress and with it, the middle node of
the `scm_sources` units at 10 nA each moves by -2.4 mV (117.2 to 114.8 mV at
27 C), and at a middle node held at its plain value (the VFCM holds Vx in
the reference's bias generator) the pair's current moves by -4 % for
`scm_nmos` and +41 to +72 % for `scm_pmos`, whose top device is much shorter
than its bottom. The review found +24 % for a `scm_sources` unit. The
reference's bias generator is an NMOS pair of series gates that is not
drawn yet; its hand analysis carries a 25 % rise of the bias current in its
supply and tail-headroom budgets at 125 C (`doc/nanoref.md`, Budgets).

### Hand sigma of the ratio error

In the combined library the only mismatch of these devices is a threshold
shift, `sw_mm_vth0_<device>` in `models_global.spice` divided by
sqrt(w l mult) in each card's `delvto`, drawn once per instance. Each finger
is its own instance here. The files under `libs.ref` with `voff` and `toxe`
slopes are not loaded by that library. The nfet_01v8 card also scales the
draw by its geometry terms (1.103 at 2 x 4 um).

The hand sigma is 100 gm/Id sigma(Vth) sqrt(1/n_in + 1/n_out), with n the
fingers of each letter and gm/Id from a nominal operating point of the same
bench. `tests/mirror_match.test` reads the switch and the card at run time,
computes it, and holds the 20-sample sigma on the schematic to 0.7 to 1.4
times it (run D):

| Case | Avt (mV um) | sigma(Vth) a finger | Gate area per letter | gm/Id | By hand | Simulated |
|------|-------------|---------------------|----------------------|-------|---------|-----------|
| mirror_nmos_id | 3.356 | 1.308 mV | 32 and 32 um2 | 12.80 /V | 1.19 % | 1.33 % |
| mirror_pmos_cc | 5.856 | 2.070 mV | 64 and 64 um2 | 9.47 /V | 0.98 % | 1.18 % |
| mirror_1to4 | 5.456 | 1.929 mV | 32 and 128 um2 | 19.73 /V | 2.13 % | 1.94 % |
| mirror_two_gates, F against E | 10.89 | 1.925 mV | 128 and 128 um2 | 17.36 /V | 2.36 % | 2.39 % |
| mirror_two_gates, B against A | 10.89 | 1.925 mV | 128 and 128 um2 | 17.36 /V | 2.36 % | 1.99 % |

## Self-cascode units and the scm pair

A self-cascode unit is a bottom device in triode and a top device in
saturation of one type on one gate. The top's source is the bottom's drain,
the middle node `M`. Both are drawn in one diffusion under one poly strap, as
`S M .. M D M .. M S`: half the bottom fingers run from each outer source
column to a middle column, and the top fingers lie between the two middle
columns. The bottom's halves flank the top on both sides, so the bottom and
the top each have their centroid on the unit's centre, and whatever pattern
holds the units common-centroid holds the bottoms and the tops alike. The
outer source columns are shared with the neighbouring units, as in a plain
mirror on a shared row, unless `diffusion unit` puts each unit on its own
island.

`mirror` with `unit scm` makes each letter a self-cascode unit. It takes
`l_bottom` and `l_top` in place of `l`, and `fingers_bottom` and
`fingers_top` in place of `fingers`:

| Key | Meaning | Default |
|-----|---------|---------|
| `unit` | `mos` (a plain device) or `scm` | `mos` |
| `l_bottom`, `l_top` | gate length of the bottom and the top fingers in um | required with `scm` |
| `fingers_bottom` | bottom fingers per unit, twice an odd number (2, 6, 10 ...) so that each half runs from a source to a middle node | 2 |
| `fingers_top` | top fingers per unit, even | 2 |

Every finger is `w` wide. Each letter gets a middle-node port `M<letter>`
after the drain ports, so the reference's source group (`scm_sources`) has
the ports `DA DB DC DE DF MA MB MC ME MF GA S B`. A diode letter ties its gate
to its top drain.

`scm` draws one self-cascode pair: `units` self-cascode units in one row
(`DAAD` for two) between dummy units, inside a ring, always on one shared
diffusion. It shares the unit cell
and all drawing with `mirror`. The bottom is `units x fingers_bottom` fingers
of `w` by `l_bottom`, the top `units x fingers_top` fingers of `w` by `l_top`.

| Key | Meaning | Default |
|-----|---------|---------|
| `device`, `w`, `l_bottom`, `l_top`, `fingers_bottom`, `fingers_top`, `ring` | as for `mirror` with `unit scm` | |
| `units` | self-cascode units in the row | 2 |

| Pin | Layer | Use |
|-----|-------|-----|
| `G` | metal3 | the shared gate |
| `D` | metal3 | the top device's drain |
| `M` | metal3 | the middle node |
| `S` | metal3 | the bottom device's source, and the dummies |
| `B` | metal1 | the ring: substrate for NMOS, nwell for PMOS |

### Self-cascode cases and their figures

| Case | Primitive, device | Unit | Units | Ports | Size and area (run A) |
|------|-------------------|------|-------|-------|-----------------------|
| scm_nmos | `scm`, nfet_01v8 | 2 bottom fingers 1 x 8 um around 6 top fingers 1 x 2 um | 2 (`DAAD`) | G D M S B | 127.1 x 7.8 um, 989.1 um2 |
| scm_pmos | `scm`, pfet_01v8 | 2 bottom fingers 2 x 8 um around 6 top fingers 2 x 2 um | 2 (`DAAD`) | G D M S B | 127.6 x 9.3 um, 1191.9 um2 |
| scm_sources | `mirror` with `unit scm`, pfet_01v8_lvt | 2 bottom fingers 1 x 20 um around 2 top fingers 1 x 2 um | A, B, C 10 each, E, F 2 each, 4 dummies | DA DB DC DE DF MA MB MC ME MF GA S B | 870.8 x 22.1 um, 19209 um2 |
| scm_sources_island | as scm_sources, `diffusion unit` | the same | the same | the same | 880.9 x 22.1 um, 19432 um2 |

The pattern of `scm_sources` is `DABCABCAEBFCABCABCD DCBACBACFBEACBACBAD`,
the second row the first reversed, so every letter's centroid is the group's
centre. A, B and C are the reference's sources on GA, and E (diode) and F its
clamp loads, at a fifth of a source's current (the plan's branch current near
100 nA against a tail of 40 nA). `scm_sources_island` draws the same group
with every unit on its own island and carries no bench (see Islands against
shared diffusion). All four cases are clean on the Magic and KLayout DRC
decks and match their hand-written schematics in LVS (run A).

Every size was first simulated at all nine corners of the combined library.
pfet_01v8 fingers 1 um wide and 6 um or longer stop ngspice at ss with
"Pclm is not positive", so the PMOS pair uses 2 um fingers.

The pair benches (`benches/prims/scm_nmos.sp`, `scm_pmos.sp`) set each
device's gate by a DC sweep so that it carries its current with 0.9 V across
it, and read the output resistance from a 1 V AC source on the drain. The
reference device is one kit transistor of the bottom's width and the two
lengths summed (4 um by 10 um for NMOS, 8 um by 10 um for PMOS).
`rout_ratio` is the pair's output resistance over that device's. signoff
notes the two reference transistors as kit devices in no layout, which is
what they are.

The `scm_sources` bench forces 20 nA out of the diode-connected load E, ties
GA to E's drain and holds the drains of A, B, C and F at E's drain voltage, so
each source carries about 100 nA. `ab_err_pct` and `ac_err_pct` are B and C
against A, `load_err_pct` is F against E.

| Row | Limit | Schematic | Extracted | Worst corner | Run |
|-----|-------|-----------|-----------|--------------|-----|
| `scm_nmos_rout`, at 1 uA | at least 1.5 | 1.80 / 1.69 / 1.96 | 1.80 / 1.69 / 1.96 | ss_cold, 1.69 | A, B |
| `scm_pmos_rout`, at 200 nA | at least 1.5 | 79.6 / 66.3 / 83.5 | 79.7 / 66.3 / 83.5 | ss_cold, 66.3 | A, B |
| `scm_sources_ab`, B against A | -0.5 to 0.5 % | under 1e-6 % | under 1e-6 % | all alike | A, B |
| `scm_sources_ab_sigma`, 20 samples at tt | at most 2.0 % | 1.03 % | 1.16 % | tt only | A, B |
| `scm_sources_ac`, C against A | -0.5 to 0.5 % | under 1e-6 % | under 1e-6 % | all alike | A, B |
| `scm_sources_ac_sigma` | at most 2.0 % | 1.12 % | 0.95 % | tt only | A, B |
| `scm_sources_load`, F against E | -0.5 to 0.5 % | under 1e-6 % | under 1e-6 % | all alike | A, B |
| `scm_sources_load_sigma` | at most 4.0 % | 1.94 % | 2.67 % | tt only | A, B |

Figures given as three are at tt / ss_cold / ff_hot. The pair's output
resistance at tt is 56.7 MOhm against 31.5 MOhm for NMOS and 8.0 GOhm against
101 MOhm for PMOS, with the middle node 110 mV and 125 mV from the source.
The 20-sample sigmas at ss_cold and ff_hot, which no row judges, are 1.45 and
0.94 % (B against A), 1.18 and 0.77 % (C against A) and 3.32 and 2.16 % (F
against E), extracted (run B).

The `scm_sources` unit runs in weak inversion at these currents. E's
source-gate voltage is 459 mV at tt, 678 mV at ss_cold and only 191 mV at
ff_hot, under the 0.3 V that the plan asks of the clamp loads at the fast,
hot corner, and a sigma near 1 % for one source against another is more than
the reference's mismatch budget leaves for its MPC to MPA ratio. The case
shows the group's shape and ratios. The reference's sizing chooses its own
unit, with more gate area in stronger inversion, and bottom fingers longer
than the kit's models allow (20 um for pfet_01v8_lvt) would need fingers in
series, which `unit scm` does not draw yet.

### Output resistance against the ACM

In the ACM the bottom's drain and the top's source share one inversion
charge at the middle node, so the top's source transconductance over the
bottom's drain conductance is the ratio n of their specific currents, and
the pair's output resistance is the top's own r_o times (1 + n).
`tests/scm_rout.test` takes n as the models give it, the current of the top
alone over the bottom alone, each saturated with its source on the pair's
middle-node voltage, which takes in the different threshold and sheet
current of the two lengths. It also measures the top's r_o alone and the
small-signal ratio g_ms / g_md from a 1 mV step of the middle node. At tt
(run D):

| Case | Pair | Top alone r_o | n from the currents (drawn) | (1 + n) r_o | Pair over the expression | Small-signal g_ms / g_md |
|------|------|---------------|-----------------------------|-------------|--------------------------|--------------------------|
| scm_nmos | 56.7 MOhm | 6.72 MOhm | 8.28 (12.0) | 62.3 MOhm | 0.91 | 7.4 |
| scm_pmos | 8042 MOhm | 271.2 MOhm | 13.68 (12.0) | 3980 MOhm | 2.02, a listed miss | 31.5 |

The NMOS pair is within 0.7 to 1.4 of the expression, a band that a factor
of 2 either way or n taken the wrong way round (1 + 1/n) falls outside. The
PMOS pair reads twice the expression, because its small-signal g_ms / g_md
is 31.5 where the currents give n = 13.7. The ACM takes the two as equal
when the bottom's drain and the top's source share one inversion charge,
which the kit's pfet_01v8 models at 8 um and 2 um do not hold. That case
stays in the test as a listed miss.

## Guard rings

A closed ring of tap diffusion with li and metal1 over the whole loop and
contact rows of licon and mcon, around a given box. The kinds are `ptap` and
`ntap` with one contact row, and `ptap2` and `ntap2` with two. An ntap ring
sits in its own nwell, whose inner edge is the box, with the tap 0.18 um
outside it.

An opening narrower than the ring's layers allow would break their spacing
across the hole, so `ring` refuses it with an error naming `box`, and a ring
drawn for another primitive is refused in the same way. The limits follow
from the kit's rules, kept in one table in `tcl/gossamer/rules.tcl`:

| Kind | Smallest side | Other limits | Binding rule |
|------|---------------|--------------|--------------|
| ptap, ptap2 | 0.27 um | metal1 hole at least 0.14 um2 (a square of 0.375 um), and no side of exactly 0.625 um | difftap.3, m1.7, n/psdm.1 |
| ntap, ntap2 | 1.27 um | none that binds | nwell.2a |

A ptap side of 0.625 um leaves a p+ implant gap of 0.375 um. Magic's GDS
output closes implant gaps up to 0.37 um and the kit's deck wants 0.38 um, so
that single width fails. A one-off scan found no other failing width above
these limits. It judged every opening on the 5 nm grid, up to 1.5 um for ptap
and 2.0 um for ntap, in both orientations and as squares, with temporary
cases run through `signoff run --only drc` in a scratch clone that was not
kept.

| Case | Box | Port | Area (run A) |
|------|-----|------|--------------|
| ring_ptap        | 10 x 6 um      | VSS (metal1) | 78.3 um2 |
| ring_ntap2       | 8 x 8 um       | VDD (metal1) | 105.3 um2 |
| ring_ptap_min    | 0.27 x 2 um    | VSS (metal1) | 4.1 um2 |
| ring_ptap2_min   | 2 x 0.27 um    | VSS (metal1) | 7.8 um2 |
| ring_ptap_square | 0.375 x 0.375 um | VSS (metal1) | 2.1 um2 |
| ring_ntap_min    | 1.27 x 3 um    | VDD (metal1) | 13.8 um2 |
| ring_ntap2_min   | 1.27 x 1.27 um | VDD (metal1) | 12.5 um2 |

Every case is clean on the Magic and KLayout DRC decks (run A), and
`tests/params.test` refuses each limit 5 nm under it. Their LVS is open,
because signoff's lvs refuses a schematic that holds no device and a ring
alone has none (`signoff/pending`, a row starting 'tool:'). In its place
`tests/ring.test` has Magic extract each ring case and checks that it is one
net on its port with no device. The check refuses a ring cut in two, a device
in the extraction, a wrong port, a missing file and an unknown line. A ptap
ring cut in two still extracts as one net, joined through the substrate, so
this check cannot see that cut. The layout check (below) tests closure.

## Layout check

`gossamer::check` proves from a drawn cell that each matched group keeps the
library's invariants, which neither extraction nor LVS can see. It reads the
cell's `.mag` and the declaration that the primitive wrote beside it
(`CELL.drawn`: the groups with their patterns and unit cells, and the ring),
and has Magic extract a flattened copy of the cell under `build/check`. A
group's units are the instances of its unit cell (a MOS unit cell of the case
or the kit's PNP cell), each placed by the centre of its transformed box.
Which device a unit holds is read from the extraction, by the nets its
terminals join, never from the instance names. A unit whose every terminal
is on one net is a dummy. In a self-cascode unit the bottom and the top are
two devices, each with its own centroid.

For every declared group the check proves:

| Property | How it is proved |
|----------|------------------|
| Common centroid | each device's centroid (its units' centres, weighted by its fingers in each) lies within one internal unit (5 nm) of the group centre in x and y, the group centre being the mean centre of the units that hold a device |
| Grid | the units stand at as many x and y positions as the pattern has columns and rows, and no two units share a place |
| Counts | as many units hold devices, and as many are dummies, as the pattern places |
| Dummies | every side that the pattern lines with dummies (left and right when every row starts and ends with `D`, top and bottom for an all-`D` first or last row) has a dummy unit at every place along it; a ring is no unit, so it never counts |
| Ring | every unit lies inside the ring's opening; the tap diffusion, li and metal1 cover the whole loop between the ring's declared boxes; every contact row that the ring's kind promises (one for `ptap` and `ntap`, two for `ptap2` and `ntap2`) has licon and mcon along the whole loop |

A cell may also list groups that must be found in it, each by the nets of its
devices (`listed {{name sources nets {ps.DA ps.DB ps.DC ps.DE ps.DF}}}` in its
declaration, where `ps` is the instance of the group's cell).
A cell built from other cells is read through its instances, so a listed
group whose devices lie in more than one declared group fails as split, and
a listed net that no device of a declared group joins fails as missing. This
is how the reference's five self-cascode sources must be found as one group
rather than as five cells side by side.

`make check` runs the check over every case and prints one line per group
(or per ring, for the ring cases). `make` runs it before sign-off, and
`tests/check.test` runs it over every case as part of `make test`. A missing
or garbled `.mag`, a missing declaration, a group that declares no devices,
a unit that holds no device or sits on no labelled net, an extraction that
is not flat or not in 5 nm units, and a device of a kind the check does not
read all fail, never pass.

    mirror_dummy_rows mirror: pass (2 devices on the centre in 24 units, dummies on left, right, top, bottom, ptap2 ring closed with 2 contact rows)

`tests/check.test` plants one layout for each failure the check must see.
Each is a patch in `tests/faults/` applied to a copy of the package, an edit
of one line in a copy of a drawn cell, or a parts file in `tests/fixtures/`
drawn by `tests/draw_parts.tcl`. What the check says of each is from run D:

| Planted layout | Case | The check says |
|----------------|------|----------------|
| units placed `DABBAD` but strapped `DAABBD` (`check_strap_aabb.patch`) | mirror_nmos_id | both devices' centroids off the centre by one unit pitch, -8.58 and +8.58 um, as by hand (2 x (4 + 2 x 0.145) um); the instance names still read ABBA |
| the dummy that starts row 2 left out (`check_dummy_missing.patch`) | mirror_pmos_cc | the left side has no dummy in row 2, and one dummy fewer than the pattern |
| a ptap ring cut in two by gaps one internal unit high (`check_ring_cut.patch`) | ring_ptap | diffusion, li and metal1 open, and the contact row broken; the ring net test still reads one net |
| the second contact row of a two-row ring left out (`ring_row_removed.patch`) | mirror_dummy_rows | contact row 2 of 2 has no licon and no mcon, and nothing else |
| the centre PNP unit mirrored about its own origin | pnp_array | the units stand at 6 x positions where the pattern has 5 columns |
| the same unit mirrored in its own place | pnp_array | passes, because positions are box centres |
| the five sources as five `scm` cells side by side, listed as one group (`split_sources.parts`) | | each cell passes alone, and the listed group is split over 5 groups |
| the same sources as one `mirror` group (`joined_sources.parts`) | | the group passes and the listed group is found in it |

The ring fault of the specification, `ring_row_removed`, is a `[[fault]]`
entry of `signoff/prims.toml` whose command is `make check`: signoff applies
the patch to a copy, redraws the cases and expects the check to fail with a
missing contact row. The patch leaves the second row out of every two-row
ring (`ring_ntap2`, `ring_ntap2_min`, `ring_ptap2_min`, `mirror_dummy_rows`
and `mirror_pair_hvt_min`). One `signoff run signoff/prims.toml` on a patched
copy of the tree, run once outside CI on 2026-12-25, passed DRC on all 24
cells and matched `mirror_dummy_rows` and `mirror_pair_hvt_min` in LVS (48
devices and 6 ports each); the ring cases' LVS stays open on its `tool:` row
as on the clean tree. The check alone catches the fault.

## Views and extraction

The LEF outline of every cell is the bounding box of its GDS, implants
included, so that a placer abutting cells by their LEF cannot overlap
implants. Magic paints no implant layer, so each primitive sets the
outline from its drawing and the ring's implant. `tests/lef.test` holds every
built and committed LEF to the GDS box, and `make lef` rewrites the committed
views after a deliberate layout change.

Magic's `extract all` writes a `.ext` beside every subcell's `.mag`, the
kit's cells under `$PDK_ROOT` included. Every extraction that the tests run
therefore works on a flattened copy of the cell inside `build/`
(`gossamer::extract_flat`). `tests/extract.test` extracts the PNP array and
fails if any file under `$PDK_ROOT` is new or changed, and `tests/all.tcl`
compares the whole kit before and after the suite.
