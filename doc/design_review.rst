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
     - The pin is specified for at most 10 pF and no DC load, with the analog enable no earlier than 12 µs after vdd is up.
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
