# nanoref: rules for the parts not yet built

The reference is not designed yet: there is no hand analysis, schematic,
bench or layout of it in this repository, and every one of its rows, cells
and faults stands in `signoff/pending`. Its plan is gossamer-tiles
architecture (sections nanoref: Topology, Start-up, Benches), and its limits
are `signoff/nanoref.limits.toml`.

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
