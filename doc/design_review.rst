Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and it was reviewed a second time by reading alone.
Each finding below gives the failing case, its severity, the fix and the test or run that covers it.
Cases found later, while the first-cut circuits were simulated, follow in their own table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica from the tuning node to vss spans 0 to 0.5 V while every signal unit sits at vcm, so body effect and gate drive differ and tracking is off by 5 to 7% at slow.
     - serious
     - Sixteen-unit replica, four in series by four in parallel, whose midpoint a servo holds at vcm.
     - ac bench at every corner (track_err_pct, and rep_unit_pct from the same operating point)
   * - R2
     - The V_cp stage's input resistor loads the five-transistor OTA, cuts the loop gain and leaves 1.5 to 8% of tracking error.
     - serious
     - Unity-gain buffer on V_cn inside lofilter_vcp; the OTA drives its compensation capacitor and one gate.
     - tune_pm bench (local loops of the buffer, the V_cp stage and the servo), ac bench
   * - R3
     - With bodies at the rails no V_cn reaches the slow end and keeps the units in triode at the fast end, and the first corners paired cold with slow.
     - serious
     - Wells near vcm, the unit sized at both ends, corners slow = ss, 4.5 V, 105 °C, low poly and fast = ff, 5.5 V, −40 °C, high poly.
     - ac and thd at every corner; the window itself is still short at fast (D1)
   * - R4
     - Small 200 kΩ units give 4 to 6% of 3σ array mismatch at the least overdrive.
     - serious
     - R_u = 100 kΩ with about 50 µm² of gate per unit, the sixteen-unit replica, mismatch runs at tt and fast.
     - tracking_mismatch row (ac bench, 20 fixed-seed samples at tt and fast)
   * - R5
     - A drawn core listed only in a configuration of kind models is never checked by DRC or LVS.
     - serious
     - The drawn core gets a configuration of kind analog of its own with one row on the core alone.
     - not built yet; the drawn core is on the pending list
   * - R6
     - No planted circuit fault reached a block that the model is fitted from.
     - serious
     - The replica fault (three units in series) fails tracking and moves the model's fitted conductance.
     - not built yet; the model and the fault are on the pending list
   * - R7
     - The THD budget added harmonics in power, although harmonics of one tone can add in phase.
     - minor
     - Budget added as amplitudes, −57.6 dB against −55 dB.
     - thd bench
   * - R8
     - Two separately synchronised fc_sel bits can show a wrong code for one cycle and enable four units.
     - minor
     - A new code is taken only after two equal synchronised samples.
     - function bench (setting change); the logic bench is not built yet
   * - R9
     - With the analog enabled from the raw pin, ready and the filter can disagree for two clocks.
     - minor
     - The analog enable comes from the synchronised en, and ready clears asynchronously with the raw pin.
     - function bench; the logic bench is not built yet
   * - R10
     - Before the servo settles, the sink could draw its current from vcm through the replica.
     - minor
     - The servo sets the sink, and vcm drives gates only.
     - startup bench (vcm_min_v and vcm_max_v of each run)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At enable the replica is off and its midpoint floats; if it sits below vcm the servo turns the sink off, the replica's junctions clamp the nodes near vcm + 1.2 V and the OTA holds V_cn down, a second stable state.
     - serious
     - While en is low lofilter_tune presets vctl to vdd and lofilter_vcp holds V_cn at vdd and V_cp at vss, so the replica starts fully on.
     - startup bench, with the midpoint started at vss and at vdd at every corner
   * - S2
     - At 4.5 V and cold, with the op-amp outputs near vdd after a ramp, the inputs sit near 3.75 and 4.5 V, the PMOS pairs are cut off and both op-amps latch at vdd.
     - serious
     - Start-up devices in lofilter_opamp take the tail current and pull the first stage while the input pair is cut off, and stay off otherwise.
     - startup bench, with the op-amp nodes started at vss and at vdd at every corner; ss at 4.5 V and −40 °C run once with make startup
   * - S3
     - A setting taken one or two clocks after enable counts as a change, and a single counter reloaded with 16 raises ready about 20 clocks after enable.
     - serious
     - A change only ever lengthens the wait: ready needs 64 clocks since enable and 16 since the last change.
     - function bench, with en and fc_sel = 01 applied before reset is released; the logic bench is not built yet
   * - S4
     - The vcm divider has about 125 kΩ of source resistance, so a large decoupling capacitor or a DC load on the pin stalls start-up or shifts vcm.
     - serious
     - The pin is specified for at most 10 pF and no DC load, with the analog enable no earlier than 12 µs after vdd is up. Since case X2 the host releases rst_n once vdd is up, and the first enable waits for the 8-clock preset.
     - startup and function benches load vcm with 10 pF
   * - S5
     - The loop cannot correct skewed NMOS and PMOS thresholds, and no run covers sf or fs, where one device loses overdrive.
     - serious
     - sf and fs at −40 °C with high poly added to the crossing runs of ac and thd.
     - crossing runs with make ac and make thd, recorded in the README

Cases found in simulation
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The slow headroom and the fast overdrive need unit W/L a factor of two apart, so no single size gives 0.3 V of overdrive at the fast swing peaks.
     - serious
     - None yet. The unit is sized to the slow limit, and its distortion at fast is high.
     - thd bench at fast, on the pending list while it misses
   * - D2
     - Near threshold the replica's chord over vcm ± 0.25 V is 7% above a unit's small-signal conductance, and tracking at fast was −4.6%.
     - serious
     - I_t halved to 2.5 µA, so the replica spans vcm ± 0.125 V.
     - ac bench at every corner
   * - D3
     - Array terminals that start at a rail forward-bias the well junctions, which pull the divider's well taps and vcm by up to 0.8 V.
     - minor
     - None yet; vcm recovers inside the start-up time.
     - startup bench (vcm_min_v and vcm_max_v)
   * - D4
     - The five-transistor OTA's gain is limited by the 5 V PMOS output resistance, and the loop reaches 41 dB at tt and 27 dB at slow, against the planned 60 dB.
     - minor
     - None yet; the finite-gain error is inside the tracking that the ac bench prints.
     - tune_pm bench (loop_dc_db), ac bench
   * - D5
     - The first supply detector compared two mirrored currents that are both missing while vdd ramps, so bias_good rose at 1.45 V of a 100 µs ramp with en up.
     - serious
     - A resistor pull-up against an NMOS on the ibias pin holds bias_good low until the host's sink is met.
     - flags bench (bias_good_vdd) at every corner it is run
   * - D6
     - At sf, 4.5 V and −40 °C the PMOS link in lofilter_bias stays off through its body effect, the ibias pin sits at −0.62 V and every mirrored current is short.
     - serious
     - An NMOS link driven by en beside the PMOS link.
     - flags bench at sf, 4.5 V, −40 °C (flags_ua and bias_good_vdd); the filter's own benches were not rerun there
   * - D7
     - The threshold reference sources and sinks its diode currents at vcm through mirrors of opposite type, so their difference pulls the 125 kΩ divider (17.6 mV in the first cut).
     - minor
     - Source leg narrowed to balance at tt. The error is 1.2 mV at tt and 6.0 mV at fs, 4.5 V, −40 °C.
     - flags bench (vcm_error_mv)

Review of the first cut and the coarse range
--------------------------------------------

The landed first cut was reviewed by reading its netlists, benches, post scripts and sign-off logs, and the plan's coarse range was reviewed against the specification and the measured first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The stability benches folded each margin into 0 to 360°, so a loop at −200° at crossover read 340° and a loop with the wrong sign at dc read about 270°, and both passed.
     - serious
     - The margin is read in (−180°, 180°] from the written loop gain, and a loop whose phase is not 0 modulo 360° where its gain peaks fails. The op-amp loops are measured with the outer loop opened for ac, and the tuning path's local loops with the tuning loop opened for ac (E1).
     - opamp_pm and tune_pm at every corner; tests/test_margin.py with a loop past −180° and a loop of the wrong sign
   * - L2
     - The startup bench judged only the gate line and vcm, so an op-amp latched at a rail passed and even lowered the supply current.
     - serious
     - The post script fails when an op-amp's output common mode ends more than 50 mV from vcm, its differential output more than 50 mV from zero, or runs of one setting end in different states or ranges.
     - startup bench at every corner; tests/test_posts.py with a latched output
   * - L3
     - The mismatch run skipped slow, where the systematic error is largest and the span I_t·R_ref smallest; seed 20 gave −3.54% there.
     - serious
     - tracking_mismatch runs at tt, slow and fast. The tuning OTA was sized for offset and the I_t mirror degenerated (C2).
     - tracking_mismatch row; make mismatch_split
   * - L4
     - The servo tail had 0.26 V against 0.33 V of saturation at slow; settling after a setting change was judged at a fixed time; two documents quoted figures that differ from their logs; with vdd up and vdd_dig down the level shifters could enable the analog; the array wells' junctions were not in the schematic.
     - minor
     - Servo pair at W/L 8 with 0.40 V of tail headroom at slow; the function bench judges each setting from where ready rises; the figures were taken again from the logs; the up level shifter is held low while vdd_dig is absent. The well junctions are still out: the kit's junction models have a 1 pΩ series resistance that leaves a resistive well tap singular (design failure note "Well junctions with the kit's parasitic diode models").
     - tune_pm and startup at every corner; function bench; flags bench (level shifter with vdd_dig absent); the junctions are on the pending list
   * - C1
     - A range change adds the same overdrive to both devices, so two ranges leave a dead band at 4.5 V and −40 °C in which the range toggles.
     - serious
     - Narrower, skewed wells (14/24 and 7/24 of vdd), three ranges (ratios 1.59 and 1.25), the narrowest range first at every enable, a ceiling flag masked during the slew from the preset, both flags holding the range, and no return within one enable to a range that has shown the ceiling (V2).
     - make window; thd at every corner and at the crossings; make range
   * - C2
     - −1.7% of systematic error and ±2.4% of spread gave −4.1% at slow; the spread came from the I_t mirror and the OTA offset.
     - serious
     - The V_cn driver became a gain stage about 0.6·vdd, so the OTA's output sits near mid-rail; 100/20 µm OTA pair with stacked loads; 0.6 V of mirror degeneration.
     - tracking_mismatch at every corner; make mismatch_split (doc/mismatch_split.rst)
   * - C3
     - Synchroniser, blanking, persistence and re-settling made a range change at start-up take up to 55 µs.
     - serious
     - Four clocks of persistence, a ceiling flag that counts before the loop settles, and the startup bench runs the logic in d_cosim so that its steps are inside the settling time.
     - startup bench at every corner
   * - C4
     - With vdd_dig, clk and en up while vdd ramps, ready rose with vdd near 2.9 V and the range logic acted on meaningless flags.
     - serious
     - The bias-good flag holds the start count, the range steps and ready; ready also needs the settled flag. The analog enable is not held by it (E3).
     - function bench post script (ready must stay low while vdd is below 90% of its final value); make function-late
   * - C5
     - After a range change ready returned after a fixed count; the narrow range left the fast PMOS on the floor.
     - minor
     - ready returns once the settled flag holds after a step; the narrowest range lifts the fast corner's overdrive.
     - startup, function and range benches

Cases found while closing the corners
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Read in (−180°, 180°], A1's differential return ratio was −31,000 at dc, because with A1's output opened the outer loop runs through A2, which has only C2 around it at dc; the V_cn buffer's local loop inside the closed tuning loop peaked near 180°.
     - minor
     - Each op-amp is judged in its own integrator with the outer loop opened for ac at the far ends of R_fb, which lofilter_biquad brings out; the tuning path's local loops are measured with the tuning loop opened for ac.
     - opamp_pm and tune_pm
   * - E2
     - An Icarus instance in d_cosim lost its inputs after the reset between the runs of one deck, and two instances crashed ngspice.
     - minor
     - The logic is built for d_cosim with Verilator.
     - startup bench (four runs in one deck)
   * - E3
     - Holding the analog enable until bias-good deadlocks, because the bias-good flag needs the enabled bias.
     - serious
     - The analog enable follows the synchronised en; bias-good holds the count, the range steps and ready.
     - function and startup benches
   * - E4
     - THD follows the inverse square of the weaker device's overdrive; −55 dB needs about 0.5 V, not the 0.4 V of the plan's budget, and two ranges left the fast corner at 0.44 V (−52.6 dB).
     - serious
     - A third, narrowest range of ratio 1.25; the narrowest range first at every enable.
     - thd at every corner and at the crossings
   * - E5
     - With low and typical poly in the window, no two-range design keeps a 0.40 V floor with 50 mV of margin.
     - minor
     - Floor at 0.35 V.
     - make window
   * - E6
     - The flag comparators' hysteresis left gmin stepping without a solution, and the transient operating point that ngspice fell back on ended at V_cn = 0.08 V.
     - serious
     - 1 TΩ shunts on every node for the operating point, and the small-signal and THD posts fail a run whose operating point fell back on a transient.
     - every static bench's post script
   * - E7
     - Both flag comparators latched through their hysteresis, which stopped gmin stepping at fast, and the ceiling's release point below its trip kept a flag set by the preset in a range that settles between the two.
     - serious
     - Both references are held at their trip side; the logic's four-clock persistence and its one-way range search stand in for the hysteresis.
     - static benches at every corner; design failure note "Flag hysteresis and the operating point"
   * - E8
     - At slow and at sf, 4.5 V, −40 °C, from the op-amps-at-vdd trapped state with all four units on, the array terminals forward-bias the PMOS well junctions, vcm rises to 3.3 V and both op-amps stay latched.
     - serious
     - vcm has a divider of its own in lofilter_vcm, so well current lifts only the wells; design failure note "Op-amps latched through the well junctions at slow".
     - startup bench at slow (four trapped states); startup run at sf, 4.5 V, −40 °C, high poly
   * - E9
     - In the function bench at every corner the first enable after the supply ramp rested with V_cn at 0.08 V and the replica off, and ready rose only after the watchdog restarted the analog, 121 µs after the enable.
     - serious
     - The preset of vctl took 25 µs through the gain stage's 400 kΩ feedback node, and vdd was up only 11.5 µs before the analog enable. lofilter_vcp presets vctl from a divider of its own at a tenth of that resistance (2.5 µs; a twentieth since case X2), switched off when enabled; the watchdog stays for a supply that arrives while en is high. Design failure note "Tuning loop started with vctl low after the supply ramp".
     - function bench at every corner (ready rose at 88.5 µs at tt); make function-late
   * - E10
     - At fast with mismatch (8 of 20 samples) and at three crossings, the ac bench's operating point was not the settled loop: Newton from ngspice's zero start either failed gmin and source stepping, and the 10 µs transient that ngspice falls back on ended with V_cn low, or converged directly on a second equilibrium with V_cn at 0.06 V, the replica off, its top at 4.49 V and the wells lifted 0.33 V. With en high from the start there is no preset to choose the basin, as there is in the circuit.
     - serious
     - Every static bench starts each range's and each column setting's operating point from a 60 µs start-up transient with en low for its first 10 µs, whose last point sets a nodeset on every node through parameters; a separate vcm divider and a clamp on the replica top did not remove the second equilibrium, and the separate divider made the plain operating point of thd, noise and the margin benches fall back at tt. Design failure note "The static benches' operating point at fast with mismatch".
     - every static bench at tt, slow and fast, tracking_mismatch in all 20 samples; the ac crossings

Review of the changed plan
--------------------------

The changed plan (three ranges, the narrowest first, the masked ceiling, bias-good holding the count and not the analog enable, the gain stage in the tuning loop) was reviewed by a reviewer who saw only the specification and the changed plan, and who worked the cases by hand from the unit sweep table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At 4.5 V and −40 °C the ceiling caps the PMOS at about 0.60 V of overdrive, so no range gives 0.55 V with the comparators' spread: ss with low poly lands in the wide range at 0.435 V, and the narrowest range reaches only 0.533 to 0.546 V at fs and sf.
     - serious
     - None in this design. A usable ceiling nearer vdd, comparators with about ±20 mV of spread and range steps of 1.1 or less would be needed.
     - thd at the crossings; the misses are on the pending list with their figures
   * - V2
     - With a ceiling comparator 70 mV low and the floor near nominal, sf at 4.5 V, −40 °C and low poly toggles between narrow and wide every 25 to 40 µs.
     - serious
     - A range that has shown the ceiling is not entered again until the next enable.
     - lofilter_ctrl; make range
   * - V3
     - A part enabled hot keeps its wide range when cooled; at ff, 4.5 V, −40 °C, low poly THD read −53.9 dB.
     - serious
     - Room flags; the logic steps narrower once ready.
     - thd_cooled row of lofilter_crossings.toml; `make range`
   * - V4
     - With en high while vdd ramps, the loop can settle and the logic step before vdd is up; on a fast ramp the OTA winds up and ready could rise while V_cn still sits at vdd.
     - serious
     - The range logic stays in reset until bias-good, and ready needs the settled flag on every path. The OTA output is not clamped against windup.
     - make function-late
   * - V5
     - The start-up budget at slow leaves out the OTA's windup while V_cn is held at vdd in ranges that are too narrow, up to about 59 µs by hand.
     - serious
     - None yet; the startup bench at slow measures it with the logic in the loop.
     - startup bench at slow
   * - V6
     - −57 dB and −70 dB added as amplitudes give −55.25 dB, not −55.6 dB.
     - minor
     - The datasheet gives the measured THD at each corner instead of the budget line.
     - thd bench
   * - V7
     - The resistor-unit text still described two fingers and a 0.3 V well reverse bias.
     - minor
     - The datasheet describes the three fingers and the 14/24 and 7/24 wells.
     - README

Cases found while drawing the core
----------------------------------

The core was drawn as the plan places it: the eight arrays and the replica common-centroid in one NMOS block over deep n-well and one PMOS block, a dummy ring, and gate lines per column and finger.
No case changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Vias painted at their cut size were dropped from the GDS with "problems occurred", while Magic's DRC of the drawing found nothing, so every gate and terminal would have been open.
     - serious
     - Each contact is painted at its cut plus Magic's border, and `make layout` fails on any problem reported while writing the GDS.
     - make layout; lvs of lofilter_rcore.toml
   * - K2
     - With well taps only around each block, 48 places broke LU.2.1 and 192 broke LU.3, because a row of fourteen fingers spans 195 µm.
     - serious
     - A tap column between every two places, joined to the frame.
     - drc of lofilter_rcore.toml (Magic's full rules)
   * - K3
     - The benches that read an array finger's g_ds or threshold by its schematic name were voided on the extracted core, whose devices are numbered afresh.
     - serious
     - benches/core_devices.py maps each finger to its extracted device by gate and ends, and the benches probe through the map.
     - ac, noise and startup benches in lofilter.toml
   * - K4
     - The core bench took vcm and the wells from lofilter_vcm, which has no layout, so array_ratio was judged as a schematic figure.
     - minor
     - The bench drives vcm and the wells at the divider ratios of lofilter_vcm from its own sources at the core's ports.
     - array_ratio row
   * - K5
     - The schematic's estimated wire loads on the gate lines (80 fF each) and on the summing nodes stood for wiring that the extraction now gives.
     - minor
     - Only the wiring outside the core keeps an estimate, about 50 µm to each gate line and 150 µm on each summing node.
     - every bench of lofilter.toml

The drawn core is 213.3 × 135.3 µm (28,853 µm²), and its extraction holds 6,968 fF of wiring capacitance, most of it in the wells and rings (`signoff run signoff/lofilter_rcore.toml`, commit ee7bdad).
Each array end carries 88 to 101 fF and each column gate line 76 to 78 fF.
On the extracted core array_ratio is −1.21% at tt, −1.39% at slow and −0.99% at fast, within 0.01% of the same bench on the schematic, and its worst point is at the floor end of the window, where the replica's chord over vcm ± 0.125 V and a unit's small-signal conductance differ most.
The table compares tracking and THD of the CI run of commit ee7bdad, extracted core, with the same decks on the schematic core (`signoff sim` with `--schematic`, no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tracking, schematic
     - Tracking, extracted
     - THD, schematic
     - THD, extracted
   * - tt
     - −0.04 to +0.32%
     - −0.003 to +0.36%
     - −68.3 dB
     - −68.1 dB
   * - slow
     - −0.27 to +0.40%
     - −0.23 to +0.45%
     - −63.6 dB
     - −63.5 dB
   * - fast
     - −0.17 to +0.12%
     - −0.15 to +0.15%
     - −57.6 dB
     - −57.5 dB

Review of the drawn core
------------------------

The landed design with its drawn core, coarse range, flags and control logic was reviewed by reading it against the specification, with the window comparators, the window and lofilter_bias simulated alone under the kit's mismatch models (40 fixed-seed samples each) and the slow start-up waveforms of a sign-off run read.
The limits then gained the cold corner (ss, 4.5 V, −40 °C, high poly and MIM) for every row, and startup_mismatch, a normal enable through the logic judged across 10 mismatch samples at tt, slow and cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each settled-window edge spread with σ ≈ 9 to 11 mV against a half-window of 11 to 15 mV, so with rep_top at ref_top settled never rose in 5 of 40 samples at tt, 9 at slow and 7 at cold, and ready never rose.
     - serious
     - A window comparator of its own (40/4 µm pair, 4/8 µm loads), 20/10 µm followers and 8/16 µm sinks; each edge now spreads by 2.4 to 3.1 mV and keeps at least 4.7σ from rep_top = ref_top at tt, slow, fast, cold and cold with low poly.
     - `make flags` (mismatch run, 40 samples a corner); startup_mismatch row (enable bench)
   * - F2
     - bias-good tripped at 4.415 V at cold, 4.433 ± 0.043 V across mismatch, and 4 to 5 of 40 samples stayed low at 4.5 V. One low clock of bias-good while running resets the range and the start count under a running loop.
     - serious
     - The detector leg runs near zero tempco and starved reads the bias mirror's own current; the trip at cold is 4.267 ± 0.024 V (9.6σ under 4.5 V) and 4.090 V with the bias 10% low, and 11.6σ over the 3.70 V at which the loop still tunes at slow. In lofilter_ctrl a clock without bias-good freezes the search, and the fourth in a row is one clean restart from the narrowest range with a full preset.
     - `make flags`; startup_mismatch row at cold; logic_bench row (sequences late_bias, bias_losses, dips_after_steps and restarts_midway)
   * - F3
     - The ceiling margin shrinks by about half of any drop in vdd, so a slow supply ramp with en high can fix a range found before vdd is up.
     - serious in behaviour
     - lofilter_ctrl searches once more from the narrowest range at the 1024th clock of bias-good after the enable if the range is not then the narrowest, and the datasheet allows en high during a ramp that ends within 1 ms of the bias-good trip. In the 1 ms ramp at tt the logic preset once more when bias-good came at 835.5 µs, stepped wider while vdd rose, was restarted by the watchdog at 921.5 and 1000.5 µs, and ended in the narrowest range with ready at 1076.5 µs.
     - logic_bench row (sequences slow_ramp and ramp_restarts); `make function-ramp` at tt and at sf, 5.5 V, −40 °C
   * - F4
     - Start-up at slow took 42.9 to 43.9 µs against the 40 µs budget, because the tuning OTA wound up while V_cn was pinned in the two ranges that were too narrow. The startup post judged settling against each run's own last value, so a loop pinned in a range too narrow passed it. The watchdog restarts in silence, and rst_n is released without a synchroniser.
     - minor
     - An anti-windup clamp in lofilter_vcp holds vctl at the edge of the driver's saturation while V_cn is pinned; start-up at slow is 30.9 to 32.0 µs, and 31.3 to 32.9 µs across 10 mismatch samples. The startup and enable posts fail a run whose final conductance times R_ref is more than 4% from 1. The watchdog's fourth expiry without ready holds the analog disabled and raises the new fault pin until en falls, and rst_n is released through two flops.
     - startup and startup_mismatch rows; pytest cases of both posts; logic_bench row (sequences never_settles, both_due_halt and reset_phases); logic_reset row

Cases found while closing the cold corner
-----------------------------------------

No case changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At cold 3 of 20 mismatch samples of the ac bench gave no operating point. The seeding transient raised en 10 µs after a start from zero, but the 1/0.5 µm PMOS that presets vctl charged its 59 pF at only about 15 µA at ss and −40 °C, so V_cn started near vss and the loop was still slewing when the transient ended. A normal enable 12 µs after the supply settled in 24.3 µs at cold for the same reason.
     - serious
     - The preset switch is 4/0.5 µm, so that the divider's own time constant of about 3.6 µs sets the preset; all 20 samples then solve, and the enable bench at cold settles in 16.7 µs. Since case X2 the switch is 8/0.5 µm and the divider's time constant about 1.4 µs.
     - tracking_mismatch row at cold; startup_mismatch row at cold
   * - G2
     - A first anti-windup clamp without a current limit pulled vctl down by 0.9 V within 1.5 µs of the enable, and the loop fell into the equilibrium with the replica off.
     - serious
     - The clamp's sink is limited to 2 µA, twice what the OTA sources.
     - startup and enable benches at every corner
   * - G3
     - The window comparator's first second stage (8/8 µm) took 2.6 µs to drop settled, and at 2/2 µm the enable surge through the large pair pulsed settled and the ceiling flag at slow.
     - minor
     - Second stage 4/4 µm; settled responds in 0.6 to 1.1 µs, and the mask run keeps both flags under 10 µV.
     - `make flags` (nominal mask run at six corners)

Case V5 of the changed plan, the OTA's windup while V_cn is held at vdd, is mended by the clamp of F4.
The cold mismatch run of the ac bench and the enable bench across mismatch are the sign-off rows tracking_mismatch and startup_mismatch, whose figures are in the results table of the README.

Cases found while building the control logic
--------------------------------------------

No case changed the plan.
The fault pin is the plan's own choice of showing a start that never settles on a pin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The step narrower could never be taken. Every range wider than the narrowest is reached by a step wider, which bars the range it leaves until a restart, and a restart returns the range to the narrowest.
     - minor
     - The step narrower is removed, and the floor flag only holds the range while both flags are set. The logic bench counts no failure against the logic before and after the change.
     - logic_bench row; `make range`
   * - H2
     - In the 1 ms ramp at sf, 5.5 V, −40 °C, the analog was enabled from 24.5 µs to wait for bias-good, so vctl was never preset, and the loop rested in the equilibrium with the replica off (V_cn at 0.50 V at 820 µs). Both I_t legs starved alike, the window reported settled from 760.8 µs with the floor flag set, and ready rose at 848.5 µs until the rising supply moved the two tops apart.
     - serious
     - The loop counts as settled only with the floor flag clear, so this equilibrium never gives ready and the watchdog restarts it, and bias-good more than 16 clocks after the enable brings one more preset before the run. The same run now presets at 783.5 µs and raises ready at 1069.5 µs in the narrowest range.
     - logic_bench row (sequences replica_off_settle and late_bias); `make function-ramp`
   * - H3
     - While vdd rose at 5.5 V/ms the loop tracked with rep_top about 17.6 mV over ref_top, at the edge of the settled window, so the watchdog restarted it three times before vdd was up. With every restart counted, one more would have halted the part on a legal ramp.
     - serious
     - Restarts count towards halt only from the edge of the second search on, 1024 clocks of bias-good after the enable.
     - logic_bench row (sequences never_settles and restarts_midway); `make function-ramp` at sf
   * - H4
     - The reset synchroniser and the edge from off to bias delay the analog enable by two clocks after a reset, so start-up at slow takes 33.8 to 34.0 µs, up from 31.8 to 32.0 µs.
     - minor
     - None needed; it stays under the 40 µs of the start-up budget.
     - startup row at slow

Cases found at the crossings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - tt and ss, 4.5 V, 105 °C, high poly: the ceiling, 0.33 V under vdd, forced the wide range, and THD read −52.2 and −54.1 dB.
     - serious
     - Ceiling at vdd/30 from a divider; narrow range, −59.1 and −60.7 dB.
     - thd_hot rows of lofilter_crossings.toml
   * - X2
     - en 1 µs after vdd, rst_n released with vdd: the analog was enabled before vctl's preset, and start-up took 75 µs at tt.
     - serious
     - Reset clears the preset count, and the preset divider is twice as fast.
     - startup_early and startup_held rows

Review of the ceiling at vdd/30
-------------------------------

The changed plan was reviewed by reading alone, with the specification and the plan with the ceiling at vdd/30 from a res_high_po divider.
Each finding was then run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With V_cn settled just under the trip, about 0.13 V under vdd at 105 °C, the V_cn driver and V_cp stage could lose the loop's 60 dB of gain and their phase margin.
     - serious if shown
     - None needed. At ss, 3.95 V, 105 °C, low poly, V_cn settles 0.139 V under vdd: loop gain 67.1 dB, margins 79.5° (loop) and 80.0° or more (local), tracking −0.30 to +0.39%. At tt, 4.5 V, 105 °C, typical poly (0.19 V): 66.8 dB, 81.2°, −0.24 to +0.18%.
     - `benches/run.py ac` and `tune_pm` at both, circuit of commit cc6e7c7; flags_tune of `make flags` (replica within 0.09% down to 0.026 V of headroom at slow)
   * - Y2
     - At ss, 4.5 V, 105 °C, high poly the narrow range keeps 78 mV from the trip, and comparator offset or array mismatch could send a part to the wide range at −54.1 dB.
     - serious if shown
     - None needed. The ceiling trip spreads by 7 to 8 mV (1σ), and all ten mismatch samples settled in the narrow range at −60.9 to −60.6 dB.
     - thd_hot_mismatch row of lofilter_crossings.toml; `make flags`
   * - Y3
     - A search from the narrowest range at slow would pin V_cn at vdd with the replica too resistive, never settle, and so never step wider.
     - none
     - None needed. The ceiling is masked only while the replica is more conductive than R_ref, and the logic steps wider on the ceiling flag without the settled flag.
     - startup row at slow, where the logic steps from the narrowest range to the wide one

Review of the room flags
------------------------

The plan with the room flags and the narrower step was reviewed by reading alone, with the specification and the changed plan.
Each finding was then run or answered from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - At sf and fs, 4.5 V, a part cooling in the wide range can reach the floor trip before its room flag, and the floor blocks the narrower step.
     - serious if shown
     - None needed. Under the floor the loop counts as unsettled, so the watchdog starts the search again from the narrowest range after 48 clocks, which ends in the range of a fresh enable. At sf and fs, −40 °C the wide range has both flags set and ends in the narrowest range.
     - `make window`, which follows a floor trip to a new search; thd_cooled, whose cold start-up does the same
   * - Z2
     - The loop can settle just over the ceiling trip, so ready rises before the ceiling has persisted, and a block armed only until ready lets the range toggle about every 44 µs.
     - serious
     - A wider step within 64 clocks of a narrower one arms the block, whatever ready does.
     - logic bench (bounce sequences, with the loop settling before the ceiling persists)
   * - Z3
     - With r up to 1.67 and comparator offsets of about 8 mV, the 70 mV that a narrower step keeps from the ceiling covers only about 3σ, and a part held at one temperature would bounce every 65 ms.
     - minor
     - The block is 1,048,576 clocks (1.05 s), so a part past the margin bounces at most once a second. The margin at the trip, with the ratio that `make window` reads at each corner, is 51 mV at least (ss, 4.5 V, −40 °C, low poly, where the narrow range sits 85 mV over its room level), against 8 to 10 mV (1σ) for the room trips and 6 to 8 mV for the ceiling.
     - `make window` (room margins); spread of the room trips in `make flags`
   * - Z4
     - The two strings balance only while the NMOS and PMOS diodes match, so vcm does carry a DC load at sf and fs.
     - minor
     - None needed. vcm − vdd/2 moves by at most 4 mV against the circuit without the strings (sf and fs, 4.5 V, −40 °C).
     - flags bench at six corners (vcm − vdd/2)
   * - Z5
     - At ff, 4.5 V, −40 °C, a part cooled in the narrow range may not reach the narrowest range.
     - none
     - None needed. The narrow range there sits 45 mV under its room level, and the cooled part ends in the narrowest range at −67.9 dB.
     - `make window`; thd_cooled at ff_cold_low

Review of the preset after reset
--------------------------------

The plan with the preset count cleared at reset and the faster preset divider was reviewed by reading alone, with the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the logic powered and rst_n high, vdd switched off for 100 µs: the count runs out with vdd absent, and en 1 µs after vdd returns enables the analog about 3.5 µs after vdd, as before the change.
     - serious
     - Host rule: rst_n goes low while vdd is absent and is released once vdd is up. The logic cannot see vdd while the analog is disabled, because bias-good is held low then.
     - README, section Ports
   * - W2
     - rst_n released before vdd with en high: a vdd that arrives within 16 clocks of the analog enable starts the loop without a preset, and so does a vdd dropout of 10 to 20 µs with en and rst_n high.
     - serious
     - The same host rule; the README states that a supply rising that fast after the count is not covered.
     - README, section Ports; late-supply and ramp benches for slower ramps
   * - W3
     - The plan says both that the logic holds the analog enable low until bias-good and that it enables the analog and waits for bias-good.
     - minor
     - None in the design. The logic enables the analog in its bias mode and waits there for bias-good, which needs the analog enabled, as the README's section Control logic states.
     - logic bench (late_bias, slow_ramp)
   * - W4
     - ready could rise 64 clocks after en although a watchdog restart has not settled yet.
     - none
     - None needed. Every restart leaves the run mode, which reloads the settling count with 64 clocks, and ready needs it at zero.
     - logic bench (never_settles, restarts_midway)
