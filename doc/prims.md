# Primitives datasheet

Figures of the primitive cases in `tests/cases/`, drawn by `make` and judged
by `signoff run signoff/prims.toml` (corners tt 27 C, ss -40 C with resistors
and capacitors high, ff 125 C with them low, all at 1.8 V).

The figures below come from two runs on 2026-12-24 at the tree this file was
committed with:

- run A: `make` (which ends in `signoff run signoff/prims.toml`), read from
  `build/signoff/prims/report.json`: the judged rows, on the extracted
  netlists;
- run B: `signoff sim signoff/prims.toml BENCH --corner C` and the same with
  `--schematic`, for each bench and corner, read from its printed lines:
  dVBE at each corner and the mismatch spread, with 20 samples in each run.

## pnp_array and pnp_array_w3p40: 1:8 PNP array with dummies

A 5x5 array of `sky130_fd_pr__pnp_05v5` units: Q1 (letter A) in the centre,
the eight Q2 units (letter B) around it, and a border of 16 dummy units, in a
ptap guard ring. Pattern `DDDDD DBBBD DBABD DBBBD DDDDD`. Every unit is a
named instance (`A_0`, `B_0` to `B_7`, `D_0` to `D_15`). The unit is
`W0p68L0p68` (default) or `W3p40L3p40`.

| Pin | Layer  | Use |
|-----|--------|-----|
| EA  | metal3 | emitter of Q1 (one unit) |
| EB  | metal3 | emitters of Q2 (eight units in parallel) |
| VSS | metal1 | bases, collectors (substrate), dummy emitters and the ring |

Bench `benches/prims/pnp_dvbe.sp` (and `pnp_dvbe_w3p40.sp`): 100 nA into EA
and 100 nA into EB from the supply, so Q2 runs at an eighth of Q1's current
density. `dvbe_mv` is V(EA) - V(EB) at the corner's temperature, and
`slope_uv_per_k` the end-point slope of dVBE from -40 to 125 C.

Figures of the W0p68L0p68 array (`pnp_array`, bench `pnp_dvbe`):

| Figure | Limit | Schematic | Extracted | Worst corner | Run |
|--------|-------|-----------|-----------|--------------|-----|
| `pnp_slope`, slope of dVBE | 178 to 187 uV/K | 183.81 to 184.07 | 183.81 to 184.07 | ff_hot, 184.07 | A (extracted), B |
| `pnp_match`, sigma of `dvbe_mv`, 20 samples at tt | at most 1.0 mV | 0.412 mV | 0.451 mV | tt is the only corner judged | A (extracted), B |
| `dvbe_mv` at tt / ss_cold / ff_hot | none | 55.96 / 43.39 / 73.68 mV | the same | | B |
| sigma of `dvbe_mv` at ss_cold / ff_hot | none | 0.347 / 0.574 mV | 0.388 / 0.624 mV | ff_hot | B |
| slope over 20 mismatch samples at tt | none | 180.5 to 187.5 uV/K (sigma 2.4) | 179.4 to 190.3 uV/K (sigma 2.7) | | B |
| area, ring included | none | | 457.7 um2 (20.42 x 22.02 um) | | A |

Figures of the W3p40L3p40 array (`pnp_array_w3p40`, bench `pnp_dvbe_w3p40`):

| Figure | Limit | Schematic | Extracted | Worst corner | Run |
|--------|-------|-----------|-----------|--------------|-----|
| `pnp_slope_w3p40`, slope of dVBE | 178 to 187 uV/K | 180.97 to 181.23 | 180.97 to 181.23 | ss_cold, 180.97 | A (extracted), B |
| `pnp_match_w3p40`, sigma of `dvbe_mv`, 20 samples at tt | at most 1.0 mV | 0.065 mV | 0.073 mV | tt is the only corner judged | A (extracted), B |
| `dvbe_mv` at tt / ss_cold / ff_hot | none | 54.61 / 42.55 / 72.33 mV | the same | | B |
| sigma of `dvbe_mv` at ss_cold / ff_hot | none | 0.087 / 0.147 mV | 0.107 / 0.157 mV | ff_hot | B |
| slope over 20 mismatch samples at tt | none | 179.3 to 182.9 uV/K (sigma 1.2) | 178.5 to 183.5 uV/K (sigma 1.3) | | B |
| area, ring included | none | | 1225.0 um2 | | A |

The nominal figures of the schematic and the extracted netlist agree to the
last printed digit, because the extracted parasitics are capacitances of a few
femtofarads and the bench is DC. The sigmas of the two differ by up to 15 %,
within what 20 samples allow (a sigma estimated from 20 samples has a
standard error of about 16 %).

Hand values, recomputed by `tests/pnp_slope.test`:

- slope (k/q) ln 8 = 179.2 uV/K; the simulated slope sits 1 to 3 % higher,
  which the model's emission coefficient accounts for. A 1:7 array would give
  (k/q) ln 7 = 167.7 uV/K by hand, about 172 in the model, and fails the row.
- dVBE at 27 C: (kT/q) ln 8 = 53.76 mV by hand against 55.96 mV simulated.
- sigma of dVBE: with the kit's 1.66 % per-unit saturation-current mismatch,
  (kT/q) x 0.0166 x sqrt(1 + 1/8) = 0.455 mV at 27 C, against 0.451 mV
  simulated (run A).

The `pnp_slope` row holds the nominal slope at each corner. Over mismatch
the slope of single W0p68L0p68 samples spreads past 187 uV/K (up to 190.3 in
run B); no row holds that spread, and a design that needs the slope of one
part within the row's band should use the W3p40L3p40 unit.

## ring_ptap and ring_ntap2: guard rings

A closed ring of tap diffusion with li and metal1 over the whole loop,
contact rows of licon and mcon, around a given box. Kinds: `ptap` and
`ntap` with one contact row, `ptap2` and `ntap2` with two; an ntap ring sits
in its own nwell.

| Case | Box | Port | Area (run A) |
|------|-----|------|--------------|
| ring_ptap  | 10 x 6 um | VSS (metal1) | 78.3 um2 |
| ring_ntap2 | 8 x 8 um  | VDD (metal1) | 105.3 um2 |

Both are clean on the Magic and KLayout DRC decks (run A). Their LVS is
open: signoff's lvs refuses a schematic that holds no device, and a ring alone
has none (`signoff/pending`, rows starting 'tool:'). In its place
`tests/ring.test` has Magic extract each ring and checks that it is one net on
its port with no device; the check refuses a ring cut in two, a device in the
extraction, a wrong port, a missing file and an unknown line. A ptap ring cut
in two still extracts as one net, joined through the substrate, so this check
cannot see that cut; the layout check of a later issue tests closure.
