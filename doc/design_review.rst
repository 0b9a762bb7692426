Design review findings
======================

This table holds the findings of the review of the plan in gossamer-tiles
architecture (O, L and B, with S from its round on the revised plan) and the
four start-up and matching cases of a second review of the plan (8.1 to 8.4),
the four cases of the review of the revised start-up plan (9.1 to 9.4),
with the cases of a layout review of the landed mirrors and of the changed
plan's stress rule (10.1 to 10.5), and the case of the review of the block
layout plan that is covered so far (11.4). Each row gives the failing case with its
key numbers, its severity, the fix or the reason there is none, and the test
or run that covers it. The second review gave no severities, so the ratings
of 8.1 to 8.4 are our own.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - In the first clamp the two halves saw different drain voltages. MN8's
       drain sat at PG and MP5's at VDD minus NG, and both followed the supply
       while their diode partners did not, so line sensitivity at tt, 27 C was
       21 %/V against a limit of 0.5 %/V.
     - serious
     - The clamp senses NA and NB at the gates of its input pair, and the loop
       through PG sets the branch currents. The clamp's systematic offset and
       its drift are budget lines under 0.2 mV, and the SCM sources give the
       output resistance that line sensitivity needs.
     - Analysis side covered: ``analysis/nanoref_sizing.tcl`` prints the
       ``line`` budget at every corner from the sized core at 1.4 to 1.95 V
       (0.16 %/V at worst, sf_cold) and the clamp's offset over temperature in
       its ``tc`` line (-0.12 to 0.15 mV), run by ``tests/nanoref_sizing.test``.
       The ``line`` bench holds the schematic to the row at every corner
       (0.142 %/V at worst, sf_cold, run D1 in ``doc/nanoref.md``). The
       extracted netlist is not judged yet, because there is no layout.
   * - O2
     - The first clamp's VFCM drew its current through the taps, so NA minus
       NB was the difference of I8 and I9 times the upper tap resistor. A 1 %
       mirror error moved VREF by about 6 %, and the VFCM devices made up 94 %
       of a noise total of 200 uVrms.
     - serious
     - There are no taps and no current is drawn from NA or NB. The analysis
       prints every mismatch and noise term with its gain to VR.
     - Analysis side covered: the sizing script prints every mismatch term
       with its gain to VR and every device's noise at VREF, and
       ``tests/nanoref_sizing.test`` checks the offset gain, the current gains
       of NA and NB, a source ratio's gain and each resistor's noise term
       against short simulations. Not built yet: the 40-sample ``mismatch``
       row on the ``op`` bench of the nanoref DC benches, ``make mc``, and
       the ``noise`` row from the nanoref psrr, noise and startup benches.
   * - O3
     - The layout check could not fail on dummies or on common centroid.
       Accepting a dummy or a ring made the dummy test pass whenever a ring is
       drawn, letters read from instance names miss a strap that wires ABBA as
       AABB, and instance origins put a mirrored kit PNP one cell width away
       from where it really is.
     - serious
     - Devices are taken from extracted connectivity, dummies are tested on
       each side with no exception for a ring, and positions are the
       transformed centres of the device boxes.
     - ``gossamer::check`` (``make check``, run by ``make``) and
       ``tests/check.test``. A strap that wires ``DABBAD`` as ``DAABBD``
       fails on both centroids, one unit pitch off as the hand value gives,
       while the instance names still read ABBA (``check-strap-1`` to
       ``-3``). A dummy left out at a row's end fails on that side
       (``check-dummy-1``), and a ptap ring cut in two fails on every layer
       while the ring net test still reads one net (``check-gap-1``,
       ``-2``). A kit PNP unit mirrored about its own origin fails as off
       the pattern's grid, and the same unit mirrored in its own place
       passes, because positions are box centres (``check-pnp-1``, ``-2``).
   * - O4
     - CI could pass a sign-off that had crashed. ``.ci/run`` built nothing
       before ``signoff run`` and took a run with no verdict line as a pass.
       Every ``signoff sim`` also overwrote ``spec/values.csv``, so schematic
       figures were lost and the schematic rows were held to no limit.
     - serious
     - CI runs ``make`` and passes only on exit 0 with a last line of
       ``SIGNOFF PASS`` or ``SIGNOFF OPEN``. ``make schematic`` keeps the
       figures of every run and holds them to the locked limits.
     - The build and verdict half is covered now by ``.ci/run`` and the
       tcltest cases of its verdict handling, in which a FAIL or ERROR
       verdict, a log with no verdict line and a non-zero exit each fail. The
       noise command that signoff runs exits non-zero, so that its row is not
       measured, when it runs outside signoff, when the operating point fails,
       on a netlist with no or a garbled kit resistor, on a garbled spectrum,
       and when its integral or its devices' totals differ from ngspice's
       total by more than 2 % (``tests/nanoref_noise.test``, run N1). The
       schematic half is covered by ``make schematic``, which ``.ci/run``
       runs after ``make``: every bench at every corner into a folder of its
       own, each row held at its worst corner, the mismatch row from its
       samples' logs, and a non-zero exit for a missed row or one neither
       measured nor listed in ``signoff/pending`` (run SC1 in
       ``doc/nanoref.md``; its pieces in ``tests/nanoref_check.test``).
   * - O5
     - Start-up figures were measured against the end value of the same run,
       so a core that never started ended at 0 V with 0 % error. An ``.op``
       without guidance also settled in the false state (NA 0.325 V, VR
       66 mV).
     - serious
     - The reference value is a running-state ``.op`` with nodesets from the
       sizing dict. Every DC deck checks the drop across R1 and the Q1 current
       and stops with an error when either is wrong, and times are clamped at
       zero.
     - Partly covered on the schematic. The ``startup`` bench (run S2) takes
       its reference from a running-state ``.op`` at each final supply with the
       state check, clamps times at zero, and meets ``settled_fast`` and
       ``settled_slow`` at every corner. Its runs start from the running
       state's nodesets rather than 0 V, because under ``uic`` ngspice takes
       ``.nodeset`` as the initial state, so no run yet shows a start from 0 V.
       A planted copy without the start-up branch ends the 1 us ramp with VREF
       far off and misses ``settled_fast`` (``startup-planted-1`` in
       ``tests/nanoref_startup.test``), and the same copy started from the
       false state is stopped by the DC check (``schematic-planted-2``).
   * - L1
     - Headroom and line failed at the slow PMOS corner. In these models the
       lvt PMOS is slowest at sf, not ss (VSG of MP4 0.82 V against 0.77 V),
       and the clamp current lifted the taps to 0.52 V. The stack budgeted at
       1.22 V then needed more than 1.4 V, MN8 was left with 90 mV of VDS, and
       sf, -40 C gave 29 %/V.
     - serious
     - Gate sensing removes the stack. Headroom is recomputed at the slowest
       PMOS corner as read from the models, so that PG at 1.4 V, -40 C stays
       above TAIL plus the VDSsat of the input device, and the clamp's tail
       node at 125 C stays above the VDSsat of its tail device.
     - Analysis side covered: the sizing script reads the slowest lvt PMOS
       corner from the models (sf, VSG of the sources' unit 0.838 V at
       -40 C) and prints ``headroom_pg_1v4``, ``headroom_sources_1v4``,
       ``headroom_bias_1v4`` and ``tail_headroom_125c`` at every corner, all
       closed (``tests/nanoref_sizing.test``). The ``line`` bench gives
       0.142 %/V at sf_cold and 0.080 %/V at ss_cold on the schematic (run
       D1).
   * - L2
     - A start-up branch that senses NA can stop in the false state, because
       a threshold device releases at 0.40 V at fs, 125 C but at 0.50 to
       0.56 V at -40 C. The core has a second solution at sf, -40 C, 1.7 V
       (NA 0.618 V, VR 0.229 V), and a line sweep that moves upward follows
       it.
     - serious
     - The start-up branch senses the drop across R1 or the current of a PNP
       branch, the line bench sweeps downward from 1.95 V, and every DC deck
       checks the state.
     - Partly covered on the schematic. The branch senses R1's drop with an lvt
       PMOS pair on E2 and NB, not NA; the ``line`` bench runs down from 1.95 V
       from the point above, with the state check down to 1.4 V; the
       ``startup`` bench ends every corner running on both ramps to 1.8 V and
       1.4 V (run S2), from the running state's nodesets rather than 0 V, as
       under O5.
   * - L3
     - The start-up rows could not catch a core that never starts, for the
       reason given under O5. On the 10 ms ramp VREF has already settled when
       the supply crosses 1.62 V, so ``t_slow_ms`` came out near -1.2 ms,
       which signoff refuses.
     - serious
     - As for O5, with the time clamped at zero.
     - Covered on the schematic: ``t_fast_ms`` and ``t_slow_ms`` count from 90 %
       of the final supply, clamped at zero (``startup-settle-4``), against a
       running-state reference.
   * - L4
     - The fault ``pnp_unit_open`` may not fail ``spec:tc``. One open Q2 unit
       shifts the slope by about 11.5 uV/K, roughly 100 ppm/C, and a centred
       design measured 34.6 ppm/C healthy and 97.9 ppm/C with the fault, just
       inside the 100 ppm/C limit.
     - serious
     - The lvs leg carries the catch, the analysis predicts the faulted TC,
       and a tc leg that passes is listed as a miss. R2/R1 stays at its best
       value and is never moved to make the fault fail.
     - Not built yet: the nanoref layout and its faults in
       ``signoff/nanoref.toml``, with the faulted TC predicted by
       ``analysis/nanoref_sizing.tcl``.
   * - L5
     - Deleting CF (``filter_cap_deleted``) cannot fail PSRR and fails noise
       only when the pole is high. A core that meets 0.5 %/V has a supply
       gain of about -46 dB or less up to 1 kHz, so PSRR passes without CF.
       The noise without CF is the 64 uVrms of kT/C on the 1 pF load plus the
       unfiltered core.
     - serious
     - Both legs are kept. The PSRR leg is listed as an expected miss with
       this reasoning, and the noise leg is listed as well if the measured
       core noise leaves it under 100 uVrms. The pole is chosen for the noise
       row, not for the fault.
     - Predicted on the schematic: ``tests/nanoref_noise.test`` applies
       ``tests/faults/nanoref_filter_cap_deleted.patch`` to a copy and runs
       the noise bench (with twins) and the psrr bench at every corner (run
       N1 in ``doc/nanoref.md``). Noise reads 96.1 to 175.5 uVrms, past the
       limit at eight corners, so that leg fails. PSRR reads -69.6 dB at
       worst (ff_hot), so that leg passes and is the listed miss
       ``twins-cf-psrr``. ``make schematic`` holds the healthy schematic's
       noise and psrr rows at every corner in CI (86.9 uVrms and -91.7 dB
       at worst, run SC1), so the legs' healthy side stays gated once
       signoff judges only extracted netlists. Not built yet: the layout
       fault in ``signoff/nanoref.toml``, which needs the block layout.
   * - B1
     - The drain voltages that followed the supply in the first clamp also
       broke PSRR and TC. Core PSRR at 1 kHz was about -18 dB, and the
       systematic NA minus NB drifted from -5.5 to -27.7 mV over temperature
       at fs, which gave 150 ppm/C at ff and 524 ppm/C at fs with R1 tuned at
       tt.
     - serious
     - As for O1. The offset drift at each corner is now a budget line.
     - Analysis side covered: the sizing script's ``tc`` line adds the sized
       core's clamp offset at each temperature to the hand curve (at most
       29.7 ppm/C, sf), and its ``psrr_1k`` line gives VREF's and VR's supply
       gain at 1 kHz at every corner (-91 dB or less at VREF). The ``psrr``
       bench holds the schematic to its row at every corner (-91.7 dB at
       worst, ff_hot, run P1) and the ``temp`` bench to the ``tc`` row. The
       extracted netlist is not judged yet, because there is no layout.
   * - B2
     - The mismatch budget left out the tap divider and the VFCM mirror. A
       40-sample Monte Carlo of a core sized to the plan gave 14.6 %
       sigma/mean, the taps alone gave 2.2 to 2.8 %, and lvt PMOS has an Avt
       near 11 mV um.
     - serious
     - The taps are gone. Every term is budgeted with the kit's coefficients,
       the clamp input devices are near 400 um2, and the sources run in strong
       inversion. The area row may then be missed, in which case it is printed
       as unmet.
     - Analysis side covered: the sizing script budgets every term with the
       kit's spread over 100 instances at tt, 0.80 % in all against 1.0 %.
       Not built yet: the ``mismatch`` row on the ``op`` bench of the nanoref
       DC benches (op, temp, line), and ``make mc``.
   * - B3
     - Noise was above 100 uVrms for every filter pole from 100 to 800 Hz.
       The white floor at VR was 8 uV/sqrt(Hz), and flicker noise of the small
       VFCM devices added 188 uVrms.
     - serious
     - The pole is at 50 Hz or below (RF CF of at least 3.2 ms), the clamp
       input devices are large, and the current is raised within the 1 uA
       budget where that helps. Settling to 1 % then takes about 20 ms at the
       high RC corner, so the start-up runs last at least five time constants
       past the ramp, and the 1 ms stretch row needs the optional RF bypass or
       stays unmet.
     - Noise side covered: RF CF is 4.16 ms by hand and 4.47 ms simulated
       at ff, 125 C with the drift restored (``sizing-filter-1``), and the
       ``noise`` bench holds the schematic to its row at every corner with
       the noise twins (86.9 uVrms at worst, sf_cold, run P1 in
       ``doc/nanoref.md``). No RF bypass is drawn, so the 1 ms stretch rows
       stay unmet (``stretch:nanoref_startup``). Not built yet: the start-up
       rows, and the extracted netlist, since there is no layout.
   * - B4
     - The PSRR leg of ``filter_cap_deleted`` seen from the budget side. It is
       the same case as L5.
     - moderate
     - Nothing beyond L5. The leg is listed as an expected miss.
     - Predicted as for L5: -69.6 dB at worst without CF, the listed miss
       ``twins-cf-psrr``. Not built yet: the layout fault.
   * - B5
     - No failing case. Supply current came out at 0.34 to 0.44 uA at every
       corner in a core sized to the plan, and no case was found in which the
       CI time budget is exceeded.
     - none
     - No change, since both budgets closed.
     - Not built yet: the ``idd`` row on the ``op`` bench of the nanoref DC
       benches (op, temp, line). The plan names no test for the 60-minute CI
       limit.
   * - S1
     - The clamp's inputs were connected the wrong way round. NB moves about
       1.3 R1 per unit of branch current and NA only about 0.46 R1, so PG has
       to rise with NB. With NB on the output side of the mirror, ``.op``
       still found an equilibrium that passed the state check (VR 0.650 V, R1
       drop 57.6 mV), but a pull of 0.2 nA for 20 us on PG latched the core at
       4.35 uA with VR at 1.76 V. The earlier probe quoted in the plan had the
       same fault.
     - serious
     - NB goes to the diode side (MN1) and NA to the output side. The ``op``
       deck kicks PG in a short transient and fails when VR does not return.
     - Covered by the kick in every ``op`` run (0.2 nA for 20 us, PG moved
       by 0.11 to 0.13 mV and VR came back within 1 % at every corner, run
       D1) and by a planted copy with the inputs swapped, which fails ``op``
       at tt and fs_hot with VR latched near 1.6 to 1.8 V
       (``schematic-planted-1``). A transient of 200 us let the swapped copy
       pass at the four hot corners, so the kick's run lasts 1 ms.
   * - S2
     - The clamp's systematic offset grew to 8.4 mV at fs, 125 C. MP1 and MP2
       sat at different drain voltages, and a 2/8 um lvt load at 10 nA had
       only 91 mV of VSG at fs, 125 C (the fastest lvt PMOS corner), which is
       less than 4 phi_t. TC there was 413 ppm/C.
     - serious
     - The load uses the unit of the core sources at equal current density
       and keeps VSG at 0.3 V or more at fs, 125 C. A stack of four 0.42/8 lvt
       units brought the offset down to 0.04 to 0.20 mV at tt, ss, ff and fs.
     - Analysis side covered: MP1 and MP2 are single sources' units at equal
       current density, the ``load_vsg_125c`` line holds their VSG at 0.3 V or
       more at 125 C (0.314 V at fs), and the ``tc`` line carries the sized
       core's offset (within 0.15 mV at every corner). The ``temp`` bench
       gives 18.1 ppm/C at fs_hot on the schematic (run D1).
   * - S3
     - The mismatch budget sized only the input pair. In weak inversion the
       load's VT mismatch refers to the input about one to one, and lvt PMOS
       has an Avt of 10.9 mV um against 3.4 mV um for nfet_01v8. A 40-sample
       Monte Carlo with a 16 um2 lvt load gave 2.4 mV of offset and 4.2 %
       sigma/mean, and the PNPs' saturation-current mismatch (1.66 % per unit)
       adds about 0.4 % of VR.
     - serious
     - The load and the PNPs are budgeted as well, with the load near
       2,000 um2 in weak inversion, or smaller in strong inversion.
     - Analysis side covered: the load pair (0.21 % of VR) and the PNPs
       (0.07 %) are terms of the sizing script's mismatch budget, the load in
       moderate inversion on the sources' unit of 576 um2. The ``mismatch``
       row reads 0.723 % sigma/mean over 40 samples on the schematic (run
       D1). Not built yet: ``make mc``.
   * - S4
     - Meeting the line limit does not bound PSRR at 1 kHz. A core at 0.11 to
       0.25 %/V gave -16 dB at VR and -37.9 dB at VREF at ff, 125 C with the
       low filter corner when 1 pF on PG returned to ground, and -90 dB at
       VREF when it returned to VDD.
     - moderate
     - PG's capacitance returns to VDD, VR's unfiltered supply gain at 1 kHz
       is a budget line at every corner, and the PSRR leg of
       ``filter_cap_deleted`` is predicted by simulation.
     - Covered on the schematic. PG's capacitor (one 30 x 30 um MIM unit)
       returns to VDD, the sizing prints VR's and VREF's supply gain at 1 kHz
       at every corner, and the ``psrr`` bench holds the row at all nine
       corners (-91.7 dB at worst, ff_hot, with VR's own gain at -61.6 dB,
       run P1). ``sizing-bench-psrr-1`` holds both gains at tt to the
       analysis within 3 dB, and the CF-deleted copy predicts the PSRR leg
       (see L5). The extracted netlist is not judged yet.
   * - S5
     - The tail headroom line failed at 125 C. With body effect a 20/20 um
       input device at 10 nA needs 0.30 to 0.34 V of VGS, which left TAIL at
       0.12 to 0.16 V against the 0.19 V of the plan.
     - moderate
     - The area is kept and W/L raised (64/6.25 um gave 0.21 to 0.25 V), or
       lvt input devices are used.
     - Analysis side covered: lvt input devices of 192/6.25 um, and the
       ``tail_headroom_125c`` line at every corner, closed by 6 mV by hand at
       fs (the sized core's TAIL is 26 mV higher). Not built yet: the ``line``
       and ``tc`` rows at the hot corners from the nanoref DC benches (op,
       temp, line).
   * - 8.1
     - No bench starts the reference with mismatch. At sf, -40 C the start-up
       branch has to tell under 1 mV across R1 (false state) from 42 mV
       (running). With a 20 mV trip point and a 1 um2 lvt PMOS sensing pair,
       sigma is about 11 mV, so a sample at -2 sigma trips near -2 mV and is
       already off in the false state. With both PNPs off NA equals NB, and a
       clamp offset of a few mV of the wrong sign then holds the core at VR
       near 0.23 V. The ramps run without mismatch and every Monte Carlo
       sample of ``op`` starts in the running state from its ``.nodeset``, so
       such a sample passes every row.
     - serious
     - Both supply ramps are run with mismatch samples, at least at
       sf, -40 C, each sample ends with the running-state check, and the bench
       fails if any sample is not running.
     - Partly covered on the schematic. ``benches/nanoref/startup_mc.sp`` runs
       both ramps to both supplies over 30 mismatch samples at sf_cold, each
       against its own running state, judging VR's minimum and maximum over the
       last fifth and the state check at the end; the row ``startup_mismatch``
       allows no run that is not running, and all 30 samples pass (run S2).
       Before the branch's over-current release (MS16 to MS19), 5 of 12 samples
       latched at 1.4 V in scratch runs. ``make startup_mc SAMPLES=N`` runs
       more. Each run starts from the line table's running-state nodesets
       rather than 0 V, as under O5.
   * - 8.2
     - Start-up is never tried at 1.4 V, the bottom of the specified supply
       range of 1.4 to 1.95 V. Both ramps end at 1.8 V and the line sweep
       starts running at 1.95 V, so it only shows that a running core keeps
       running at 1.4 V. A start-up branch with two stacked thresholds that
       needs 1.5 V at the slow cold corners passes every row, and the times
       start when the supply crosses 1.62 V, which a ramp to 1.4 V never
       does.
     - serious
     - Both ramps are also run to a final supply of 1.4 V at every
       corner with the same settling limit, and times start at 90 % of the
       final supply.
     - Partly covered on the schematic: both ramps run to 1.4 V as well as
       1.8 V at every corner and in the mismatch deck, and times count from
       90 % of the final supply (run S2). The runs start from the running
       state's nodesets rather than 0 V, as under O5.
   * - 8.3
     - No primitive can draw the self-cascode current sources (MPA, MPB, MPC,
       MP1 and MP2) as one common-centroid group. ``scm`` draws a single pair
       and ``mirror`` single transistors, so separate ``scm`` cells side by
       side have different centroids. The layout check tests only the groups
       it is given, LVS passes and the mismatch models hold no gradient, so no
       row would show the error.
     - moderate
     - Primitive side built. ``mirror`` with ``unit scm`` makes each letter a
       self-cascode unit whose bottom fingers flank its top fingers, so the
       bottoms and the tops share each unit's centre, and gives each letter a
       drain and a middle-node port. Case ``scm_sources`` draws the five
       sources as one common-centroid group (A, B, C on ``GA``, E diode and F
       on E's drain), declared as one group with its unit cell and
       instances. ``tests/scm.test`` checks the five letters' centroids and
       the bottom and top gates of a unit from the drawn ``.mag``. A cell
       lists the groups that the layout check must find in it, by the nets
       of their devices.
     - Check side covered: ``tests/check.test`` draws the five sources as
       five ``scm`` cells side by side under one listed group, and the check
       fails it as split over five groups while each cell alone passes
       (``check-split-1``); the same sources drawn as one ``mirror`` group
       are found (``check-split-2``). Not built yet: the nanoref layout with
       its list of groups, and the planted copy of it drawn from separate
       cells.
   * - 8.4
     - The start-up branch turns off on a core signal alone, so the bias
       generator can be left at zero current. If the drop across R1 reaches
       the trip point before the bias generator sustains itself, the branch
       turns off, the bias falls back to zero and the clamp loses its tail
       current. PG's capacitance to VDD then keeps the core conducting with VR
       unregulated (10 pF and 1 pA move PG by only 0.1 V/s), and the DC state
       check reads only core signals.
     - serious
     - Planned. The start-up branch stays on until both the bias generator's
       current and the PNP current flow, and it restarts if either is lost.
       The clamp's tail current is added to the state check.
     - Partly covered. The comparator's tail comes from the bias mirror, and
       MS9 on ``nt`` passes its output only while the bias current flows; the
       state check reads the tail's current (``schematic-planted-4``). A planted
       copy with MS9 and MS19 always on still starts in 5 mismatch samples and at
       fs_hot, so it is the listed miss ``startup-planted-2``. Not built: a run
       that shows the branch turning on again when the bias current alone is
       lost; with the bias dead only MS15's leakage and CS pull the hold node
       up.
   * - 9.1
     - The kit's resistors are noiseless in ``.noise``, because their
       resistance depends on the voltage across them. One 16 MOhm strip into
       20 pF reads 0.25 uVrms against 14.4 uVrms of kT/C, so the noise row
       and both legs of ``filter_cap_deleted`` leave out the resistors.
     - serious
     - The noise bench puts a noise twin beside every kit resistor.
     - Covered on the schematic. The ``noise`` bench is a command
       (``benches/nanoref/noise.tcl`` with ``benches/twins.tcl``) that puts a
       twin beside every kit resistor on a copy of signoff's netlist. In
       ``tests/nanoref_noise.test`` (run N1) one 2170 um strip into 20 pF reads
       14.27 uVrms with its twin against 14.39 of kT/C and 0.053 uVrms
       without, a netlist with no kit resistor, a garbled resistor line and a
       failed operating point each fail, and the twins add 11.73 uVrms in
       quadrature at tt, the resistors' terms. The faulted noise without CF
       is predicted with twins (see L5). The sizing's plain resistors and
       ``tests/nanoref_sizing.test`` cover the analysis side.
   * - 9.2
     - res_xhigh_po drifts by about -0.14 %/K in silicon and in the kit's
       ngspice library, while the combined library that signoff loads drops
       it. A filter sized at tt then settles too slowly at ss_cold and has its
       pole near 69 Hz at ff_hot.
     - serious
     - Rows are signed off on signoff's models, a study reruns the benches
       with the drift restored, RF CF is at least 3.2 ms at the fast, hot
       corner with the drift, and the analysis takes VEB's slope along the
       branch current's real temperature dependence.
     - Partly covered on the schematic for start-up: each ``startup`` run lasts
       six of its corner's filter time constants, taken from an ``.ac`` of a
       copy of RF, CF and the load with the drift restored (4.47 to 9.65 ms,
       run S2), and ends within the settled rows' 1 %, but from the running
       state's nodesets rather than 0 V, as under O5. The drift study (``make
       drift``) reruns ``temp`` and ``line`` (run DS1); it does not rerun
       ``startup`` yet.
   * - 9.3
     - A state-check window centred on the ideal R1 drop voids working
       mismatch samples and passes a state a few mV high.
     - serious
     - The expected drop comes from the sizing's own operating point at each
       corner and temperature, and the window is 0.5 to 1.5 times it.
     - Covered by the DC benches' state check, which reads the expected R1
       drop, Q1 current and tail from the sizing's operating point at each
       corner and temperature with a window of 0.5 to 1.5 times. In run D1
       none of the 40 mismatch samples at tt was voided, and their R1 drops
       lay between 0.986 and 1.009 times the expected one. The check's
       limits are tested just inside and just outside
       (``schematic-check-1``, ``schematic-check-2``), and planted copies at
       the false state without start-up, with the self-cascode shorted and
       with the tail device off are stopped (``schematic-planted-2`` to
       ``-4``; with the tail off, by the tail term alone at sf_hot). Not
       built yet: ``make mc N=400``.
   * - 9.4
     - The released start-up branch was bounded on supply current, while
       current into PG becomes clamp offset, an off lvt PMOS leaks tens of nA
       at fs, 125 C, and a branch left partly on is a stable state.
     - serious
     - At most 0.05 nA into PG, NA and NB at 125 C with the sense at
       -3 sigma, no lvt off switch, a long standard-threshold pull-down
       driven by a stage with gain and hysteresis.
     - Partly covered. The pull-down MS1 and the kick MS3 are standard-threshold
       NMOS driven by a comparator with hysteresis; the state check of every DC
       deck reads the branch's current into PG through a copy of MS1 (at most
       12.6 pA at 125 C, run S2; limit 0.05 nA), and the mismatch deck judges VR
       over the last fifth of each run. A planted copy with an lvt PMOS
       pull-down held at its gate's VDD reads 29.2 pA at fs_hot and passes, so it
       is the listed miss ``startup-planted-3``. Not measured: the current with
       the sense at -3 sigma.
   * - 10.1
     - Each row of a mirror was one diffusion with a dummy unit at each end,
       so a unit's distance to the diffusion ends depended on its column. In
       ``mirror_nmos_id`` (``DABBAD``) the A units sit beside the end
       dummies. The kit's models respond strongly to ``sa`` and ``sb`` (an
       nfet_01v8 of 2/4 um at VGS = 0.6 V carries 0.286 uA at 0.3 um and
       0.315 uA at 5 um), and Magic's extraction writes neither, so a 1:1
       mirror of 2/4 um units in one row is off by 0.28 % at 5 uA and 0.54 %
       at 20 nA where sign-off sees no error.
     - serious
     - Islands built. ``mirror`` takes ``diffusion row`` or ``unit``, and a
       one-row pattern defaults to ``unit``, with every unit on its own island
       0.27 um from the next. Cases ``mirror_nmos_island``,
       ``mirror_pmos_island`` and ``scm_sources_island`` draw the devices of
       ``mirror_nmos_id``, ``mirror_pmos_cc`` and ``scm_sources`` on islands,
       clean in DRC and LVS, with the areas side by side in the primitives'
       datasheet. ``mirror_nmos_id`` keeps its shared row for comparison.
       The stress study (``make stress``) annotates each finger's ``sa`` and
       ``sb`` from the drawn cell and reports every mirror and self-cascode
       case's ratio error with and without stress.
     - ``tests/mirror.test`` and ``tests/scm.test`` read the gap between
       neighbouring units' diffusions from each drawn cell (0.27 um on
       islands, a shared source column on a row) and the group's declared
       diffusion kind. The stress study (run S1 in the primitives'
       datasheet) reads 0.284 % at 5 uA and 0.544 % at 20 nA for
       ``mirror_nmos_id`` and 0 on islands; ``tests/stress.test`` holds both
       against the review's figures, the two-row ``DABBAD DBAABD`` near zero,
       and the reader against hand values, and lists ``mirror_nmos_id`` at
       20 nA and ``mirror_nmos_min`` (-1.8 %) as misses.
   * - 10.2
     - ``pattern::parse`` tested centroids only for two or more rows, so a
       one-row ``DAAABBBD`` was drawn with the centroids of A and B 25.7 um
       apart, and ``DAABBD`` too.
     - serious
     - One-row patterns take the same exact whole-number centroid test as
       several rows. ``mirror_nmos_min`` is drawn as ``DABBAD`` in place of
       ``DABABD``.
     - ``tests/mirror.test`` refuses ``DABABD``, ``DABABABD``, ``DAABBD`` and
       ``DAAABBBD`` naming ``pattern``, takes ``DABBAD``, ``DBBABBD`` and
       ``DABCCBAD``, and draws ``DABBAD``, ``DABCCBAD`` and ``DBBABBD`` with
       every letter on one centroid. ``tests/pattern.test`` refuses ``AABB``.
   * - 10.3
     - A looser one-row rule, centroids one unit apart so that ``ABAB`` could
       be drawn, would have disagreed with the layout check, which demands
       every centroid on the group centre within one grid unit
       (``DABABD`` at 0.88 um pitch misses by 0.44 um), and loosening the
       check would admit ``DABD``.
     - serious
     - The exact test holds for every pattern, so ``ABBA``, ``BBABB`` and
       ``ABCCBA`` are drawn and ``ABAB`` is refused. The stress that ``ABBA``
       carries on a shared row is what islands remove.
     - The refusal tests of 10.2, the layout check (every centroid on the
       centre within one grid unit, ``tests/check.test``), and the stress
       study, in which stress moves no ratio on islands by more than
       0.023 % (``tests/stress.test``).
   * - 10.4
     - The stress bound was judged at room temperature only. In weak
       inversion the stress error grows as the temperature falls:
       ``DDDABBADDD`` on shared diffusion at 20 nA gives 0.115 %, 0.091 %
       and 0.069 % at -40, 27 and 125 C, and ``DABBAD`` 0.69 % at -40 C,
       past the ratio rows' ±0.5 %.
     - moderate
     - The stress study runs at -40, 27 and 125 C at each case's own current.
     - The stress study (run S1): ``mirror_nmos_id`` reads 0.329, 0.284 and
       0.237 % at 5 uA and 0.685, 0.544 and 0.413 % at 20 nA at -40, 27 and
       125 C; islands read 0 at every temperature.
   * - 10.5
     - A self-cascode unit's bottom and top cannot be stress-matched, because
       their lengths differ and the bottom fingers sit at the island's ends.
       In a ``scm_sources`` unit at 10 nA the middle node falls from 117.2 to
       114.6 mV with stress, and with Vx held by the VFCM the current rises
       by about 24 %, which no ratio bench reads.
     - moderate
     - The 0.1 % bound applies to ratios between letters of one group, the
       stress study also runs the self-cascode pairs' current, and
       the hand analysis carries the shift in the tail-current, tail-headroom
       and supply-current budgets.
     - The stress study reports the middle node's shift (``scm_sources``
       117.2 to 114.8 mV at 27 C) and the current at a held middle node
       (``scm_nmos`` -4 %, ``scm_pmos`` +41 to +72 %). The hand analysis
       carries a 25 % rise of the bias current in its supply and
       tail-headroom budgets at 125 C; the tail headroom then misses by
       3.0 mV by hand at fs (run H3), which ``signoff/pending`` lists under
       ``analysis:hand_analysis``.
   * - 11.4
     - Tap strips eight rows apart violate LU.3, and strips move centroids.
       With 2.4/20 um units and the primitive's per-row buses (a pitch of 6.1
       um with two letters, 8.1 um with five), Magic's full deck gave 0 LU.3
       errors with strips four rows apart, 14 at six and 28 at eight. Strips
       also make the row pitch uneven: in seven rows with strips after rows
       1 and 4, a letter in rows 1, 4, 4 and one in rows 3, 3, 3 share an
       index centroid but differ by a third of a strip height.
     - moderate
     - ``mirror`` draws tap strips where the ring leaves diffusion beyond the
       latch-up reach, in the fewest mirrored gaps that bring every
       diffusion within it, from the drawn pitch and the reach in the rule
       table; a pattern that needs strips must be point-symmetric or is
       refused, and a group that strips cannot bring within reach is refused
       naming ``w``.
     - ``mirror-strip-1`` to ``-10`` in ``tests/mirror.test`` (the reach just
       met and one unit past it, the refusals, a narrow group, the worst row
       in either place, the mirrored gap sets, point symmetry, and the strips
       of the drawn cases); ``check-strip-1`` and ``-2`` and the three cases
       ``scm_pfet_five_rows``, ``scm_lvt_ptap2`` and ``clamp_four_rows`` in
       ``tests/check.test`` (every centroid on the centre with strips drawn);
       the same cases clean in DRC on the full deck and in LVS in
       ``signoff run signoff/prims.toml``. The 2.4/20 um source group itself
       is not drawn yet (it needs series-gate units).
