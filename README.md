# lofilter

lofilter is a tunable, fully differential MOSFET-C low-pass filter for the anti-alias stage ahead of the ADC of a wearable bio-impedance and respiration chip on SKY130.
It is a second-order Butterworth biquad of two integrators, and its cutoff is k/(2π·R_ref·C) for k = 1 to 4 (50, 100, 150 and 200 kHz).
Its resistors are the two-transistor linear bilateral CMOS resistor: an nfet_g5v0d10v5 and a pfet_g5v0d10v5 in parallel, the PMOS sized by the KP ratio so that the square-law terms cancel, with gates driven mirror-symmetric about the signal common mode (V_cp = 2·V_cm − V_cn).
A replica of sixteen such units is servoed to a res_high_po reference resistor, so that the cutoff follows the on-chip RC product without trim.

```
            ibias   en  unit_en[3:1]                    clk rst_n en fc_sel[1:0]
              |      |      |                                  |
         +----+------+------+-----------------------+   +------+--------+
         | lofilter_bias   level shifters            |<--| lofilter_ctrl |--> ready
         | lofilter_vcm --> vcm, vwell_p, vwell_n    |   +---------------+
         | lofilter_tune: I_t into R_ref and replica |
         |   OTA --> vctl --> lofilter_vcp --> V_cn, V_cp
         | lofilter_gate_switch x4 --> vcn_k, vcp_k  |
         +-------------------+-----------------------+
                             |
  vin_p/n --R_in--+--[A1]--+--R_2--[A2]--+--> vout_p/n
                  |  C1,R_Q|        C2   |
                  +----------R_fb (crossed)----+
              (R_in, R_Q, R_2, R_fb: lofilter_rcore arrays of four units, k enabled)
```

## Results

Every figure below comes from `signoff run signoff/lofilter.toml`, as `make check` runs it, on commit 21db755 (the circuit and logic of the current head).
The resistor core is simulated from its extracted layout (Magic, capacitance only) in every row, and every other block from its schematic, with estimated wire capacitance on the nets outside the core.
signoff prints these rows as met on the schematic, because the blocks around the core have no layout.
Each cell gives the worst value of its row at that corner, or its range where a row prints several values.
Corners are tt (5.0 V, 27 °C), slow (ss, 4.5 V, 105 °C, low poly and MIM), fast (ff, 5.5 V, −40 °C, high poly and MIM) and cold (ss, 4.5 V, −40 °C, high poly and MIM).
The logic reaches the narrowest range at tt, fast and cold and the wide range at slow, and the static benches use the same ranges.

| row | limit | tt | slow | fast | cold | status |
|---|---|---|---|---|---|---|
| tracking, k = 1 to 4 | ±4% | −0.003 to +0.36% | −0.23 to +0.45% | −0.15 to +0.15% | −0.22 to +0.10% | met |
| tracking, 20 mismatch samples | ±4% | −0.79 to +1.08% | −1.27 to +1.01% | −1.58 to +1.10% | −1.39 to +0.96% | met |
| THD, 1 Vpp, 10 kHz, k = 2 | ≤ −55 dB | −68.1 dB | −63.5 dB | −57.5 dB | −62.5 dB | met |
| THD, stretch | ≤ −65 dB | −68.1 dB | −63.5 dB | −57.5 dB | −62.5 dB | met at tt only |
| output noise, 1 to 100 kHz, k = 2 (estimate from .noise) | ≤ 80 µVrms | 28.9 µVrms | 31.5 µVrms | 25.8 µVrms | 26.2 µVrms | met |
| op-amp phase margin, differential | ≥ 55° | 88.7° | 73.8° | 95.8° | 98.2° | met |
| op-amp phase margin, common mode | ≥ 55° | 73.6° | 67.0° | 80.9° | 79.4° | met |
| tuning loop phase margin, V_cp stage included | ≥ 45° | 80.7° | 80.5° | 69.9° | 75.6° | met |
| local loops: V_cn driver, V_cp stage, servo | ≥ 45° | 79.8° | 79.6° | 78.1° | 78.5° | met |
| start-up to 1% of the unit conductance, logic in the loop | ≤ 50 µs | 15.6 to 23.1 µs | 38.8 to 39.0 µs | 20.7 to 22.5 µs | 18.7 to 20.2 µs | met |
| start-up after a normal enable, 10 mismatch samples | ≤ 50 µs | 9.7 to 14.4 µs | 32.0 to 33.9 µs | | 13.9 to 14.9 µs | met |
| supply current, all units on | ≤ 1.2 mA | 0.981 mA | | | | met |
| function, gain error with the logic in the loop | ±0.5 dB | 0.001 to 0.053 dB | 0.011 to 0.099 dB | −0.005 to 0.064 dB | 0.005 to 0.034 dB | met |
| drawn core: each array against k times the replica, across the window (lofilter_rcore.toml) | ±4% | −1.21% | −1.39% | −0.99% | | met |
| model against transistors | ±3 dB | | | | | not built yet |
| logic bench failures and unknown outputs after reset (Icarus, no corner) | 0 | 0 and 0 | | | | met |
| flow violations, and worst setup or hold slack at the flow's slow and fast corners | 0, ≥ 0 ns | 0, +0.178 ns | | | | met |

`signoff run signoff/lofilter.toml` took 1481 s for its spec check and 179 s for the planted faults, and ended SIGNOFF OPEN, `signoff run signoff/lofilter_rcore.toml` passed DRC, LVS, extraction, array_ratio and its layout fault and ended SIGNOFF PASS, and `signoff run signoff/lofilter_crossings.toml` took 590 s for its spec check on the same circuit, with every row met.
lofilter_crossings.toml judges THD at tt and ss, 4.5 V, 105 °C, high poly and MIM, where the tuning loop needs the least gate drive: −59.09 dB at tt and −60.68 dB at ss, and −60.87 to −59.00 dB across ten mismatch samples at each, every run in the narrow range.
It also judges THD at ff, −40 °C, 4.5 and 5.5 V, with low and with high poly, in a part enabled at 4.5 V and 105 °C and moved there without a new enable (thd_cooled), where the wide range of the hot enable must give way to a narrower one: −67.86 dB at 4.5 V and −68.89 dB at 5.5 V with low poly, both moved from the wide range to the narrowest, and −56.91 and −57.48 dB with high poly, which the hot enable already leaves in the narrowest range (design failure note "THD after a move from the range chosen hot").
Its start-up rows take the enable bench with en 1 µs after vdd is up and with en high while vdd comes up, rst_n released as vdd reaches its value (design failure note "Start-up with en soon after vdd").
The drawn core's own limits have no cold corner.
The only item that failed in lofilter.toml, model_agreement, stands on the pending list, and all three planted faults (the Miller capacitors at a quarter of their area, a replica of three units in series, drawn as well as typed, and the unit_en thermometer off by one, which the logic bench caught with 46552 failures) were caught.
The logic bench ran 1108333 cycles, most of them in the wait after a bounce of the range search.
The start-up rows move with the preset: the startup bench releases rst_n at 0.2 µs and raises en at 1 µs, so its first enable now waits for the 8-clock preset, about 5 µs more than before at slow, while the enable bench, which raises en 12 µs after vdd, starts from a preset that the faster divider has completed and settles sooner.
The tracking mismatch samples differ from those of earlier runs, because the room comparators added devices and each device takes its own draw, and so do the samples of the extracted core against the schematic's, because the extraction numbers the devices afresh.

The extraction moves tracking and THD little.
The table compares the extracted rows above with the same decks on the schematic core (`signoff sim signoff/lofilter.toml ac` and `thd` with `--schematic`, no mismatch), run before the clean-clone run of commit 59303ee, whose extracted figures are those of the run above to the digits shown.

| corner | tracking, schematic | tracking, extracted | THD, schematic | THD, extracted |
|---|---|---|---|---|
| tt | −0.04 to +0.32% | −0.003 to +0.36% | −68.3 dB | −68.1 dB |
| slow | −0.27 to +0.40% | −0.23 to +0.45% | −63.6 dB | −63.5 dB |
| fast | −0.17 to +0.12% | −0.15 to +0.15% | −57.6 dB | −57.5 dB |

The crossings that the corners leave out were run outside CI with `make crossings` on the extracted core of commit 2b87288 (seven ngspice runs at once, 53 minutes).
Each bench takes the range that a fresh enable reaches there: ac and thd from their seeding start-up, and start-up from the logic in the loop, whose column is the settling of the four trapped states.
The start-up column predates the preset after reset: with the logic and preset divider of commit 21db755 the startup bench at tt, 5.0 V, 27 °C, low poly, the slowest crossing, reads 27.40 to 43.78 µs and at slow 24.48 to 39.00 µs (`benches/run.py startup` with that logic).
The last two columns come from thd_cooled, which finds the range of a fresh enable at 4.5 V and 105 °C, starts the loop in it at the crossing and follows the room, ceiling and floor flags as the logic does, and measures THD in the range where that ends.
Where the benches ended in different ranges, the table names both. Each of those crossings keeps its range under 60 mV from the ceiling trip (benches/window.sp run there on the same circuit), so the comparator's offset and the transient decide.
At tt, 4.5 V, 105 °C and typical poly one start-up state ended in the wide range, where the thd bench with the wide range forced reads −56.37 dB (a copy of the deck without the range search, same commit).

| crossing | range | tracking, k = 1 to 4 | THD | start-up | range after a move from 4.5 V, 105 °C | THD after the move |
|---|---|---|---|---|---|---|
| tt, 4.5 V, −40 °C, low poly | narrow, narrowest | +0.01 to +0.43% | −71.47 dB | 15.3 to 16.9 µs | wide to narrow | −64.03 dB |
| tt, 4.5 V, −40 °C, high poly | narrowest | −0.29 to +0.02% | −59.40 dB | 13.2 to 15.2 µs | narrow to narrowest | −59.40 dB |
| tt, 4.5 V, 105 °C, low poly | wide | −0.32 to +0.34% | −61.49 dB | 32.8 to 32.9 µs | wide | −61.49 dB |
| tt, 4.5 V, 105 °C, high poly | narrow | −0.40 to −0.04% | −59.09 dB | 23.3 to 28.4 µs | narrow | −59.09 dB |
| tt, 5.5 V, −40 °C, low poly | narrowest | +0.19 to +0.60% | −72.89 dB | 15.5 to 17.0 µs | wide to narrowest | −72.89 dB |
| tt, 5.5 V, −40 °C, high poly | narrowest | −0.14 to +0.16% | −60.05 dB | 15.9 to 17.3 µs | narrow to narrowest | −60.05 dB |
| tt, 5.5 V, 105 °C, low poly | narrow | +0.02 to +0.51% | −69.34 dB | 25.3 to 34.4 µs | wide to narrow | −69.34 dB |
| tt, 5.5 V, 105 °C, high poly | narrowest | −0.14 to +0.17% | −64.95 dB | 23.3 to 24.9 µs | narrow to narrowest | −64.95 dB |
| ss, 4.5 V, −40 °C, low poly | narrow | −0.10 to +0.38% | −66.39 dB | 18.4 to 26.1 µs | wide to narrow | −66.39 dB |
| ss, 4.5 V, −40 °C, high poly | narrowest | −0.22 to +0.10% | −62.50 dB | 13.9 to 15.6 µs | narrow to narrowest | −62.50 dB |
| ss, 4.5 V, 105 °C, low poly | wide | −0.23 to +0.45% | −63.54 dB | 33.8 to 34.0 µs | wide | −63.54 dB |
| ss, 4.5 V, 105 °C, high poly | narrow | −0.33 to +0.04% | −60.68 dB | 21.4 to 23.2 µs | narrow | −60.68 dB |
| ss, 5.5 V, −40 °C, low poly | narrowest | +0.18 to +0.60% | −79.43 dB | 15.4 to 18.2 µs | wide to narrowest | −79.43 dB |
| ss, 5.5 V, −40 °C, high poly | narrowest | −0.10 to +0.21% | −63.32 dB | 17.4 to 18.3 µs | narrow to narrowest | −63.32 dB |
| ss, 5.5 V, 105 °C, low poly | narrow | −0.00 to +0.50% | −71.28 dB | 25.0 to 29.6 µs | wide | −64.12 dB |
| ss, 5.5 V, 105 °C, high poly | narrowest | −0.15 to +0.17% | −67.58 dB | 22.2 to 26.0 µs | narrow to narrowest | −67.58 dB |
| ff, 4.5 V, −40 °C, low poly | narrowest | +0.03 to +0.43% | −67.86 dB | 13.1 to 14.7 µs | wide to narrowest | −67.86 dB |
| ff, 4.5 V, −40 °C, high poly | narrowest | −0.33 to −0.03% | −56.91 dB | 12.3 to 14.9 µs | narrowest | −56.91 dB |
| ff, 4.5 V, 105 °C, low poly | wide | −0.40 to +0.23% | −59.70 dB | 31.2 to 31.3 µs | wide | −59.70 dB |
| ff, 4.5 V, 105 °C, high poly | narrow, narrowest | −0.27 to +0.04% | −62.10 dB | 12.2 to 22.0 µs | narrowest | −62.10 dB |
| ff, 5.5 V, −40 °C, low poly | narrowest | +0.24 to +0.64% | −68.89 dB | 14.6 to 15.8 µs | wide to narrowest | −68.89 dB |
| ff, 5.5 V, −40 °C, high poly | narrowest | −0.15 to +0.15% | −57.48 dB | 15.8 to 17.7 µs | narrowest | −57.48 dB |
| ff, 5.5 V, 105 °C, low poly | narrow, narrowest | +0.08 to +0.48% | −73.21 dB | 15.9 to 27.4 µs | wide to narrow | −67.69 dB |
| ff, 5.5 V, 105 °C, high poly | narrowest | −0.17 to +0.13% | −62.81 dB | 22.7 to 23.4 µs | narrowest | −62.81 dB |
| sf, 4.5 V, −40 °C, high poly | narrowest | −0.29 to +0.02% | −59.21 dB | 13.3 to 14.7 µs | narrow to narrowest | −59.21 dB |
| sf, 5.5 V, −40 °C, high poly | narrowest | −0.16 to +0.14% | −59.90 dB | 14.9 to 16.1 µs | narrow to narrowest | −59.90 dB |
| fs, 4.5 V, −40 °C, high poly | narrowest | −0.28 to +0.02% | −59.33 dB | 13.7 to 15.6 µs | narrow to narrowest | −59.33 dB |
| fs, 5.5 V, −40 °C, high poly | narrowest | −0.13 to +0.17% | −59.93 dB | 17.2 to 18.7 µs | narrow to narrowest | −59.93 dB |
| tt, 5.0 V, 27 °C, low poly | narrow | +0.03 to +0.52% | −67.53 dB | 22.6 to 38.8 µs | wide to narrow | −67.53 dB |
| tt, 5.0 V, 27 °C, high poly | narrowest | −0.13 to +0.19% | −62.95 dB | 16.1 to 18.6 µs | narrow to narrowest | −62.95 dB |
| tt, 4.5 V, 105 °C, typical poly | wide, narrow | −0.24 to +0.18% | −63.29 dB | 21.6 to 30.5 µs | narrow | −63.29 dB |
| ss, 4.5 V, 105 °C, typical poly | wide | −0.48 to +0.09% | −58.30 dB | 32.7 to 32.8 µs | wide | −58.30 dB |
| ff, 4.5 V, 105 °C, typical poly | narrow | −0.28 to +0.12% | −61.78 dB | 22.5 to 29.3 µs | narrow | −61.78 dB |

THD meets −55 dB at every corner and crossing that was run, with the narrowest range lifting the cold corners' weaker device to about 0.55 V of overdrive.
Three problems of the corners were mended in the last changes.
With en high and no preset, the enabled circuit has a second DC equilibrium with the replica off and V_cn near vss, which Newton found, or failed near, at some mismatch samples at fast and at three crossings; the static benches now start each operating point from a start-up transient whose last point sets a nodeset on every node (design failure note "The static benches' operating point at fast with mismatch").
The op-amp latch from the trapped state with both op-amps at vdd and all four units on, at slow and at sf, 4.5 V, −40 °C, is gone: vcm has a divider of its own, so the array well junctions lift only the wells (design failure note "Op-amps latched through the well junctions at slow").
After a supply ramp the loop no longer starts with vctl low, because vctl is preset from a divider of low resistance (design failure note "Tuning loop started with vctl low after the supply ramp").

The late-supply run (`make function-late`, tt, vdd from 100 to 200 µs after vdd_dig, clk and en, control logic of commit c8d5916) kept ready low until 262.5 µs and then met the tones within 0.053 dB in the narrowest range. bias-good came late there, so the logic disabled the analog at 186.5 µs for one more preset of vctl before the loop started (design failure notes "Tuning loop started with vctl low after the supply ramp" and "Settled reported in the equilibrium with the replica off").
The ramp runs (`make function-ramp`, commit 952af5f) ramp vdd from zero over 1 ms with en high from 15 µs, and change the setting from k = 2 to k = 4 at 2050 µs.

| figure | tt, 5.0 V, 27 °C | sf, 5.5 V, −40 °C, high poly |
|---|---|---|
| one more preset on the late bias-good | 835.5 µs | 783.5 µs |
| range steps | narrow at 853.5 µs, wide at 861.5 µs, narrow at 937.5 µs | none |
| watchdog restarts, not counted | 921.5 and 1000.5 µs | 842.5, 916.5 and 993.5 µs |
| ready rises | 1076.5 µs | 1069.5 µs |
| range at the end, fault | narrowest, low | narrowest, low |
| gain error, k = 2, 20 and 100 kHz | 0.006 and 0.032 dB | 0.010 and 0.041 dB |
| gain error, k = 4, 20 and 200 kHz | 0.001 and 0.053 dB | 0.000 and 0.051 dB |

At both corners the loop tracked the rising supply with rep_top near the edge of the settled window, so the watchdog restarted it until vdd was up, and the last restart put it in the narrowest range before the second search fell due, which then did not act.
The second search itself is shown by the logic bench, with the flags that a slower ramp gives (sequences slow_ramp and ramp_restarts).

The range bench (`make range`, ss and fs at 4.5 V, −40 °C, high poly) forces a ceiling flag into the logic from 120 to 130 µs and a floor flag from 220 to 230 µs. At both corners the logic stepped one range wider, with ready low for 8 µs at ss and 7 µs at fs, and then, with the flags of the analog alone, its room flag took it back to the narrowest range 16 clocks after ready had risen, with ready low for 7 µs at both. The forced floor held the range and kept ready low for its 10 µs, because the loop does not count as settled while the floor flag is set (one change wider and one narrower, counted from the first rise of ready). The largest tracking error while ready was high, taken as the enabled unit's conductance times R_ref less one, was −0.54% at ss and −0.86% at fs (extracted core, commit 2b87288; ready first rose at 72.5 µs at both).
The mismatch split by block, measured before finger c was added, is in doc/mismatch_split.rst (`make mismatch_split`, ten samples): at fast the arrays and replica give 0.66% (1σ) at k = 1 and the OTA 0.11%, and at slow the OTA gives 0.16%.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| vdd | supply | 4.5 to 5.5 V | analog rail |
| vdd_dig | supply | 1.62 to 1.98 V | logic and level-shifter inputs |
| vss | ground | | |
| vin_p, vin_n | input | vdd | signal about vcm, 1 Vpp differential full scale |
| vout_p, vout_n | output | vdd | filtered signal, to an ADC input of 2 pF on each side |
| vcm | output | vdd | vdd/2 for decoupling and for the driver's common mode; no DC load, at most 10 pF |
| ibias | input | vdd | 10 µA sunk by a current source in the host chip |
| clk | input | vdd_dig | control clock, 1 MHz nominal |
| rst_n | input | vdd_dig | asynchronous reset, active low |
| en | input | vdd_dig | filter enable |
| fc_sel[1:0] | input | vdd_dig | cutoff setting, k = fc_sel + 1 |
| ready | output | vdd_dig | high once the cutoff has settled |
| fault | output | vdd_dig | high when the tuning loop has not settled after three counted restarts; cleared by en low |

The vcm pin comes straight from a res_high_po divider of its own with about 125 kΩ of source resistance, so it must carry no DC load and at most 10 pF; the well biases come from a second divider.
The analog blocks are enabled one clock after en is synchronised.
While the analog is disabled, V_cn is held at vdd and vctl is preset from a divider in lofilter_vcp with a time constant of about 1.4 µs, and the preset is within 1% about 8 µs after vdd is up (7.5 µs at tt, 8.3 µs at ss, 4.5 V, −40 °C, high poly, from a deck of lofilter_vcp and lofilter_vcm with 59 pF on vctl, commit 21db755).
Every enable, the first one after reset included, keeps the analog disabled for at least 8 clocks, which the first one counts from the release of rst_n.
rst_n must therefore be held low while vdd is absent and released once vdd has reached its value, or later, and en may then rise at any time, or be high already.
If vdd is switched off while the logic stays powered, rst_n must go low with it, because the count also runs out with vdd absent.
With rst_n released as vdd reaches its value, the cutoff settled within 38.94 µs of en with en rising 1 µs later, and within 40.64 µs with en high throughout, both at slow (startup_early and startup_held rows of lofilter_crossings.toml at tt, slow and cold, `signoff run` on commit 21db755; 20.2 to 22.4 µs at tt and cold).
vdd_dig may come up before or after vdd, because the up level shifters hold the analog off while vdd_dig is absent.
Where rst_n is released before vdd is up and en is already high, the logic holds its start count, its range steps and ready until the bias-good flag is set, and a bias-good that comes more than 16 clocks after the analog enable, as on the supply ramps of the late-supply and ramp benches, brings one more preset before the loop starts; a supply that rises faster than that after the count is not covered.
A loop that has not settled 48 clocks after its last range step, as after a start without that preset, is disabled for eight clocks and started again. Once bias-good has been up for 1024 clocks, three more such restarts without ready make the logic hold the analog disabled and raise fault until en falls, so the host must then clear en and may set it again.
ready rises once the loop has settled, 64 clocks after bias-good and 16 clocks after the last change of fc_sel, whichever is later; it falls during a range step until the loop has settled again, and it clears at once when en falls.
While en is low the filter draws 92 µA at tt (an operating point of the ac deck's circuit with en low, extracted core, commit 21db755), mostly in the two dividers of lofilter_vcm, the preset divider (54 µA), the V_cp stage's resistors, the ceiling divider (2 µA) and the two room strings (about 0.25 µA each).

## Setting up and running

The project needs ngspice, xschem, Magic and Netgen, Verilator (for the control logic in d_cosim, built by ngspice's vlnggen script), Icarus Verilog (the logic bench), the OpenROAD flow scripts under FLOW_HOME with Yosys, OpenROAD and KLayout (the flow), the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command of this workplace.
On a fresh clone, these two commands set up and run everything:

```
bash .ci/run
make ac
```

`.ci/run` installs the Python packages and any missing system tools and runs the test command, `make check`, which runs the pytest cases of the measurements, netlists the cells, builds the control logic for the function, startup and range benches, draws and extracts the core, prints the pending list whole and runs `signoff run` on signoff/lofilter_rcore.toml, signoff/lofilter_crossings.toml and then signoff/lofilter.toml, whose verdict is the last line.
Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row that is missed or not built yet with its best figure and reason.

| command | what it does |
|---|---|
| `make ac CORNER=ss VDD=4.5 TEMP=-40` | cutoff, tracking error and passband gain at each setting, at any process, supply and temperature (PASSIVE=low or high for the passive corner), in the range that the logic reaches there, which it prints |
| `make thd AMP=1.0 FREQ=10k` | THD from a transient FFT at the 100 kHz setting |
| `make noise` | integrated output noise from 1 to 100 kHz, an estimate from .noise |
| `make opamp_pm`, `make tune_pm`, `make startup`, `make enable`, `make function` | the other benches at the same settings |
| `make function-late` | the function bench with vdd arriving 100 µs after vdd_dig, clk and en and ramping over 100 µs |
| `make function-ramp` | the function bench with vdd ramping from zero over 1 ms while en is high, at tt and at sf, 5.5 V, −40 °C, high poly; it prints the range steps, the restarts, the range at the end and each tone's gain error, with the setting changed at 2050 µs |
| `make range` | the range bench at ss and fs, 4.5 V, −40 °C: the logic pushed one range wider and back through its flags |
| `make flags` | trip points of the range comparators, the settled window, flag delays and bias-good over a supply ramp at tt, the lowest supply at which the loop tunes at slow, and the spread of every trip across 40 mismatch samples at five corners (FLAG_SAMPLES=10 for a quick look), outside the limits file |
| `make logic` | the self-checking Icarus bench of lofilter_ctrl against its reference model, and the reset test, built from source into build/logic/; it prints failures, the signal-cycles at which the two differ, and unknown_outputs, the output bits left unknown after reset |
| `make window` | gate-drive window of the resistor unit in each of the three ranges at twenty-one corners, with the room margins and the ranges that a moved part can hold |
| `make crossings` | tracking, THD and start-up of a fresh enable at the crossings of supply, temperature, process and passive corner that the limits leave out, and THD there after a part enabled at 4.5 V and 105 °C has been moved there, outside the limits file; it fails on a missed or unmeasured figure and takes about an hour on 8 cores |
| `make mismatch_split SAMPLES=10` | the ac bench with mismatch in one block at a time (arrays and replica, I_t mirror and servo, OTA, V_cn driver and V_cp stage) at the same settings, and the spread of each |
| `make test` | pytest cases of the measurements |
| `make schematics` | types out lofilter_rcore.sch again from its script |
| `make layout` | draws the resistor core from layout/lofilter_rcore.tcl into build/gds/lofilter_rcore.gds and prints its size |
| `make lvs` | DRC and LVS of the drawn core, `signoff run signoff/lofilter_rcore.toml --only drc,lvs` |
| `make pex` | the core's extracted netlist, build/extracted/lofilter_rcore.spice, which every bench and `make` target simulates |
| `make flow` | the stock OpenROAD flow on lofilter_ctrl for sky130hd in build/flow/, from synthesis to the routed GDS, timed at the slow and fast Liberty corners with a 5% derate; it prints the routing and antenna violations and the worst setup or hold slack, and takes one to two minutes |
| `make model-check` | not built yet; it exits with an error naming the pending row |

Every run leaves its deck, log and data in build/runs/.

## Design

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics, the source of each block. lofilter_rcore, a regular array, is typed out by lofilter_rcore.py beside it |
| spice/ | the SPICE levels above the leaves: lofilter_caps, lofilter_biquad, lofilter_tuning and lofilter_analog, with estimated wire capacitance on their nets. lofilter_biquad and lofilter_tuning bring each feedback loop out as a pair of ports, which lofilter_analog joins, so that opamp_pm and tune_pm open the loops in the same netlists |
| rtl/ | lofilter_ctrl.sv, the control logic |
| flow/ | config.mk and constraint.sdc of the stock OpenROAD flow for lofilter_ctrl, run.py, which runs it from a clean build/flow/ and reads its reports, and the two scripts that the flow sources: tie_padding.tcl, which keeps a free site beside each tie cell for npc.2, and corner_slack.tcl, which reports the slack at each corner |
| benches/ | one ngspice deck for each transistor row, the fixture they share, the function bench's d_cosim wrapper, the corner header and run scripts behind the make targets, and the start-up of the static benches: start_range.spice and start_again.spice, which seed_nodes.py fills with each bench's nodes into build/seed/, and core_devices.py, which finds the device of each array finger in the extracted core for the benches that read its g_ds |
| meas/ | the Python measurements (cutoff, THD, integrated noise, settling, tone gain, the flags' spread) and the post scripts of the benches |
| layout/ | lofilter_rcore.tcl, the Magic script that draws the resistor core from the kit's device generators |
| signoff/ | lofilter.toml and lofilter_rcore.toml with their copied limits, lofilter_crossings.toml with rows at crossings that the limits leave out, and the pending list |
| tests/ | pytest cases, with the inputs that the project writes in tests/cases/ |
| tests/logic/ | the self-checking bench of lofilter_ctrl with its stand-in for the analog flags, the reference model of the logic written from the section Control logic below, and the reset test |
| doc/ | the design review table, one note for each design failure, and the layout picture with plot_layout.py, which draws it from the GDS |

Every unit, in the arrays and in the replica, is three fingers in parallel, each an nfet_g5v0d10v5 and a pfet_g5v0d10v5 with its own gate pair (KP ratio 3.14 at the unit's own bias, L = 11.8 µm).

| range | fingers on | conductance per volt of overdrive, against the wide range |
|---|---|---|
| wide | A and B | 1 |
| narrow | A | 1/1.59 |
| narrowest | C | 1/1.99 |

Finger A is NMOS 0.71 µm and PMOS 2.23 µm wide, finger B 0.42 µm and 1.32 µm, and finger C 0.57 µm and 1.79 µm.
An off finger has its NMOS gate at vss and its PMOS gate at vdd.
The unit has 83 µm² of gate.
The array NMOS sit in isolated p-wells at vwell_n = 7/24·vdd and the PMOS in n-wells at vwell_p = 14/24·vdd, from a divider of 24 equal res_high_po segments.
The n-well offset is the least that keeps the PMOS junctions 0.1 V reverse-biased at the swing peaks at slow, and the p-well sits lower so that V_tn meets |V_tp| at tt and −40 °C.

The narrow and narrowest pins select the range: wide with both low, narrow with narrow alone high, and narrowest whenever narrowest is high.
The replica's fingers follow the range with their enable tied high, so the ratio of a unit to the replica does not change with the range.
`make window` sweeps one unit in each range at twenty-one corners and prints V_cn − vcm, each device's overdrive at vcm and the margin to each flag's trip point, with the range the control logic would settle in.
The flags trip at V_cn within vdd/30 of vdd (ceiling) and at 0.35 V of overdrive on the weaker device (floor), and a range counts as legal when it keeps 50 mV from both.
The logic starts every enable in the narrowest range and steps one range wider while the ceiling flag holds, so the range it settles in is the narrowest one whose V_cn stays under the ceiling.
Once ready, it steps one range narrower while the room flag of its range holds, so a part moved to another temperature or supply without a new enable ends, from whatever range it brings, in a range whose room flag is clear.
The room margin is V_cn − vcm less the room level of the range, the lower of the NMOS and PMOS levels read on the strings of lofilter_room_ref, and a negative margin means a narrower step.
`make window` follows the logic from each range as a start, with a floor trip starting the search again, lists the ranges in which it can end, and counts a corner as toggling when a wider step lands on a floor trip or a narrower step on a ceiling trip.
No corner toggles, and every corner has a legal range.
The table gives the range that the logic settles in at each corner and the ranges that a moved part can hold there, from `make window` on the extracted core of commit 2b87288.

| corner | range | V_cn − vcm | NMOS overdrive | PMOS overdrive | ceiling margin | floor margin | room margin | a moved part holds |
|---|---|---|---|---|---|---|---|---|
| tt, 5.0 V, 27 °C | narrowest | 2.137 V | 0.981 V | 1.034 V | 197 mV | 631 mV | | narrowest |
| slow (ss, 4.5 V, 105 °C, low poly) | wide | 1.861 V | 0.793 V | 0.870 V | 241 mV | 443 mV | 216 mV | wide |
| fast (ff, 5.5 V, −40 °C, high poly) | narrowest | 1.793 V | 0.554 V | 0.591 V | 775 mV | 204 mV | | narrowest |
| ff, 4.5 V, −40 °C, high poly | narrowest | 1.750 V | 0.568 V | 0.572 V | 350 mV | 218 mV | | narrowest |
| ss, 4.5 V, −40 °C, high poly | narrowest | 1.916 V | 0.682 V | 0.664 V | 183 mV | 314 mV | | narrowest |
| sf, 4.5 V, −40 °C, high poly | narrowest | 1.836 V | 0.692 V | 0.545 V | 260 mV | 195 mV | | narrowest |
| fs, 4.5 V, −40 °C, high poly | narrowest | 1.821 V | 0.549 V | 0.683 V | 282 mV | 199 mV | | narrowest |
| ff, 4.5 V, −40 °C, low poly | narrowest | 1.949 V | 0.767 V | 0.772 V | 151 mV | 417 mV | | narrowest |
| ss, 4.5 V, −40 °C, low poly | narrow | 1.956 V | 0.715 V | 0.695 V | 143 mV | 345 mV | 84 mV | narrow |
| sf, 4.5 V, −40 °C, low poly | narrowest | 2.055 V | 0.911 V | 0.764 V | 41 mV | 414 mV | | narrow, narrowest |
| fs, 4.5 V, −40 °C, low poly | narrowest | 2.040 V | 0.767 V | 0.902 V | 63 mV | 417 mV | | narrow, narrowest |
| sf, 5.5 V, −40 °C, high poly | narrowest | 1.879 V | 0.678 V | 0.563 V | 685 mV | 213 mV | | narrowest |
| fs, 5.5 V, −40 °C, high poly | narrowest | 1.864 V | 0.535 V | 0.701 V | 707 mV | 185 mV | | narrowest |
| ff, 4.5 V, 105 °C, low poly | wide | 1.676 V | 0.656 V | 0.761 V | 427 mV | 306 mV | 83 mV | wide |
| tt, 4.5 V, 105 °C, high poly | narrow | 1.924 V | 0.879 V | 0.971 V | 179 mV | 529 mV | 154 mV | narrow |
| ss, 4.5 V, 105 °C, high poly | narrow | 2.022 V | 0.954 V | 1.031 V | 80 mV | 604 mV | 233 mV | wide, narrow |
| ff, 4.5 V, 105 °C, high poly | narrowest | 2.049 V | 1.041 V | 1.140 V | 53 mV | 691 mV | | narrow, narrowest |
| ff, 4.5 V, 27 °C, low poly | narrow | 1.956 V | 0.844 V | 0.896 V | 145 mV | 494 mV | 146 mV | narrow |
| ss, 4.5 V, 27 °C, low poly | wide | 1.770 V | 0.609 V | 0.634 V | 331 mV | 259 mV | 66 mV | wide |
| ff, 5.5 V, 105 °C, low poly | narrowest | 2.513 V | 1.447 V | 1.579 V | 57 mV | 1097 mV | | narrow, narrowest |
| ss, 5.5 V, 105 °C, low poly | narrow | 2.443 V | 1.316 V | 1.427 V | 127 mV | 966 mV | 332 mV | wide, narrow |

At sf, 4.5 V, −40 °C and low poly the narrowest range keeps 41 mV from the ceiling, so the comparator's own offset decides whether the logic steps to the narrow range there, which keeps 235 mV from the floor.
Where a moved part can hold a range wider than a fresh enable's, the next narrower range keeps less than about 70 mV from the ceiling there, and the held range has at least 0.57 V on the weaker device.
The narrow range at sf and fs, 4.5 V, −40 °C, low poly reads −63.99 and −63.89 dB (a copy of the thd deck with that range forced, commit 2b87288).
At ss, 4.5 V, 105 °C, high poly the wide range (0.57 V) read −54.06 dB before the ceiling moved to vdd/30 (design failure note "THD at 4.5 V and 105 °C with high poly"), but a part reaches it only through a ceiling trip in the narrow range, which keeps 80 mV from the trip there and 326 mV at −40 °C.
The hot corners with high poly need the least gate drive, and there the narrow range, or the narrowest at ff, settles 0.20 to 0.33 V under vdd.
Hot devices need more overdrive than cold ones for the same distortion, and the wide range at tt, 4.5 V, 105 °C and high poly (0.52 V on the NMOS) reads −52.2 dB, so the ceiling sits at vdd/30, near enough to the rail that those corners settle in a narrower range (design failure note "THD at 4.5 V and 105 °C with high poly").
The replica is sixteen units, four in series by four in parallel, fed with I_t = 2.5 µA, so that it spans vcm ± 0.125 V, and the midpoint servo holds its centre at vcm.
The two I_t legs are degenerated by 0.6 V of res_high_po (0.54 V at slow), and the tuning OTA (lofilter_tune_ota, netlisted inside lofilter_tune) has a 100/20 µm NMOS pair and PMOS loads of two 4/20 µm in series, at 1 µA, for an input offset near 1 mV at 3σ.
The V_cn driver in lofilter_vcp is a non-inverting gain stage of 7.7 about 0.6·vdd, so that the OTA's output sits near 3 V and the loop has at least 60 dB of DC gain at every corner.
While V_cn is pinned at the top of the driver in a range that is too narrow, an anti-windup clamp holds vctl at the edge of the driver's saturation, so that V_cn moves as soon as the logic steps wider (design failure note "Tuning OTA wound up while V_cn was pinned at a range step").
A 1/4 µm PMOS copies the gate of the driver's output device against a 1 µA sink and switches a 2 µA sink onto vctl once that gate falls into triode drive, and it is off in every legal range.
The op-amp is a two-stage Miller fully differential amplifier with a PMOS input pair, resistive-sense CMFB and a start-up path, at about 400 µA.

C1 = 22.51 pF and C2 = 45.02 pF on each side are four and eight cap_mim_m3_1 squares of 52.9 µm.

### Drawn core

lofilter_rcore is drawn by layout/lofilter_rcore.tcl from the kit's nfet_g5v0d10v5 and pfet_g5v0d10v5 generators, one generated cell for each finger and device type, placed as repeated instances.
The NMOS block sits in an isolated p-well over deep n-well, whose n-well ring is tapped at vdd, and the PMOS block below it in an n-well of its own.
Both blocks have the same places, so a unit's NMOS and PMOS fingers lie one above the other at the same place in their blocks.
Each block has four rows of twelve places, and a row holds fingers a, b and c from the top.
Each array's p and n sides share two places mirrored about the middle, and the four replica strings take one place each, with their four units in series down the rows.

| row (column) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 (2) | rin_p | rep 0.0 | rq_p | rfb_p | rep 1.0 | r2_p | r2_n | rep 2.0 | rfb_n | rq_n | rep 3.0 | rin_n |
| 1 (0) | rin_p | rep 0.1 | rq_p | rfb_p | rep 1.1 | r2_p | r2_n | rep 2.1 | rfb_n | rq_n | rep 3.1 | rin_n |
| 2 (1) | rin_n | rep 0.2 | rq_n | rfb_n | rep 1.2 | r2_n | r2_p | rep 2.2 | rfb_p | rq_p | rep 3.2 | rin_p |
| 3 (3) | rin_n | rep 0.3 | rq_n | rfb_n | rep 1.3 | r2_n | r2_p | rep 2.3 | rfb_p | rq_p | rep 3.3 | rin_p |

Every array and the replica have their centroid in the middle of the block in both directions.
The rows take unit columns 2, 0, 1 and 3 from the top, so that the two columns enabled at k = 2 also share that centroid, and column 0, which k = 1 uses alone, sits next to the middle.
A dummy finger closes each end of every finger row, and a row of dummies runs above and below each block, with gate and ends on the block's well.
A tap column runs between every two places, joined to a tap frame around each block, and a substrate ring at vss surrounds both blocks.
Each finger's ends go through second metal to a third-metal trunk of their net at the same place, and fourth-metal straps join the trunks above the core (first ends, rep_top and rep_mid) and below it (second ends and rep_bot).
Each row has a second-metal gate line for its unit column and finger across the whole row, and one for the replica finger, which a third-metal spine joins at the right.
Every port is labelled on its metal at the core's edge.

![lofilter_rcore layout](doc/lofilter_rcore_layout.png)

The picture is drawn from build/gds/lofilter_rcore.gds by `$PYTHON_EXE doc/plot_layout.py`.
The core is 213.3 × 135.3 µm (28,853 µm²).
The extraction gives 6,968 fF of wiring capacitance in all, mostly in the wells and rings: each array end has 88 to 101 fF, the replica's nets 122 to 173 fF, a column's gate line 76 to 78 fF and a replica gate line 235 to 239 fF (`make pex`, counted from build/extracted/lofilter_rcore.spice).

### Flags

lofilter_flags (spice/lofilter_flags.spice) tells the control logic where the tuning loop sits, at vdd_dig levels, and lofilter_analog brings its six outputs out after unit_en3.
Every flag is held low while en is low.

| flag | high when |
|---|---|
| floor | the weaker array device's overdrive at vcm is below 0.35 V |
| ceiling | V_cn is within vdd/30 of vdd or V_cp within vdd/30 of vss (0.15 V at 4.5 V), and rep_top is not under the settled window |
| room_narrow | V_cn is under, and V_cp over, the level at which the narrow range would settle about 70 mV inside the ceiling trip, read from the wide range |
| room_narrowest | the same for the narrowest range, read from the narrow range |
| settled | rep_top is within about ±17 mV of ref_top, the tuning OTA's two inputs (±15 mV at slow) |
| bias_good | en is high, the bias mirrors carry current and vdd is above about 4.2 V |

The ceiling is masked while rep_top is under the settled window, which means that the replica is more conductive than R_ref and the loop wants less drive.
That is the state of the slew from the preset at vdd after every enable in a range that fits, so the flag then stays low.
In a range too narrow the replica stays more resistive than R_ref with V_cn pinned, and settled near the ceiling rep_top is inside the window, so in both cases the flag is set.
Each window comparator asserts that rep_top is on the inner side of its edge, and its output is held low while en is low, so that after an enable the ceiling stays masked and settled stays low until both comparators have decided.

The floor is read against a threshold reference, one array NMOS and one array PMOS of the unit's size, each diode-connected from vcm at 0.2 µA in its own well, so that it follows the thresholds across process and temperature.
The floor level is set in lofilter_vt_ref by the six RF segments (the diode's own overdrive of about 0.2 V plus 6 × 130 kΩ at 0.19 µA).
The hysteresis switch of lofilter_vt_ref is held at its trip side in lofilter_flags, and lofilter_ceiling_ref has none, so neither flag has hysteresis (design failure note "Flag hysteresis and the operating point"). The control logic stands in for it: a flag counts only after four clocks alone, a room flag after sixteen and only once ready, and the room levels keep the range after a narrower step about 70 mV under the ceiling trip.
The ceiling levels come from a res_high_po divider of vdd in lofilter_ceiling_ref, 79 kΩ from each rail and 2.2 MΩ between, so they follow neither the poly corner nor temperature (design failure note "THD at 4.5 V and 105 °C with high poly"). The divider draws about 2 µA, also while en is low.
In the next narrower range the loop needs 1.59 (from wide) or 1.25 (from narrow) times the conductance per volt, so V_cn settles at about V_t + r·(V_cn − vcm − V_t) over vcm, with r between 1.58 and 1.67 or 1.23 and 1.29 as `make window` reads it, because the mobility falls with overdrive.
lofilter_room_ref makes the room levels as taps on a string of nine res_high_po segments (about 4 MΩ) from vdd into an array NMOS diode-connected to vcm in the array's p-well, 0.36 of the string's drop above the diode for room_narrow and 0.53 for room_narrowest, and on the mirrored string from an array PMOS diode below vcm to vss for V_cp.
A fixed fraction of the way from a threshold to vdd follows both the threshold and the supply, as the next range's V_cn does, and the diode's own overdrive of about 0.2 V is taken into the fraction.
Each string carries about 0.25 µA, and the NMOS string sources into vcm what the PMOS string sinks from it.
The NMOS levels reach their comparators through followers matched to the ceiling's V_cn follower, and each room flag is the NOR of its two comparators, so it is set only while both devices' sides are clear and the prediction takes the lower of the two thresholds at sf and fs.
The settled window is 24 kΩ of high-po at a bias current in lofilter_window, so it moves with the poly corner.
Each window edge is decided by lofilter_comp_win, which has a 40/4 µm PMOS pair and 4/8 µm loads, behind the 20/10 µm followers and 8/16 µm sinks of lofilter_window, for about 2.5 mV of spread per edge (design failure note "Settled window narrower than its comparators' offset").
The followers put 200 µm² of gate on each of ref_top and rep_top, against the 2000 µm² of the tuning OTA's own pair, and the followers' gain bootstraps most of it.
The floor, ceiling and room comparators are lofilter_comp_n and lofilter_comp_p.
The comparators, the references, the window, the ceiling divider and the room strings draw about 16 µA from vdd at tt, and lofilter_bias feeds them 2 µA on ib_flags.
The up level shifters clear their latch while vdd_dig is absent, so that en_hv and the column enables stay low until the logic is powered.

bias_ok comes from lofilter_bias and is high while en is high, the supply detector has tripped and the starved node is low.
The detector compares 2 µA of ibias, mirrored by a 16/16 µm PMOS, with the current of a leg from vdd of a 4/20 µm PMOS diode, 600 kΩ of high-po and a 4/20 µm NMOS diode, so it trips at the two diode drops plus about 1.2 V.
Both diodes run near their zero-tempco current density, so the trip moves little with temperature, and mostly with the poly corner and the host's current (about 0.18 V for 10% of ibias).
The starved node compares 1 µA of the same mirror, through an NMOS diode, with a resistor pull-up and falls at about 2 V, so it holds bias_ok low only while the mirrors are starved.
The trip has no hysteresis (design failure note "Bias-good tripping at the minimum supply when cold").

The figures below come from the nominal run of `make flags` (benches/flags.sp) on the schematic of commit 2b87288 at tt (5.0 V, 27 °C), and from the same deck run with `benches/run.py flags` at slow (ss, 4.5 V, 105 °C, low poly, vdd_dig 1.62 V), fast (ff, 5.5 V, −40 °C, high poly, vdd_dig 1.98 V) and at ff, sf and fs at 4.5 V, −40 °C and high poly.
The sweep drives V_cn at 2.5 mV/µs and V_cp as 2·vcm − V_cn, with rep_top at ref_top, and holds V_cn at its low end while rep_top falls through the window at 0.3 mV/µs, and the overdrive is that of an array unit at vcm as the kit reports its threshold.
On that ramp the window comparators decide about 1.3 mV late, so both window edges read about 1.3 mV low against the spread run below, which averages a rising and a falling ramp.
The mask run raises en at 2 µs with V_cn at vdd − 0.05 V and rep_top 100 mV under ref_top, slews both from 10 to 20 µs to V_cn = vdd − 0.8 V and rep_top at ref_top, steps V_cn back to vdd − 0.05 V with rep_top 60 mV over at 40 µs (a range too narrow), and holds V_cn at vdd − 0.08 V, inside the ceiling trip, with rep_top at ref_top from 60 µs.
The run fails unless the ceiling stays low until 40 µs and high from 62 µs, and settled stays low until 10 µs.
The supply run ramps vdd from 0 to its corner value over 100 µs with en already high, about 50 mV/µs, so bias-good rises some 60 mV later than its static trip.

| figure | tt | slow | fast | ff, 4.5 V, −40 °C | sf, 4.5 V, −40 °C | fs, 4.5 V, −40 °C |
|---|---|---|---|---|---|---|
| floor trip, overdrive | 0.349 V | 0.368 V | 0.339 V | 0.343 V | 0.335 V | 0.309 V |
| floor trip, V_cn | 4.007 V | 3.677 V | 4.332 V | 3.783 V | 3.897 V | 3.821 V |
| room_narrow trip, V_cn − vcm | 1.779 V | 1.643 V | 1.905 V | 1.679 V | 1.664 V | 1.660 V |
| room_narrowest trip, V_cn − vcm | 1.969 V | 1.803 V | 2.129 V | 1.831 V | 1.818 V | 1.815 V |
| ceiling trip, vdd − V_cn | 0.171 V | 0.155 V | 0.186 V | 0.152 V | 0.149 V | 0.160 V |
| ceiling trip, V_cp | 0.166 V | 0.150 V | 0.183 V | 0.150 V | 0.157 V | 0.150 V |
| settled window | −18.7 to +15.8 mV | −17.1 to +13.9 mV | −20.1 to +17.6 mV | −20.3 to +17.8 mV | −18.7 to +16.1 mV | −22.3 to +19.7 mV |
| slowest flag edge (settled) | 1.00 µs | 1.07 µs | 0.90 µs | 0.80 µs | 0.83 µs | 0.80 µs |
| floor and ceiling edges | 0.07 to 0.10 µs | 0.08 to 0.11 µs | 0.06 to 0.10 µs | 0.07 to 0.09 µs | 0.07 to 0.09 µs | 0.08 to 0.10 µs |
| mask run: raw ceiling released, from the start of the slew | 1.97 µs | 1.79 µs | 2.15 µs | 1.69 µs | 1.61 µs | 1.81 µs |
| mask run: mask released, from the start of the slew | 9.59 µs | 9.87 µs | 9.32 µs | 9.33 µs | 9.50 µs | 9.19 µs |
| mask run: highest ceiling and settled flags, enable and slew | 2.0 µV | 9.3 µV | 1.3 µV | 1.3 µV | 4.7 µV | 1.0 µV |
| mask run: ceiling rise once pinned | 0.072 µs | 0.082 µs | 0.062 µs | 0.074 µs | 0.081 µs | 0.080 µs |
| mask run: lowest ceiling flag, settled near the ceiling | 1.80 V | 1.62 V | 1.98 V | 1.62 V | 1.62 V | 1.62 V |
| vdd at which bias_good rises on the supply run | 4.22 V | 4.17 V | 4.25 V | 4.24 V | 4.35 V | 4.22 V |
| vcm − vdd/2 | −2.1 mV | −2.8 mV | −1.2 mV | −1.2 mV | 4.3 mV | −5.4 mV |
| flags supply current | 16.0 µA | 15.4 µA | 16.9 µA | 15.7 µA | 15.8 µA | 14.7 µA |

The floor trips 0.04 V under and 0.02 V over its target of 0.35 V, lowest at fs, 4.5 V and −40 °C, where the PMOS diode of the threshold reference has the least overdrive of its own.
The ceiling trips 0.149 to 0.154 V from the rails at 4.5 V, 0.167 to 0.169 V at 5.0 V and 0.183 to 0.185 V at 5.5 V, within 4 mV of vdd/30 at every corner.
At sf, 4.5 V and −40 °C the floor trips at V_cn = 3.897 V and the ceiling at 4.351 V.
The mask run drives V_cn and rep_top from sources, so it shows the logic of the mask and not the tuning loop's own start-up.
The up level shifters were shown low with vdd_dig at 0 V through 1 kΩ and floating on 1 MΩ, at most 1 µV once vdd passes 2 V.
Below about 1.1 V of vdd their output follows vdd, because the detector's NMOS is not yet on.

#### Spread across mismatch

The mismatch run of `make flags` simulates lofilter_flags, lofilter_bias, lofilter_vcm and lofilter_vcp as transistors from their schematics, with the kit's mismatch models, for seeds 1 to 40 at each corner (benches/flags_spread.sp, two ngspice processes, about five minutes in all).
`make flags FLAG_SAMPLES=10` cuts the count for a quick look.
Each run is one transient of 1.9 ms, because the V_cn driver and V_cp stage together make every point of a DC sweep fall back on gmin stepping.
It crosses each trip on a rising and on a falling ramp and takes the mean of the two, so that the comparators' delay on the ramp cancels.
rep_top moves 40 mV either side of ref_top at 0.25 mV/µs, V_cn from 1 V over vcm up to vdd at about 5 mV/µs with V_cp mirrored about vcm, and vdd from 3.4 to 4.9 V at 10 mV/µs, once with the host's sink at 10 µA and once at 9 µA.
The flags read V_cn and V_cp from sources through 1 kΩ, while the driver, on gate lines of its own, has vctl taken to vdd through 100 kΩ, and its highest V_cn and lowest V_cp are compared with the ceiling trips of the same sample.
meas/flags_spread.py reads the runs and prints the table below, and it fails when a run is missing or garbled, when a figure was not measured, or when a requirement is missed.
The requirements are 4σ from each window edge to rep_top = ref_top, 4σ of each room trip in 50 mV, a railed driver beyond both ceiling trips in every sample, bias-good 4σ under 4.5 V with either current at every corner, and at slow 4σ over the lowest supply at which the tuning loop still tunes there.
The floor's margin is the 50 mV that `make window` asks of a legal range, counted in σ of the floor trip, and is shown without a requirement.
Each room trip's margin is 50 mV counted in σ of that trip, and it must be 4σ, because `make window` puts the least distance from a narrower step to the ceiling trip at 51 mV.
The corners are those of the limits and one more, cold with low poly.

| corner | process | vdd | temperature | poly and MIM | vdd_dig |
|---|---|---|---|---|---|
| tt | tt | 5.0 V | 27 °C | typical | 1.8 V |
| slow | ss | 4.5 V | 105 °C | low | 1.62 V |
| fast | ff | 5.5 V | −40 °C | high | 1.98 V |
| cold | ss | 4.5 V | −40 °C | high | 1.62 V |
| cold_low | ss | 4.5 V | −40 °C | low | 1.62 V |

The table comes from the schematic, `make flags` on commit 2b87288, and gives the mean ± σ of each trip and its margin in σ.
The window edges are rep_top − ref_top, the ceiling trips vdd − V_cn and V_cp, and the floor trips V_cn − vcm and vcm − V_cp.
The ceiling's margin is the mean over σ of each sample's distance from its trip to its railed driver.

| figure | tt | slow | fast | cold | cold_low |
|---|---|---|---|---|---|
| window lower edge | −17.55 ± 2.73 mV, 6.4σ | −15.77 ± 2.67 mV, 5.9σ | −19.03 ± 2.81 mV, 6.8σ | −19.39 ± 2.88 mV, 6.7σ | −14.67 ± 2.77 mV, 5.3σ |
| window upper edge | 17.20 ± 2.52 mV, 6.8σ | 15.43 ± 2.48 mV, 6.2σ | 18.71 ± 2.58 mV, 7.3σ | 19.08 ± 2.67 mV, 7.1σ | 14.33 ± 2.65 mV, 5.4σ |
| ceiling, vdd − V_cn | 0.166 ± 0.007 V, 23.5σ | 0.150 ± 0.008 V, 18.0σ | 0.184 ± 0.006 V, 28.5σ | 0.150 ± 0.006 V, 22.6σ | 0.150 ± 0.007 V, 20.7σ |
| ceiling, V_cp | 0.168 ± 0.008 V, 18.3σ | 0.152 ± 0.008 V, 15.5σ | 0.185 ± 0.008 V, 18.8σ | 0.151 ± 0.008 V, 14.7σ | 0.151 ± 0.008 V, 14.1σ |
| railed driver, vdd − V_cn | 0.006 ± 0.000 V | 0.008 ± 0.000 V | 0.005 ± 0.000 V | 0.005 ± 0.000 V | 0.006 ± 0.000 V |
| railed driver, V_cp | 0.008 ± 0.005 V | 0.011 ± 0.005 V | 0.008 ± 0.006 V | 0.009 ± 0.006 V | 0.010 ± 0.006 V |
| floor, V_cn − vcm | 1.506 ± 0.015 V, 3.4σ | 1.429 ± 0.013 V, 3.7σ | 1.580 ± 0.016 V, 3.0σ | 1.552 ± 0.015 V, 3.3σ | 1.516 ± 0.014 V, 3.7σ |
| floor, vcm − V_cp | 1.482 ± 0.012 V, 4.2σ | 1.385 ± 0.010 V, 4.9σ | 1.566 ± 0.014 V, 3.5σ | 1.596 ± 0.014 V, 3.6σ | 1.559 ± 0.012 V, 4.1σ |
| room for narrow, V_cn − vcm | 1.807 ± 0.010 V, 5.0σ | 1.685 ± 0.010 V, 4.9σ | 1.921 ± 0.009 V, 5.6σ | 1.716 ± 0.009 V, 5.4σ | 1.734 ± 0.009 V, 5.5σ |
| room for narrow, vcm − V_cp | 1.782 ± 0.008 V, 6.1σ | 1.646 ± 0.008 V, 6.7σ | 1.907 ± 0.008 V, 6.3σ | 1.736 ± 0.008 V, 6.2σ | 1.754 ± 0.008 V, 6.1σ |
| room for narrowest, V_cn − vcm | 1.992 ± 0.009 V, 5.7σ | 1.837 ± 0.009 V, 5.4σ | 2.142 ± 0.009 V, 5.6σ | 1.859 ± 0.008 V, 5.9σ | 1.872 ± 0.008 V, 5.9σ |
| room for narrowest, vcm − V_cp | 1.969 ± 0.009 V, 5.8σ | 1.803 ± 0.008 V, 6.1σ | 2.128 ± 0.009 V, 5.8σ | 1.870 ± 0.009 V, 5.7σ | 1.882 ± 0.009 V, 5.7σ |
| bias-good, 10 µA | 4.159 ± 0.022 V, 15.6σ | 4.109 ± 0.019 V, 20.1σ | 4.179 ± 0.026 V, 12.2σ | 4.267 ± 0.025 V, 9.4σ | 3.971 ± 0.021 V, 25.7σ |
| bias-good, 9 µA | 3.976 ± 0.022 V, 24.3σ | 3.926 ± 0.019 V, 29.6σ | 3.997 ± 0.024 V, 20.6σ | 4.091 ± 0.024 V, 17.3σ | 3.826 ± 0.020 V, 34.1σ |
| bias-good, 10 µA, over the tuning floor of 3.70 V |  | 4.109 ± 0.019 V, 21.0σ |  |  |  |
| bias-good, 9 µA, over the tuning floor of 3.70 V |  | 3.926 ± 0.019 V, 11.6σ |  |  |  |

Settled was high at rep_top = ref_top in every sample, and the railed driver passed both ceiling trips in every sample.
The floor's spread of 10 to 16 mV leaves 3.0σ to 4.9σ in the 50 mV of a legal range, least at fast.
The room trips spread by 8 to 10 mV, which leaves 4.9σ or more, and the NMOS side trips 15 to 38 mV higher than the PMOS side at tt, slow and fast and 11 to 20 mV lower when cold, so the lower of the two sets each flag.
The ceiling trips spread by 7 to 8 mV, mostly the offset of their comparators, since the divider's ratio holds to a fraction of a percent.
At 9 µA the window current, and so the half-window, is 10% smaller, which leaves the upper edge at slow about 5.5σ.

The tuning floor comes from benches/flags_tune.sp, which `make flags` runs at slow ahead of the mismatch run.
It enables the analog with the wide range and k = 1 from sources, whatever bias-good says, and reads the loop 70 µs after the enable at each supply.
A supply counts as tuned when the replica ends within 0.25% of R_ref, and the floor is the lowest supply from which every higher one tuned.

| supply | replica against R_ref | rep_top − ref_top | vdd − V_cn |
|---|---|---|---|
| 4.5 V | −0.04% | −0.09 mV | 0.387 V |
| 4.0 V | +0.03% | +0.08 mV | 0.161 V |
| 3.8 V | +0.07% | +0.14 mV | 0.072 V |
| 3.75 V | +0.07% | +0.16 mV | 0.049 V |
| 3.7 V | +0.09% | +0.19 mV | 0.026 V |
| 3.65 V | +2.32% | +5.13 mV | 0.023 V, railed |
| 3.6 V | +4.96% | +10.98 mV | 0.023 V, railed |

The ceiling flag is set from 3.8 V down, because the wide range crosses its trip, vdd/30 under vdd, between 4.0 and 3.8 V at slow, and the loop keeps tuning under it until the driver rails at 3.65 V.

### Control logic

lofilter_ctrl (rtl/lofilter_ctrl.sv) runs on clk at vdd_dig.
rst_n clears every register at once and is released through two flops, so the logic acts from the third rising edge of clk after rst_n rises.
en, ceiling, floor, room_narrow, room_narrowest, loop_settled and bias_good each pass two flops, and the logic acts on the synchronised values (en_s and so on), which are those of two edges earlier.
fc_sel passes two flops as well and is then taken as the code only when two successive synchronised samples agree, so skewed bits never give a wrong code.
The code drives unit_en[3:1] as a thermometer (unit_en[i] high for code ≥ i, and only while en_s is high), and a change is the edge at which an agreed sample differs from the code.

Every rule below reads the values that the registers hold before the clock edge in question.
The logic is in one of four modes.

| mode | analog_en | what it waits for |
|---|---|---|
| off | low | en_s high with the preset complete, then bias |
| bias | high | bias_good synchronised, then run, or off for one more preset if it comes late |
| run | high | the range search and the settling wait; ready can rise only here |
| halt | low | en_s low; fault is high |

At any edge with en_s low the logic goes to off.
Off leaves for bias at the first edge with en_s high that comes at least PRESET_CYCLES (8) edges after off was entered, so the analog enable stays low for at least eight clocks whenever it falls and V_cn gets its full preset.
Reset clears the count, so the first enable after reset also waits for the full preset, counted from the release of rst_n.
Bias goes to run at the first edge with bias_good synchronised, unless more than BIAS_WAIT_CYCLES (16) edges have passed in bias.
bias_good that late means that vdd ramped with the analog enabled, so vctl was never preset and the loop can settle with V_cn near vss, and the logic then returns to off for one more preset, which is not counted as a restart.
analog_en is en_s while the mode is bias or run, narrow and narrowest give the range while en_s is high, and fault is high exactly in halt.

In run, an edge with bias_good synchronised low freezes the range search, the watchdog, the settling count and ready, so a short dip changes nothing, except that a change of fc_sel still reloads the settling count and clears ready.
At the fourth successive such edge the logic restarts, which means it returns to off and starts again from the narrowest range with a full preset.
The loop counts as settled at an edge at which loop_settled_s is high and floor_s is low.
In the tuning loop's second equilibrium, with the replica off and V_cn near vss, both current legs starve alike and the window can report settled, while the floor flag then shows the missing overdrive.
The watchdog counts the edges in run with bias_good high at which the loop does not count as settled and no range step is taken either way, and clears on a settled edge or a step.
At the 48th such edge (STALL_CYCLES) it restarts the loop.
From the edge of the second search on (below), each expiry counts one restart, and the fourth counted expiry without ready having risen in between goes to halt instead, so three counted restarts are tried (RESTART_LIMIT).
Earlier expiries restart the loop without counting, because a loop that tracks a supply ramp of 1 ms can sit at the edge of the settled window until vdd is up.
The restart count clears at an edge at which ready's register is high, and whenever en_s is low.
The logic counts the edges with bias_good synchronised high since the enable, in every mode, and at the 1024th (RESEARCH_CYCLES) it searches once more from the narrowest range by a restart that is not counted, if it is then in run and not in the narrowest range.
That edge is taken once for each enable, whatever the mode, and a restart already under way stands for the second search.
The ceiling margin shrinks by about half of any drop in vdd, so a search made while vdd still ramps with en high can settle in a range wider than the settled supply needs, and the second search finds the range again once vdd is up.
With en high, vdd must therefore reach its final value within 1 ms of crossing the bias-good trip (about 4.2 V at tt), and a restart on a loss of bias_good, which starts a new ramp, clears the count and arms the second search again.
At an edge at which both fall due, the watchdog's restart stands for the second search.

At every edge that leaves run, and in every other mode, the range returns to narrowest, the persistence, hold, window and block counts to zero, the settling count to START_CYCLES (64), and ready's register to low.
In run with bias_good high, an edge calls for a step one range wider when ceiling_s is high, floor_s is low, the range is not wide, and the hold after the last step is over.
The step is taken at the fourth successive edge that calls for it (PERSIST_CYCLES), and an edge that does not call for it starts the count again.
In run with bias_good high and ready's register high, an edge calls for a step one range narrower when the room flag of the range is high (room_narrow_s in wide, room_narrowest_s in narrow), ceiling_s and floor_s are low, the hold after the last step is over and no block is counting.
That step is taken at the sixteenth successive edge that calls for it (ROOM_PERSIST_CYCLES).
A narrower step opens a window of BOUNCE_WINDOW_CYCLES (64) edges with bias_good high, and a step wider taken inside it loads a block count with BOUNCE_BLOCK_CYCLES (1048576), which falls by one at each edge with bias_good high, and no narrower step is called for while it counts.
The window does not wait for ready, because the loop can settle just over the ceiling trip before the ceiling flag has persisted.
With both the ceiling and the floor set the range holds.
After a step either way, the next four edges (RANGE_HOLD_CYCLES) call for nothing, and the settled flag counts as stale until the first edge after them at which the loop counts as settled.

The settling count starts at 64 on entering run and falls by one at each edge with bias_good high, and a change reloads it with 16 (CHANGE_CYCLES) if it is below that.
ready's register is set at an edge at which the count is zero, no change is seen, the settled flag is not stale, no step either way is taken and the loop counts as settled, and it is cleared at any edge at which one of these fails.
ready is that register gated by the raw en pin, so it falls at once with en.

| parameter | value | clocks at 1 MHz |
|---|---|---|
| START_CYCLES | 64 | 64 µs from bias-good to the earliest ready |
| CHANGE_CYCLES | 16 | after a change of fc_sel |
| PERSIST_CYCLES | 4 | successive calls for one step |
| RANGE_HOLD_CYCLES | 4 | after a step |
| STALL_CYCLES | 48 | edges not settled before a restart |
| PRESET_CYCLES | 8 | least time with analog_en low |
| BIAS_LOSS_CYCLES | 4 | edges without bias-good before a restart |
| BIAS_WAIT_CYCLES | 16 | edges in bias after which bias-good counts as late |
| RESTART_LIMIT | 3 | restarts before halt |
| RESEARCH_CYCLES | 1024 | edges of bias-good before the second search |
| ROOM_PERSIST_CYCLES | 16 | successive calls for one narrower step |
| BOUNCE_WINDOW_CYCLES | 64 | after a narrower step, in which a wider step counts as a bounce |
| BOUNCE_BLOCK_CYCLES | 1048576 | 1.05 s without narrower steps after a bounce |
