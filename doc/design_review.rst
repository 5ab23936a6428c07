Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only
the requirements and the plan. They worked concrete cases through it by hand and reported only
faults they could show. A second review of the plan added three cases (S1 to S3), and a review
of the whole circuit at typical on the schematic added four (V1 to V4). The whole run after the
bank was recentred added one (V5), a review of the drawn core on its resistance-and-
capacitance extraction with the plan's layout sections added five (W1 to W5), and a review of
the core redrawn for its currents with the plan's extraction, CI-time and differential sections
added Y1 to Y5 and Z1 to Z5. The table keeps each
finding with its failing case, its severity, the fix, and the test or run that covers it.
"Pending" marks a run that does not exist yet; every pending item is also a row of
``signoff/pending``.

Runs are named by bench and corner as ``signoff`` names them, for example
``calibration@tt``. The core (lna_core with its bank and its tank decap) is drawn, and both
configurations simulate one netlist of it, Magic's R+C extraction with the fingers merged back
(note "Extracted core: one merged R+C netlist"); the other blocks are schematics. Each figure
says which netlist it comes from.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tank current returns from the bank (VSS) to the inductor (VDD) through only the
       ordinary decoupling and the bondwires, which lifts the whole tuning range above 2.44 GHz.
     - fatal
     - At least 100 pF from the tank supply VDDT to VSS, fed from VDD through 5 ohm, first in
       the decap block and since W2 as the tank decap inside the drawn core; the same package
       and supply network in every bench.
     - Rows ``tuning_range`` and ``calibration_peak``; ``make review`` runs the bench
       ``ordinary_decoupling``, lna_ac with the tank decap taken out of the core's netlist and
       the decap block replaced by 10 pF from VDD to VSS. Before the redraw, at tt, its gain
       peaks spanned 2.513 to 2.722 GHz and the best gain at 2.44 GHz was 6.5 dB, against 2.276
       to 2.615 GHz and 17.8 dB with the decap (``ordinary_decoupling@tt`` and ``lna_ac@tt``);
       it has not been run on the redrawn core.
   * - R2
     - μ falls below 1.05 above about 4 GHz with a lossless 2 pF output.
     - fatal
     - Rout, 5 ohm of rppd between the tank and RFOUT (8.7 ohm since V3).
     - Row ``stability`` (lna_stability, all 16 codes, 0.5 to 10 GHz, every corner).
   * - R3
     - Strobe, hold-cap reset and code change on one edge: the old cap is pulled down before the
       latch resolves, and the search runs to code 15.
     - fatal
     - Phase plan with one event per node per edge (isolate, strobe and code, reset, track);
       latch kickback under 0.5 mV.
     - Row ``calibration_peak``; the bench ``detector_latch`` (a 4% tank step in both orders,
       prints wrong decisions and kickback); the RTL testbench checks the edge plan.
   * - R4
     - The frequency-error budget does not close at a 4σ latch offset.
     - serious
     - Held swing of at least 250 mV, latch σ 2 mV, offset applied with each cap's sign in the
       model, numerical error counted; chopped comparison in reserve.
     - Row ``search_offset_4sigma``: the search RTL on each corner's own detector runs at +8 and
       -8 mV, 48 to 56 MHz at the four corners (``search_offset``, detector and latch on the
       schematic). Row ``model_forced_offset``: the model on the bank's own code spacing and the
       detector's measured transfer at ±8 mV, 33.8 to 38.3 MHz at the four corners (``model``,
       signoff's release run at 6b44db1) with the bank's fixed MIM at 0.98 pF, so that 2.44 GHz
       lies at least 3.5 codes inside the bank; with 1.0 pF it missed at ss_hot, 64.7 MHz (notes
       "Search: forced ±8 mV offset near the end of the bank" and "Bank: the fixed MIM's slip
       left the calibration inside its limit"; document "Real-number model").
   * - R5
     - The follower's pull-down drains the hold cap between RF crests, so the held value depends
       on the RF phase at isolation.
     - serious
     - Pull-down at the follower's source node, hold caps fed through an rppd.
     - Row ``detector_phase`` (isolation at two tone phases a quarter period apart, every corner).
   * - R6
     - M1's gate still settles during the search (Rb and the board DC block), so the held swing
       grows each step.
     - serious
     - While RST_N is low a transmission gate (MRB, MRBP) in series with 5 kohm (RBS) is placed
       across the 10 kohm Rb; 10 pF DC block; separate detector bias branch; gain and power from
       200 ns after done. The 5 kohm in series keeps a tone during reset from pumping the gate.
     - Row ``gate_drift`` (calibration, M1's mean gate voltage, budget 1 mV): at most 0.88 mV,
       at ss_cold, in the clean-clone CI run at 2b32796 on the merged R+C netlist (0.97 mV on
       the merged capacitance-only netlist in the CI run at 6905f78) (``calibration``, every
       corner). A bare
       transmission gate had left 4.24 mV at ss_cold.
   * - R7
     - Gain margin at ss_hot is about 1 dB once the loop resistance is counted.
     - serious
     - Ls, Gm with loop resistance, loaded Q 8 with Rout.
     - Rows ``gain`` and ``main_function`` at every corner.
   * - R8
     - The held-level window cannot hold from ss_cold to ff_cold.
     - minor
     - Follower gate biased from a replica follower.
     - Rows ``latch_decisions`` and ``detector_phase`` at ss_cold and ff_cold, where the
       zero-signal held level is 0.640 and 0.678 V. The crossing runs (``make crossings``,
       doc/crossings.md) give 0.641 to 0.760 V with no wrong decision.
   * - R9
     - An off bank switch sees 1.55 V drain to source at ff_cold.
     - minor
     - Off drains held near VDD/2.
     - Row ``switch_vds`` (calibration, every corner).
   * - R10
     - The CPU budget left out the model bench.
     - minor
     - 6 model samples a corner within CI's 30 minutes. The model bench makes its own block runs
       at every corner and sample, 136 to 185 s a run on one thread in the whole run at ff0f6c4
       (2 minutes 45 seconds at tt alone), 28 runs in all; its detector decks step at most 10 ps
       instead of 5 ps, which halves their time. ``.ci/run`` runs the project's tests beside the
       sign-off runs, and the latch offset bisection starts from a 20 mV bracket (one transient
       fewer at the same 0.08 mV step).
     - ``.ci/run`` prints each configuration's wall time: 27 minutes 3 seconds in all at
       ff0f6c4, after 30 minutes 37 seconds at 03dbe6d with the tests before the sign-off. The
       planted bank fault reruns the model row alone at two jobs under each of its two entries
       (24 model runs for ``model_calibration_peak``, 4 for ``model_forced_offset``), past CI's
       30 minutes, so both run with ``--release`` only (signoff/pending): 1820 s and 324 s in
       signoff's release run at 6b44db1, which caught both.
   * - S1
     - A cap tracks only 5 ns (2.5 RC) per step, so the held swing is below the 250 mV that the
       4σ budget assumes, and the search error at 4σ can pass 60 MHz.
     - serious
     - The held swing stays at 120 to 155 mV for a 0.3 V tank (``detector_phase``). The budget
       now closes without 250 mV, because the search compares codes 4 and 3 apart near the peak
       (V1) and each corner's own held step and spread are fed to the search RTL.
     - Row ``search_offset_4sigma`` (every corner) with rows ``held_step`` and ``held_spread``
       (``detector_visits``, every corner), and row ``model_forced_offset`` (see R4).
   * - S2
     - Two 1-bit hold controls cannot encode the five switch states of the sequence.
     - serious
     - Four controls, track_a, track_b, reset_a and reset_b, in peak_detector, enktune_lna and
       tune_fsm.
     - The RTL testbench checks the edge plan; the strobe log of ``calibration@tt`` shows both
       caps isolated at every strobe.
   * - S3
     - Reset released before the bias has settled freezes a wrong code.
     - serious
     - RST_N must stay low until at least 2 µs after VDD reaches 90% (datasheet). The calibration
       bench ramps the supply in 1 µs and releases reset exactly at that minimum.
     - Row ``bias_at_release`` (vbias at release within 4 mV, 5% of M1's current, of its final
       value) and row ``startup``.
   * - V1
     - The search decided near the peak at noise level. A held value carried part of the previous
       code's amplitude (16.7 mV spread at one tank amplitude, ``detector_visits@tt`` before the
       fix), and no two neighbouring codes differ by more than a 4σ latch offset of 8 mV, so the
       fine walk stopped up to 3.7 codes off in the RTL testbench.
     - serious
     - A 40 µA bleed pulls the follower's source down while both caps are isolated and neither
       is reset, so every visit starts from one state. The fine walk is replaced by a sweep of
       pairs 4 and 3 codes apart whose midpoints step by half a code; the final code lies
       between the last midpoint judged below the peak and the first judged above. The phase
       plan is unchanged. Notes: calibration-held-value-spread.md, search-offset-budget.md.
     - Rows ``held_spread`` (at most 4 mV) and ``held_step`` (at least 1.5 mV), the visit bench
       at every corner; row ``search_offset_4sigma`` (at most 60 MHz at ±8 mV, every corner);
       row ``calibration_mismatch`` (whole circuit, 4 mismatch samples at tt).
   * - V2
     - Worst gain 15.61 dB at ss_cold on the schematic, 0.6 dB above the limit before drawn
       parasitics.
     - serious
     - A replica cascode in bias_gen keeps M1 at its current ratio at 1.08 V, and the replica
       mirror gives 25% more current for the loss at cold and with wcs resistors
       (note "lna_core and bias_gen: gain at ss_cold"). Noise figure and S11 improve with it.
     - Row ``gain`` (lna_ac, every corner): 16.80 dB at ss_cold on the schematic, and the figure
       on the extracted core in the README.
   * - V3
     - μ 1.073 at ff_cold against 1.05.
     - minor
     - Rout 7 ohm instead of 5 ohm (1.090 at ff_cold on the schematic), then 8.7 ohm once the
       extracted core gave 1.072 there (note "μ on the extracted core"), about 0.55 dB of gain in all.
     - Row ``stability`` (lna_stability, every code and corner): 1.110 at ff_cold on the
       schematic, and the figure on the extracted core in the README.
   * - V4
     - Mismatch was only in the latch offset row at tt.
     - minor
     - The latch offset σ at every corner, and a short fixed-seed mismatch run of the whole
       circuit at tt. The crossing runs found 2.69 mV at ff, 85 C and 1.08 V, so the latch's
       cross-coupled nMOS pair went from 16/0.5 to 48/0.5 µm and its tail switch from 2 to
       1 µm wide (note "StrongARM: offset sigma above 2 mV at fast, hot and 1.08 V").
     - Row ``comparator_offset_corners`` (30 samples at each corner, at most 2 mV, the σ the
       ±8 mV case assumes), row ``calibration_mismatch`` (4 samples at tt), and the crossing
       runs (``make crossings``, document "Crossing runs": 1.01 to 1.61 mV after the resize).
   * - V5
     - calibration@tt ends on code 6, 35.0 MHz off, where code 8 lies 7 MHz from 2.44 GHz: the
       first visit of each hold cap after reset reads 23 to 37 mV high, because no source bleed
       precedes it, and the coarse walk compared code 8 on a later visit with code 4 on a first.
     - serious
     - Both hold-cap resets fall together on the rising edge where the reset synchroniser lets
       the logic go, one clock before the first step, so the 10 ns source bleed precedes the
       first visit of each cap as it does every later one; no clock is added (39 at worst).
       This is the edge plan's one reset release on a rising edge: both caps at once, isolated,
       before any cap has tracked. Note "Calibration: the first visit of each hold cap reads
       high".
     - The RTL testbench (row ``logic_bench``) checks the new edge and still fails any other
       reset release on a rising edge. ``calibration@tt`` with the change (``signoff sim``,
       extracted core): first visits within the later visits' held values, code 7, 16.09 MHz
       off, mismatch samples 15.73 to 16.56 MHz. The whole run of 2026-12-25 at ff0f6c4
       (extracted core): row ``calibration_peak`` 7.6 to 19.8 MHz over the four corners (16.1 MHz
       at tt, as the model's 16.1 MHz), row ``calibration_mismatch`` 15.7 to 16.6 MHz. With the
       fixed MIM at 0.98 pF (signoff's release run at 6b44db1): 13.5 to 16.8 MHz (14.6 MHz at
       tt, as the model's 14.6 MHz) and 14.6 to 15.0 MHz.
   * - W1
     - The drawn core passed only on a capacitance-only extraction: on Magic's R+C extraction of
       the same layout it gave 1.95 dB at its best code at tt, and the whole IP 2.5 dB with a
       noise figure of 4.02 dB. Every level change was one cut; the tank reached the bank through
       about 15 ohm of vias and the bank returned to vss through 60 to 80 ohm.
     - fatal
     - The core redrawn for its currents: arrays of cuts at every level change (drawn as patches,
       since Magic lumps an array at its centre), a TopMetal2 sheet over the bank and CF, each
       unit's bottom plate down a tab to its own track, the switches on wide buses, a Metal5 and
       TopMetal1 vss plane to the tank decap, the rfsrc strap to the edge, M1's gate fed from both
       ends, M1's and M2's guard rings tied to vss by metal. Notes "Core layout: single cuts in
       the tank loop", "RF current paths of the core and their resistance".
     - signoff/lna_core.toml on the R+C extraction at every corner: rows ``core_gain`` (at least
       16 dB), ``core_noise_figure``, ``core_s11``, ``core_stability``; the planted slip
       ``decap_single_cut``. Figures in the README.
   * - W2
     - The tank loop closed through the decap block, with no budget and no run that sees its
       resistance; 0.39 ohm there costs the last 0.75 dB at ss_cold.
     - serious
     - The tank decap (109 pF of thin-oxide nMOS under MIM, note "Tank decap") drawn inside the
       core beside CF, so the loop is one layout and one extraction; budget 0.15 ohm from the vss
       pin through the decap to the vddt pin.
     - The core's R+C rows with the decap in the loop; layout/path_resistance.py gives the loop
       0.025 ohm (note "RF current paths of the core and their resistance").
   * - W3
     - The budgets of the smaller bank bits ran the wrong way (62 mohm for the LSB).
     - serious
     - Bit k of weight w gets 0.5 ohm × 8/w, since the loss goes as R·(ωC)².
     - layout/path_resistance.py on the R+C netlist: 0.70, 1.50, 3.63 and 7.65 ohm for bits 3 to
       0 against 0.5, 1, 2 and 4 ohm; the switches' own strips are about half of bit 3's, and the
       four cost 0.14 dB in all (note "RF current paths of the core and their resistance").
   * - W4
     - A core gain row at the best code is about 0.4 dB optimistic against the specification's
       definition.
     - serious
     - The core's rows use lna_ac's definitions: the worst code whose peak lies within 60 MHz of
       2.44 GHz, S11 over the band for the tuned codes, μ over all 16 codes.
     - Benches core_ac, core_noise and core_stability on one fixture (benches/core_fixture.inc,
       the IP's own bias generator), every corner.
   * - W5
     - The whole IP's rows are judged on the merged capacitance-only netlist, which differs from
       the R+C truth by the wiring and by the fingers' model.
     - serious
     - The whole IP's small-signal benches and the model bench run on Magic's R+C netlist outside
       CI (``make rc_truth``), and lna_ac and lna_noise on Magic's capacitance-only netlist with
       separate fingers (then ``make wiring``, now part of ``make merge_check``), which gives
       the wiring's effect at every corner.
     - Superseded by Y1: both configurations sign off the merged R+C netlist, and
       ``make merge_check`` and ``make rc_truth`` run Magic's own netlists beside it.
   * - Y1
     - The signed-off netlists were not the truth: the core on Magic's per-finger R+C netlist,
       whose single fingers give M1 a third more gate capacitance than the kit's ng device (146
       against 109 fF) and whose 1,170 PSP instances made CI take 45 to 65 minutes, and the
       whole IP on the merged capacitance-only netlist, which leaves out 7 to 25 MHz of bank
       peak and 0.17 to 0.26 dB of noise figure.
     - serious
     - layout/merge_fingers.py writes one netlist from Magic's R+C extraction: fingers merged to
       ng devices, each device's terminals on a net joined with a correction for its strap, the
       tank decap split as its schematic draws it, wire-only nodes eliminated exactly. Both
       configurations name it (note "Extracted core: one merged R+C netlist").
     - tests/test_merge_fingers.py; ``make merge_check`` at every corner (paths within 2%, the
       wiring's effect within 0.05 dB and 2 MHz); ``make rc_truth`` on Magic's per-finger
       netlist at every corner. Figures in the README.
   * - Y2
     - Ccas's bottom plate reached the vss pin through single cuts and a 0.4 um Metal2 line 76 um
       long (71 ohm), with 23 ohm more from its top to M2's gates, in series with its own
       34 ohm: the cascode gates were not decoupled, and the path was not listed.
     - serious
     - Ccas returned to the vss plane through a Metal5 and TopMetal1 sheet with TopVia1 arrays,
       M2's gate buses fed from both ends through cut arrays; the path ``ccas`` in
       layout/path_resistance.py with a budget of 3 ohm (note "Core layout: the cascode gates
       were not decoupled").
     - The path reads 0.91 ohm. core_ac@tt and core_stability@tt before and after, on Magic's
       per-finger netlist: S11 -8.48 to -10.57 dB, μ 1.100 to 1.137, gain 17.47 to 17.18 dB;
       on the merged netlist: -9.80 to -11.00 dB, 1.097 to 1.119, 18.11 to 17.85 dB.
   * - Y3
     - .ci/run failed in 20 s where python3 is Debian's own, which refuses pip.
     - serious
     - .ci/run installs python3-numpy, python3-pytest and python3-matplotlib from Debian's
       packages where pip fails, and the klayout module into a virtual environment under
       build/ where it may not install it into the system.
     - .ci/run on a clean clone with Debian's python3 first on PATH (README).
   * - Y4
     - CI ran both configurations side by side, each on every core, so every wall time doubled
       and two benches' time-outs were raised to fit.
     - serious
     - ``signoff run -j`` gives the whole IP seven cores and the core one; the merged netlist
       makes the core's runs 30 s each; each bench's ``minutes`` is near twice its time alone.
     - .ci/run prints the build's and each configuration's wall time; figures in the README.
   * - Y5
     - The input match was centred high: S11 worst at the 2.40 GHz band edge.
     - minor
     - Lg, the application circuit's value, 10.2 nH (was 9.5) on the merged netlist (note
       "Input match centred on the merged netlist").
     - lna_ac and core_ac print S11 at 2.40, 2.44 and 2.48 GHz at every corner.
   * - Z1
     - The merge's path check could not fail: joining the terminals on both netlists reads the
       same by construction, while each finger's current no longer runs along its strap.
     - serious
     - A series resistor at each joined terminal for the difference between equal finger shares
       (P/I² on the per-finger netlist) and the joined reading; paths read with equal finger
       shares, a merged device taking one share for each of its fingers.
     - tests/test_merge_fingers.py (a strap fed from one end, 14/9 against 1 ohm; the decap's
       rows, whose gates share their poly); ``make merge_check`` at every corner.
   * - Z2
     - The CI budget did not hold with the four blocks drawn and left out the build.
     - serious
     - The plan's budget with the build under 3 minutes of wall time.
     - .ci/run's wall times per configuration and for the build (README).
   * - Z3
     - Differential version: switch nodes held at VDD/2 leave the MSB branch a Q of 1 or 2 at
       ss_cold.
     - fatal
     - Each switch node returned through rppd to the inverse of its code bit.
     - Pending: the differential version is not started (``signoff/pending``).
   * - Z4
     - Differential version: about 1 nH a side leaves 15.0 to 15.5 dB after allowances.
     - serious
     - About 0.8 nH a side and a differential gain target of 18 dB at tt.
     - Pending: the differential version is not started (``signoff/pending``).
   * - Z5
     - The tank decap's channel resistance is in no netlist.
     - minor
     - Listed as a term of the tank return in layout/path_resistance.py (29 mohm, the larger
       figure of the card's non-quasi-static form).
     - tests/test_path_resistance.py; the tank return reads 0.069 ohm with it (note "RF current
       paths of the core and their resistance").
