Design review
=============

We keep one row here for each finding of the design review of the first plan (DR1 to DR15), one for each case of the second review (R2.1 to R2.9), one for each case of the third review (R3.1 to R3.5) and one for each case of the fourth review (R4.1 to R4.3). Each row gives the failing case, the fix that the plan carries or the reason for none, and the bench row, test or run that is to cover it. The DR fixes are already in the plan. The R2 rules are not, and each is to be built by the step that its row names.

Only DR4 has its whole cover so far. DR1, DR6, DR7, R2.1, R2.8, R3.1 and R3.3 have part of theirs, the last four from the SKY130 cells ``ota`` and ``driver`` and their benches. DR2, DR3, DR5, DR8, R2.3, R3.2, R3.4 and R3.5 have the part that the SKY130 cell ``oscillator`` and its phase and CT balance benches give, and the rest waits for the whole core. R4.3 has its whole cover in the rings check. Every other row says "not built yet" and names the step of the order of work in the architecture that builds its cover.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR1
     - serious
     - At tt and 1 uA, a 50:1 output mirror with the kit's AVT of 12 mV um for pfet_g5v0d10v5 spreads 8 to 9% at 3 sigma on SKY130, against plus or minus 5%.
     - A goes from 50 to 20, and the SKY130 output unit is sized from the fitted AVT for a sigma of at most 1.2%, about 600 um2 a unit.
     - The sizing report's output mirror sigma, held in ``make sizing`` against a 40-sample Monte Carlo of the Mirror primitive's schematic within 30 % on both kits (doc/sizing.md). The ``readout_mismatch`` row is not built yet (step 6, relaxation oscillator and readout bench).
   * - DR2
     - serious
     - At tt and 70 kOhm, the idle Imes and the idle IREF copy overwhelm a single 100 nA follower, and Tdis/Tch moves by up to 5.2% with the output unit of DR1.
     - Two dump nodes, one at VDD/4 for Imes and one at 3VDD/4 for the IREF copy, each held by a follower of at least 150 nA that absorbs its own idle current.
     - On SKY130 the two followers of ``oscillator`` hold DUMP and DUMPH, each drawing 150 nA with an output device that absorbs the idle current. ``phase.dump_mv`` reads 20 to 207 mV over the corners, rails and Imes of the phase bench, mostly CT's overshoot and undershoot at the change-over (doc/oscillator.md). The ``readout_error`` row at 70 kOhm waits for the readout bench of the whole core (step 7).
   * - DR3
     - serious
     - A ladder of diode-connected PMOS sized for 50 nA at tt draws about 4.5 uA at ff_hot, more than the 3 uA allowed for the whole core.
     - A resistive ladder of about 22 MOhm from the Resistor primitive, with a MIM divider as the fallback, and every supply figure budgeted at ff_hot as well as at tt.
     - The ladder is four Resistor quarters in ``oscillator``, each about 7.4 MOhm at tt in the combined library that signoff simulates and 5.7 MOhm in ``sky130.lib.spice`` (doc/primitives.md). ``phase.idd_ua`` of the whole cell at 10 uA is 1.06 to 1.60 uA over the corners and rails, within the oscillator's share of the budget at ff_hot and 101 nA over it at tt on 3.3 V (doc/oscillator.md, ``miss:phase_supply_sky130``). The ``supply_current`` row waits for the readout bench (step 7).
   * - DR4
     - serious
     - The transients alone need at least 84 core-minutes and the whole run 170 to 270, while 60 minutes on 2 cores gives 120.
     - A = 20 shortens Tch, the readout bench starts from a preset CT and latch and measures one period, the rail bench starts from an initial condition, and the plan keeps a time budget per configuration.
     - The wall time of ``.ci/run`` on a clean clone pinned to two cores, reported in each closing note. The SKY130 foundation step gave the first measurement, with its split by step in that step's closing note.
   * - DR5
     - moderate
     - A one-stage comparator at 3VDD/4 leaves the next inverter drawing 55 uA, and even with a second stage the switching costs 0.4 to 0.7 uA at ff_hot and 10 uA.
     - Two-stage comparators with current-starved output inverters, and a supply table at both tt and ff_hot.
     - Both comparators of ``oscillator`` have a second stage and current-starved inverters. ``phase.idd_ua`` at ff_hot and 500 nA reads 1.60 uA on 3.6 V and 1.27 uA on 2.6 V with the PHASE load, within 1.66 uA (doc/oscillator.md). ``readout.idd_ua`` waits for step 7.
   * - DR6
     - moderate
     - With the kit's AVT and realistic gm/ID, a 200 um2 pair with 20 um2 loads gives 2.2 to 2.5 mV, so a new 40-sample draw would read over 3 mV about 4% of the time.
     - On SKY130 the pair is at least 600 um2 a side and the loads and mirrors at least 60 um2, for about 1.4 mV. The budget follows *A low-power integrated potentiostat for Chagas disease detection*, section 2.1, with fitted constants only.
     - The sizing module sizes the OTA from fitted constants only (doc/sizing.md). On SKY130 the ``offset_sigma`` row runs ``benches/offset.sp`` on the extracted ``ota`` and ``driver``, and ``measure/offset_budget.py`` holds the predicted sigma within 30 % of that Monte Carlo sigma after each whole run. SG13G2 waits for its core (step 7).
   * - DR7
     - moderate
     - A strip's 100 nF double layer across R2 adds a pole near 160 Hz, below the crossover, and leaves 6.5 to 7.9 degrees of margin.
     - A small capacitor from CE to the OTA's inverting input, with a large element from RE to that input, sized by the stability study. The Randles row stays stretch until that study.
     - ``loop.pm_randles_deg`` at 70 and 700 kOhm, printed on SKY130 by ``benches/loop.sp`` as a stretch row and missed, as the finding says. The inner path and its study are step 8 (stability study against the Randles strip).
   * - DR8
     - moderate
     - Comparing only Tdis/Tch, with a tolerance of a factor of 4, passes a doubled A or IREF and cannot see a doubled CT or threshold span.
     - Tch and Tdis are compared separately within 10% and their ratio within 2%, with planted cases for 2A, 2CT, 2IREF and swapped Imes and IREF.
     - ``measure/phase_model.py`` against the phase bench of the extracted ``oscillator`` at every Imes and corner, with CT at the corner, after each whole run in ``make signoff``. Tch and Tdis hold within 4.82 % and Tdis/Tch within 0.72 %. Its pytest cases plant 2A, 2CT, 2IREF and a swap of Imes and IREF, which fails only where the two differ, so the check reads all four Imes points. The readout bench waits for step 7.
   * - DR9
     - moderate
     - An ideal IREF source hung from VDD adds 100 nA to I(VDD) - I(R2), which the supply row excludes.
     - IREF has a source node of its own in every bench.
     - ``readout.idd_ua`` compared once with the sum of the branch currents, not built yet (step 6, relaxation oscillator and readout bench).
   * - DR10
     - note
     - A readout deck that takes A from the built netlist follows a patched ratio and reports no error.
     - A and IREF are written in the readout deck as the design values.
     - The ``mirror_ratio`` fault, not built yet (step 7, whole core on both kits with the four faults).
   * - DR11
     - serious
     - At 4 V peak, 1 kOhm per pin and 20 uA, a cross-coupled PMOS pair stays on and returns charge to the pin, so the rail reaches only 2.74 to 2.78 V against 3.0 V.
     - The NMOS pair stays cross-coupled, and the PMOS pair becomes comparator-driven active diodes.
     - The ``rail_voltage`` row at all three corners, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - DR12
     - serious
     - A thick-oxide VGS moves by plus or minus 22% over the corners, four times the plus or minus 5.3% release window, and a MOS limiter stack turns on anywhere from 2.39 to 4.02 V.
     - One temperature-compensated reference from the Resistor primitive and MOS devices, within plus or minus 3% and 0.5 uA, against which comparators drive the detector and the shunt.
     - The railgood rows, ``rail_limit`` and ``rail_voltage``, first on the schematic at ss_cold and ff_hot, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - DR13
     - serious
     - Turning the core on and charging the strip's double layer drops a 100 nF rail by 98 to 174 mV, more than a 100 mV hysteresis, so EN falls and rises again.
     - At least 200 mV of hysteresis, the CE current limited to about 20 uA, CT discharged and PHASE low while EN is low, the first period marked invalid, and a row for a single rise of EN.
     - The ``enable_once`` row of the rectifier's startup bench, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - DR14
     - serious
     - With the rail held at 3.45 V and 8 V peak input, 5.0 to 6.1 V stands across the RF pins and the gates of the cross-coupled devices, which signoff does not judge.
     - The limiter also shunts at the RF pins from the same error signal, and a row bounds the largest voltage between any two of RF+, RF-, VDD and VSS at 3.6 V.
     - The ``rail_stress`` row at 8 V peak, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - DR15
     - moderate
     - With 100 nF on the rail, the rail is still at 2.13 V after 1 ms and rising, so a 1 ms bench never settles.
     - The rail rows run with the on-chip storage and 1 nF from an initial condition near the settled rail, and fail when the rail drifts by more than 10 mV over the last 50 us. Only the startup bench carries 100 nF.
     - The rail and startup benches, timed in CI, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - R2.1
     - serious
     - A probe at CE breaks only the slow path through RE, so the capacitor loop of the DR7 fix, with its crossover near 50 kHz, is never measured and ``pm_deg`` can pass on a core that rings.
     - Place the Tian probe between the OTA output, with its compensation capacitor, and the gate of M5, which both feedback paths cross, for both phase-margin rows.
     - The ``phase_margin`` and ``phase_margin_randles`` rows on SKY130, from ``benches/loop.sp`` with Tian's probe on the net from the ``ota`` output to the gate of M5 in ``driver``. A scratch copy of the deck with 5 pF from CE to the inverting input and 10 MOhm from RE to it moved the margins, so the probe sees an inner path (doc/ota_driver.md). The inner path itself is step 8 (stability study against the Randles strip), and SG13G2 is step 7.
   * - R2.2
     - serious
     - At field-on into an 8 V peak field, or on a 4 to 8 V step, the unpowered reference and limiter must start while the rail charges through 3.0 to 3.6 V in about 55 us with 100 nF or under 1 us with 1 nF, and only a settled rail is judged.
     - ``vstress_v`` also takes the maximum over an 8 V field-on from a discharged rail and a 4 to 8 V step, each with the smallest and the largest external capacitor.
     - The ``rail_stress`` row over the settled, field-on and step runs, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - R2.3
     - serious
     - At ff_hot and 10 uA with CT = 2 pF, PHASE toggles near 23 kHz, and a 20 pF pin load adds about 1.7 uA, for about 3.9 uA against the 3 uA limit.
     - Load PHASE with 20 pF in the core benches, count its current in the supply budget, and enlarge CT to about 6 pF, which the area budget allows, to lower the frequency.
     - The phase bench loads PHASE with 20 pF, and ``phase.idd_ua`` at 500 nA is within the oscillator's share at every corner and rail except 1.280 uA at tt on 3.3 V (doc/oscillator.md). The ``supply_current`` row waits for the readout bench of the whole core (step 7).
   * - R2.4
     - moderate
     - A detector that releases at 2.75 V with 300 mV of hysteresis holds EN down to 2.45 V, below the 2.6 V that the cell path needs, so PHASE keeps toggling with a wrong but plausible reading.
     - Set a minimum hold threshold with its tolerance, and run the readout bench at that rail at ss_cold, holding the 5% limit and the RE potential there.
     - A readout run at the minimum hold threshold at ss_cold, not built yet (step 6, relaxation oscillator and readout bench, and step 9, rectifier, limiter, reference and rail-good detector).
   * - R2.5
     - serious
     - A discharged Randles strip (700 kOhm, 100 nF) takes the core's 20 uA limit for about 3.6 ms until RE reaches 0.7 V, so about a hundred 36 us periods read about 20 uA in place of 1 uA.
     - Define the first valid reading by the strip's settling time, add a Randles run to the startup bench, and publish its worst settling time in the port description and the datasheet.
     - The Randles run of the startup bench, and the settling time in the port description and datasheet, not built yet (steps 5 to 7, startup bench, and step 10, datasheet).
   * - R3.1
     - serious
     - Least-area OTA loads of 0.42/(8 x 20) at 75 nA leave the pair with 0.19 V of VSD at -40 C, 0.01 V at 27 C and -0.14 V at 85 C, and the same stack as a discharge mirror holds 1% only down to 0.71 V at 85 C.
     - Every headroom and input-range test runs at all three fitted corners with the rail at 2.6 V and 0.1 V of margin, including the Imes output against CT at 3VDD/4 plus its overshoot and the discharge output against VDD/4 less its undershoot.
     - The sizing's headroom tests (``crates/pistil/src/sizing/headroom.rs``), which every size of the search must pass, with unit cases in ``sizing/mirror.rs`` at the edge of a test at one corner only, cold for the output mirror's diode side and hot for the discharge output. ``make sizing`` holds the pair's VSD above its loads at ff_hot and 2.6 V against one ngspice operating point within 30 %. The phase bench at 2.6 V is not built yet (step 6, relaxation oscillator).
   * - R3.2
     - serious
     - Each mirror's output node follows CT only in its own phase, so Tdis/Tch gains (CT + C_D)/(CT + C_M), +0.33% at 10 pF with the first sizing's cascodes, and about 0.1% per 100 um of route between ``driver`` and ``oscillator``.
     - The Imes steering pair sits at the driver's output cascode, so the route is part of CT in both phases, and the extracted capacitances on the two sides differ by at most 10 fF.
     - The Imes steering pair now sits in ``driver``. ``benches/ct_balance.sp`` reads C_D - C_M of -144.0 to +117.5 fF over the ramp, corners and rails, held by ``measure/ct_balance.py`` against 10 fF and missed (``miss:ct_balance_sky130``). Each switch stops following CT at one end of the ramp, so no trim can meet 10 fF at every point, and the IMES trim in ``driver`` matches the two sides on average over the ramp. ``phase.ratio_err_pct`` reads +0.23 to +0.90 %.
   * - R3.3
     - serious
     - With the inner path of DR7 the loop crosses near 47 kHz, where an NMOS load of 0.42/(8 x 20) at 75 nA (pole 108 kHz) lags 29 degrees and M9 M10 of 1/(4 x 20) lag 26 degrees.
     - Each mirror in the OTA's signal path keeps its pole, gm over the gate capacitance of its node, at 250 kHz or more at every corner.
     - The sizing's pole bound on the loads and on M9 M10 at every corner, with a unit case just under the bound and a hand calculation of the capacitance and the pole. ``make sizing`` holds the load pole against one ngspice AC run within 30 %. ``loop.pm_deg`` holds the ``phase_margin`` row on the extracted SKY130 cells without the inner path, which step 8 adds.
   * - R3.4
     - moderate
     - At 10 uA on 2.6 V a minimum inverter into 20 pF rises in 0.33 to 0.38 us and falls in 0.24 to 0.30 us, and the 85 ns difference reads as 0.4% of error.
     - A tapered PHASE driver whose delays agree within 20 ns at every corner, with Tch and Tdis measured at the pin at 0.7 VDD and 0.3 VDD, and a budget line of 0.1%.
     - The PHASE driver starts from CHARGE_B, the steering gate, and ``phase.phase_skew_ns`` reads -2.19 to -0.51 ns over the corners, rails and Imes. The readout bench waits for step 7.
   * - R3.5
     - moderate
     - A minimum reset NMOS of 0.42/0.5 passes 30 to 53 pA at 85 C over the ramp, 0.14% at 1 uA against the 0.1% leakage line.
     - The reset device is drawn 0.42/10, which leaks 0.02 pA at 85 C and still clears 10 pF in 7.5 us at -40 C.
     - The reset device of ``oscillator`` is 0.42/10, held by a unit test on both kits. ``phase.ratio_err_pct`` at 50 nA and ff_hot reads +0.49 %, in which the leakage is not separated from the unequal capacitance of R3.2.
   * - R2.6
     - serious
     - At 1 uA a period grows to 495 us with CT = 10 pF, and with two periods a run, 40 mismatch samples, the fault rerun and six Randles start-ups the core simulates about 90 ms a kit. The 70 kOhm strip settles in 4.9 ms at 20 uA and 12.5 ms at 12 uA.
     - The readout bench presets CT just above VDD/4 at the end of a discharge and measures the first full period, the Randles start-up runs at 70 kOhm alone, and the first extracted readout run is timed on two cores before CT is touched.
     - The wall time of ``.ci/run`` on two cores in each closing note. The readout bench with its preset is not built yet (step 6, relaxation oscillator and readout bench).
   * - R2.7
     - serious
     - An 8 V peak field on a discharged rail of about 1.2 nF passes 3.6 V about 3 us after field-on, before a 0.5 uA reference and comparator are valid, and a 4 to 8 V step needs 1.1 mA of shunt within 0.1 us.
     - A clamp that needs no reference, triggered by the rail's rate of rise and held past the reference's start-up, with the limiter comparator driving the shunt through an adaptive output stage of at least 1 uA.
     - The ``rail_stress`` row with the field-on and step runs, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - R2.8
     - serious
     - If the startup deck defaults to 100 nF or prints settle_us for both strips in one run, the binding ``startup_time`` row reads 3.6 to 4.9 ms against 2,000 us.
     - The startup deck has no double layer unless ``cdl`` is above zero and prints one settle_us a run. The loop deck keeps its own 100 nF for ``pm_randles_deg``.
     - ``benches/loop.sp`` holds its 100 nF inside the deck and takes no ``cdl`` parameter. The ``startup_time`` row is not built yet (step 7, whole core).
   * - R2.9
     - moderate
     - A release of at most 3.0 V, a hold of at least 2.6 V and 200 mV of hysteresis hold together only while every threshold moves by 3.45 % or less in common, and a 6 mV comparator offset at a 1.2 V node puts the hold at 2.598 V with a 3 % reference.
     - The reference gets 2.5 % over the corners and the divider and comparator 0.9 %, and both thresholds are simulated on the schematic at ss_cold and ff_hot before layout.
     - The ``railgood_rise``, ``railgood_fall`` and ``railgood_hysteresis`` rows, not built yet (step 9, rectifier, limiter, reference and rail-good detector).
   * - R4.1
     - serious
     - With the output mirror's limit tests at the corners' rails, the search picks a 2 x 20 um unit of about 4.3 um, and the fixed sense of two 3/20 gates becomes 1/57 of the diode side, so the CE limit trips at 3.3 to 3.5 uA.
     - The sense takes the unit's length and series count with 1/390 of the diode side's width, and the sizing predicts the trip current at every corner and holds it to 12 to 30 uA, and to at least 12 uA on 2.6 V.
     - The sizing's trip test (``Follow::check`` and its unit tests in ``crates/pistil/src/sizing/follow.rs``), the driver's test ``the_drawn_sense_follows_the_unit`` on both kits, the ``ce_current_limit`` row of the whole ``potentiostat_sky130`` run (17.5, 15.7 and 18.5 uA) and the limit bench at 2.6 V at each corner with ``signoff sim`` (17.4, 15.7 and 18.3 uA, doc/ota_driver.md). The re-sizing kept the 14.45/20 um unit, so the failing case of a 2 x 20 um unit did not arise. The prediction reads 25 to 33 % high, listed as ``miss:limit_trip_prediction_sky130``.
   * - R4.2
     - moderate
     - Ranked by gate area, the admitted 2 x 20 um stack draws 26,632 um2 against 23,013 um2 today, and with VB from a fixed 0.42/20 diode the ratio error over the ramp of CT grows to -1.04 to +0.76 %.
     - The mirror search ranks candidates by the footprint of their island fold, VB follows the chosen unit's VDSAT at 20 uA with 0.1 V of margin, and a ratio bench holds the ratio within 0.3 % at every corner and on 2.6 V.
     - The ``output_mirror_systematic`` and ``output_mirror_systematic_low_rail`` rows, read from ``benches/ratio.sp`` in the whole ``potentiostat_sky130`` run (worst +0.072 % and -0.040 %) and held against a second simulation by ``measure/ratio_check.py``, the footprint ranking's unit test ``the_search_ranks_by_footprint_not_gate_area`` and the cascode bias test of the sizing at every corner. The search refuses the stacks on SKY130 by the Imes output test on 2.6 V once VB follows their VDSAT.
   * - R4.3
     - moderate
     - The rings check took only a tap polygon with one rectangular hole and a capm shape inside one ring, so an island ring with two holes and the compensation array over the OTA's islands would fail it.
     - The check learns the island, treats a capacitor whose lower plate is VSS over an island as shielded, and the MimArray over an island is drawn without its own ring. The ring_gap fault removes a segment between two strip joints.
     - ``checks/rings.py`` with its island cases in ``tests/cases/rings/`` (``island*`` and ``capacitor_outside``), run on both kits by ``checks/test_rings.py``, and ``make rings`` on the built ``ota`` and ``driver`` of both kits. The ``ring_gap`` fault of ``signoff/primitives_sky130.toml`` removes the left side of each ring beside its second window and is caught with ``gap`` in the whole run.

The second review gave no severities. We assigned the R2 severities by reading each case against the plan, and marked a case serious where the shipped part would break a locked limit. R2.4 is moderate, since the locked read-out limit is judged only from 3.0 V, but the wrong reading below it is still a defect of the part.

R2.6 to R2.9 are the cases that the second review's last reader found, with their severities as that review gives them.

The second review simulated none of its cases. Each was entered after reading it against the plan, with the rule that the later step must build, and the figures in its row are those of the second review.

The R3 severities are the third review's own. R3.1 and R3.3 are covered by the least-area sizing and its comparisons, and the other three wait for the oscillator.

The R4 severities are the fourth review's own. R4.3 came with the blocks drawn in islands, and R4.1 and R4.2 with the output mirror's re-sizing.
