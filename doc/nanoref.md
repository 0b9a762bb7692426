# nanoref: hand analysis and sizing

The reference is sized by `analysis/nanoref_sizing.tcl`, which writes the
sizing dict `blocks/nanoref/sizing.tcl`. The schematic, benches and layout
are not built yet, and every row, cell and fault of the reference stands in
`signoff/pending`. The plan is gossamer-tiles architecture (sections
nanoref: Topology, Operating budget, Start-up, Output filter), and the limits
are `signoff/nanoref.limits.toml`.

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

Figures are from run H1, `tclsh analysis/nanoref_sizing.tcl` on this
machine at the commit that added the script.

| Budget | Condition | Tightest margin | Corner |
|--------|-----------|-----------------|--------|
| `supply_125c` | 3 branches, tail, bias generator and 50 nA for start-up at 125 C, at most 1 uA (the larger of hand and sized core) | +0.31 uA | ff |
| `headroom_sources_1v4` | 1.4 V, -40 C: NA + VDSsat of a source | +0.51 V | ff |
| `headroom_pg_1v4` | 1.4 V, -40 C: PG above TAIL + VDSsat of MN2 | +0.113 V | sf, the slowest lvt PMOS corner by the models |
| `headroom_bias_1v4` | 1.4 V, -40 C: SCM gate + VDSsat of MB3 | +0.48 V | fs |
| `tail_headroom_125c` | TAIL at least VDSsat of MNT + 50 mV at 125 C | +6 mV by hand (the sized core's TAIL is 26 mV higher) | fs |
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
temperature moved by 1 mK (the output lists them). The DC benches will load
the kit's resistors, so they need their own answer to this.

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
must meet. None was simulated. Each is a row of `doc/design_review.rst` and a
row of `signoff/pending`, and each rule below belongs to the part named.

1. Start-up bench (`benches/nanoref/startup.sp`), case 8.1. Both supply
   ramps (1 us and 10 ms) are also run over mismatch samples with fixed
   seeds, at least at sf, -40 C. Each sample ends with the running-state
   check (drop across R1, Q1 current, clamp tail current), and the bench
   fails if any sample is not running. A Monte Carlo of `op` cannot show this,
   because its `.nodeset` starts every sample in the running state.
   Pending row `nanoref:startup:mismatch_ramps`.
2. Start-up bench, case 8.2. Both ramps are also run to a final supply of
   1.4 V, the bottom of the specified range, at every corner, with the same
   settling limit as the 1.8 V runs. Times are taken from the supply crossing
   90 % of its final value, not 1.62 V, which a ramp to 1.4 V never reaches.
   Pending row `nanoref:startup:ramp_to_1v4`.
3. Layout, case 8.3. The self-cascode sources MPA, MPB, MPC and the clamp
   load MP1, MP2 are drawn as one common-centroid group: `mirror` takes a
   self-cascode unit for each letter, the group is declared, and the block
   lists the groups that the layout check must find, so that a block drawn
   from separate `scm` cells fails the check. Pending row
   `nanoref:layout:source_group`.
4. Start-up branch and state check, case 8.4. The branch stays on until both
   the bias generator's current and the PNP current flow, and turns on again
   if either is lost; sensing R1's drop alone can leave the bias generator at
   zero current while PG's capacitance keeps the core conducting. Every DC
   deck's state check also reads the clamp's tail current. Pending row
   `nanoref:startup:bias_and_core`.
