Review of the plan
==================

The plan (*Ustena architecture*) was reviewed before any design work, and the findings below are taken from the project's review document (*Design review*).
Table 1 holds the fourteen findings of the first review.
Table 2 holds the five later findings, 15 to 19, which came from a second reading of the plan and of the plan as changed after it (*Design review*, section Later review).
Each row gives the failing case, its severity, the fix and what covers it now.
The failing cases are the review's figures.
Step numbers are those of *Ustena architecture*, section Build order.

.. list-table:: Table 1. First review
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Kit-default devices bring their own tap rings.
     - Magic draws with ``guard 1`` by default. An 8-unit pair with one dummy at each end then holds 11 tap loops and fails the one-loop rule although the cell is correct, and every PMOS unit gets its own n-well and body net.
     - serious
     - Devices inside a primitive are drawn with ``guard 0`` and GuardRing supplies the only taps. PMOS units share one n-well. A lone ``ustena dev`` device keeps ``guard 1``, because with ``guard 0`` it fails LU.2 in Magic's DRC.
     - ``tests/test_pair.py::test_one_tap_loop_16_unit`` counts tap loops with klayout.db in the GDS of the 16-unit NMOS pair (one dummy at each end, psub ring) and requires exactly one. LVS of ``pair8_p`` (PMOS pair, nwell ring) in ``signoff run signoff/primitives.toml``, with one body net. The audit of the pair comes with build step 2.
   * - 2
     - The reference values cannot match H(s) on gain.
     - The loop resistors of *Design of Low-pass Anti-aliasing Filter with Variable Bandwidth* put ωp2 1.5 % high and Q at 3.24 to 3.29, which is 0.6 dB of gain error near 19 MHz. A 0.1 % shift of the zero moves the gain by more than 0.2 dB near the notch, so a 0.2 dB test rejects every mapping.
     - serious
     - Compare ωp1, ωp2, Q and ωz within 3 %, and require the chosen mapping to fit better than the next best one.
     - ``tests/test_reference.py::test_chosen_mapping_within_three_percent`` places the reference's values on the chosen mapping with ideal amplifiers and reads ωp1 +0.89 %, ωp2 +1.47 %, Q +2.40 % and ωz -1.40 % from the circuit's poles and notch. ``test_r4_and_r8_swapped_fail`` gives Q = 0.62 with R4 and R8 exchanged. ``test_chosen_beats_the_next_best_clearly`` holds the best mapping's RMS element error, 4.1 %, against the next best one's, 8.2 %. The report is *Comparison with the reference values*, written by ``python -m ustena.reference``.
   * - 3
     - An s_xfer model taken from H(s) cannot hold 0.5 dB.
     - At 28.4 MHz, where the gain is still above -40 dB, a 0.25 % shift of the zero or a 0.2 % shift of RC costs 0.5 dB.
     - serious
     - ``make views`` fits the model's coefficients to the tuned extracted response at tt, and the model is committed with its generator.
     - not built yet: build step 10. The model row at tt will cover it, together with a copy of the model whose zero is moved 0.5 %, which must fail the row.
   * - 4
     - The audit cannot tell mirror or bank units apart.
     - A 1:2:2 mirror has one gate net, so R B B C C reads as one device and passes. AA/BB and AABB/AABB land within one pitch of the centroid. MiM and resistor dummies have no gate.
     - serious
     - Units are told apart by drain (mirror), bit plate (bank) and terminals (string). The drawn sequence must equal the requested pattern slot for slot, and centroids must coincide within 5 nm. Dummy rules depend on the class.
     - ``tests/test_audit_patched.py`` applies deliberate test bugs to a copy of the package and draws with the copy: a 1:2:2 mirror at R B B C C, a pair at AAAA/BBBB (the AA/BB case with 8 units), and a pair at AABB. Each fails the pattern audit, and ``signoff run --only lvs`` on the AABB copy passes, which is why the audit exists. ``tests/test_audit_bank.py::test_finding_4_bit_4_in_one_corner_fails_pattern`` applies ``tests/faults/bank_bit4_corner.patch`` to a copy, draws a 5-bit bank with bit 4 gathered into a 4 × 4 block at one corner of the core, and requires the pattern audit to fail on point symmetry and on bit 4's centroid while the dummy audit passes. The same patch is the fault ``bank_bit4_corner`` in ``signoff/primitives.toml``, which ``signoff run`` applies on every run.
   * - 5
     - The RC spread is 2.75:1, not 2.3:1.
     - MiM dw moves the 2 µm unit by +21.6 % and -18.7 %. With the card's resistor tc the RC product spans 0.605 to 1.661. The bank first planned (24 + 31 Cu) sits at code 0 with RC 14 % high at ss cold.
     - serious
     - Every corner lands on a code from 1 to 30 (a new locked row). The first sizing, Cfix near 17 Cu and 29 Cu typical, still fell short (finding 15).
     - ``tests/test_tune.py::test_card_tc_code_matches_card`` tunes ss_cold at -40 °C and ff_hot at 85 °C with the resistance scaled by the card's body coefficient (codes 1 and 28), and ``test_corner_code_matches_card`` tunes all six locked corners (codes 4 to 23), each equal to the card's prediction. The filter's ac bench prints the code at every corner, and ``signoff run signoff/filter.toml`` meets tuning_code on the schematic with codes 4 to 23 (*The filter*).
   * - 6
     - ngspice gives res_xhigh_po no temperature coefficient.
     - The model gives 42 403 Ω at -40 °C and 42 396 Ω at 85 °C. ss_cold and ss_hot tune to the same code, and no corner exercises the temperature axis of the tuner.
     - serious
     - Size the bank from the card, run a study outside CI with the card's tc, and state the model's limit in the datasheet.
     - ``benches/res_temp.sp`` prints one 2 µm res_xhigh_po_0p35 segment at -40, 27 and 85 °C with the combined library that signoff loads: 14532.6, 14538.4 and 14522.4 Ω, so the finding holds for that library, and ``tests/test_res_temp.py`` runs the deck. The kit's second library (``libs.tech/ngspice``) does apply a coefficient (13278.9, 12014.9 and 11144.4 Ω), which is what the review of build step 3 saw (R8). The temperature study (*Tuning study with the card's temperature coefficient*, written by ``python -m ustena.tune --study`` and compared with a fresh run in ``tests/test_tune.py``) takes each set of passives to -40 °C and 85 °C with the card's body coefficient, and every case lands on a code from 1 to 28 since the design RC was fixed from the filter's schematic. The datasheet that states this limit of the model is not written yet.
   * - 7
     - Bank switches are in weak inversion at ss, 1.62 V, -40 °C.
     - With the body at vss, Ron × W is about 150 kΩ·µm, 100 times the ff hot value. An MSB switch sized at ff hot gives 0.3 rad of phase error. At ss with low passives (code 27 to 28), Q drops to about 1.6 and f3db to 10 to 11.5 MHz.
     - serious
     - Switches sit in an isolated p-well tied to vcm (Ron 10 times lower), with L ≥ 0.35 µm, and are sized at ss, -40 °C and 1.62 V for a bank phase error below 0.01 rad. A new locked corner ss_cold_low_rc and a new row holding f3db within ±5 % at every corner are added.
     - The switch cell ``switch_iso`` (nfet_01v8_lvt, W 2 µm, L 0.35 µm, two fingers, in a pwell_iso ring with the p-well on vcm) passes DRC and LVS in ``signoff run signoff/primitives.toml``, and ``Switch`` refuses L below 0.35 µm. The ring audit checks the deep n-well, and the fault ``deep_nwell_removed`` shows that it finds a missing one, which LVS of the cell alone does not. The filter's bank switches are 2^k × 2 µm wide for bit k at L 0.35 µm with the body on vcm, the width of the switch sizing study (*The bank cell*). On the schematic the ac bench at ss_cold_low_rc lands on code 24 and prints 3.91 and 3.90 mrad for bits 3 and 4, 7.81 mrad for the bank, a droop of -2.039 dB and f3db +0.88 % (*The filter*, ``signoff run signoff/filter.toml`` at commit 5a431b8); the extracted bank's figures are in *The bank cell*. ``tests/test_filter_sim.py`` holds a bit's printed phase error within 15 % of ω Ron C with Ron from the switch's own conductance.
   * - 8
     - The supply budget leaves nothing for the next release.
     - Four OTAs at 600 µA plus bias take 2.44 mA of the 2.5 mA, and the load-assist transconductor needs about 150 µA.
     - serious
     - The OTA limit is 500 µA. A budget table holds the load-assist share and a tuner that is powered down after tuning.
     - The ota row supply_current holds each OTA to 500 µA with its share of the bias; the op bench of ``signoff/ota.toml`` reads 412 to 429 µA on the schematic over the five corners (*The OTA*). The filter's op bench reads 1.599 to 1.784 mA over the six corners on the schematic, 1.714 mA at ff_cold (*The filter*).
   * - 9
     - CI does not fit in 60 minutes on 2 cores.
     - About 125 to 150 CPU minutes, from 5 tuning runs per sample at 4 s per ngspice start, audit faults that repeat DRC and LVS through ``ustena check``, long SNDR transients and two extractions of about 540 MiM units.
     - serious
     - Tuning and AC share one ngspice session, audit faults use ``--audit-only``, and the SNDR transient is fixed at 5 µs with a 0.5 ns step. CI is timed under ``taskset -c 0,1`` against a 50-minute target, with the stage times printed.
     - ``.ci/run`` prints the time of each stage, and the CI time under ``taskset -c 0,1`` is given in the closing note of this change. The faults ``ring_segment_deleted`` and ``dummy_removed`` in ``signoff/primitives.toml`` run ``ustena check --audit-only`` on a rebuilt ``pair4_n``, which takes about 2 s each and repeats neither DRC nor LVS. The filter's ac bench runs the tuning search and the AC sweep in one ngspice session, after a start run of one amplifier alone: 8 s at tt and 33 s at ff_cold, where analyses fall back on source stepping (single runs of this change outside signoff). The SNDR window is not built yet.
   * - 10
     - trnoise does not repeat under a fixed seed.
     - Over 50 bins the noise estimate scatters by 0.6 dB, so a 1 dB match fails one run in ten and an SNDR row that is met can fail at random.
     - serious
     - A 4 µs window (about 200 bins) with the bin count printed, and at least 1 dB of margin kept on SNDR.
     - not built yet: build step 7. The noise match on a small RC network will cover it, run 20 times in fresh processes with every run within 1 dB.
   * - 11
     - The tuner returns the floor rather than the nearest code, and clips without notice.
     - The error reaches a whole step, 4 % near code 1.
     - minor
     - The threshold is offset by half a step, and the code is printed and held to 1 to 30.
     - ``tests/test_tune.py::test_ideal_search_rounds_to_nearest`` runs the search with ideal elements and the time constant 0.02 of a step below and above the midpoints before codes 1, 16, 30 and 31, and gets the lower and the upper code. ``test_ideal_search_past_the_ends`` asks for codes -0.6 and 31.6 and gets 0 and 31, printed as they are. The replica's fixed part is half a unit short, which sets the threshold half a step off.
   * - 12
     - The loop rows cannot be met in a lossless integrator.
     - β at 100 kHz is about -44 dB, so 50 dB of loop gain would take 94 dB of OTA gain. CMFB1's loop lies inside the extracted cell.
     - minor
     - Measure in the first-order section's lossy integrator (β near 0.45). The CMFB margin method is compared once with a probe on the schematic.
     - The OTA loop bench probes the first-order section's lossy integrator. ``tests/test_ota_sim.py::test_the_probe_loop_gain_equals_a_loop_broken_at_the_gates`` holds the probe's loop gain at 100 kHz within 0.3 dB of the same loop cut at the input pair's gates, and within 1 dB of the gain in place times β = 0.5. ``test_the_control_net_probe_equals_a_cut_at_the_load_gates`` holds each CMFB probe within 0.5 dB of a cut at the load gates at 1 MHz.
   * - 13
     - The output stage's drive is understated.
     - The feedback resistors and the CMFB2 divider add to the load's 35 µA, giving about 50 µA peak per side.
     - minor
     - Budget 50 µA per side.
     - The OTA op bench loads each output with 10 kΩ and the feedback resistor ``rf`` to vcm. Each output stage load carries 134 µA at tt, and *OTA operating point* shows the second stage in saturation with the outputs at vcm ± 0.35 V through a unity inverting stage with those loads at ss, 1.62 V and -40 °C. The loop bench loads the amplifier with the first-order section only, so the output stage's own loop waits for the filter's loop bench (build step 7).
   * - 14
     - The OTA's load moves with the bank code.
     - Off bits hang (31 - code) × Cu on the output, about 240 fF at code 5 and 65 fF at code 24 with the bank of finding 15, so the Q enhancement moves with the corner.
     - minor
     - Run the loop bench at each corner's code.
     - The OTA loop bench prints the loaded unity-gain frequency at codes 4, 12 and 23, the lowest, typical and highest that the corners tune to: 788, 909 and 1242 MHz at tt (*The OTA*). ``tests/test_ota_bench.py::test_the_loop_bench_codes_are_the_readme_extremes`` ties the codes to the tuning table.

.. list-table:: Table 2. Later review
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Codes 1 to 30 do not cover the card's RC spread.
     - With Cfix = 17 Cu and 29 Cu typical, ss cold (RC 1.661) needs 29/1.661 = 17.5 Cu, which is code 0, and ff hot (RC 0.605) needs 29/0.605 = 47.9 Cu, which is code 31. Codes 1 to 30 span only 47/18 = 2.61:1 against the card's 2.75:1. The simulated corners (0.691 to 1.398) stay inside the range because ngspice gives res_xhigh_po no temperature coefficient, so no row shows the fault.
     - serious
     - Codes 1 to 30 must cover the card's spread with half a step to spare at each end. That needs 1.661 (Cfix + 0.5) ≤ 0.605 (Cfix + 30.5), so Cfix can be at most 16.7 Cu. The bank uses Cfix = 14 Cu with its parasitics counted and 26 Cu typical (code 12). The card then asks for codes 1.7 to 29.0 and the simulated corners for codes 4.6 to 23.6. The temperature study fails when any of its cases needs a code outside 1 to 30.
     - ``python -m ustena.design`` refuses a bank for which any locked corner, with the card's body coefficient, needs a code outside 0.5 to 30.5. With the card's own terms and the design RC from the card's formulas the corners needed codes 1.84 (ss_cold) to 28.71 (ff_hot), and ``tests/test_design.py::test_fixed_part_bound`` and ``test_typical_code_bounds`` pass 16 fixed units and typical codes 10 and 12, and refuse 17 fixed units and typical codes 9 and 13. With the design RC fixed from the filter's schematic at tt (*The filter*, section Design RC) the corners need codes 1.38 (ss_cold) to 27.76 (ff_hot) with the card's terms, and the temperature study (finding 6) lands on codes 1 to 28. The tuning_code row is met on the schematic at every corner (codes 4 to 23). Since finding 27 the bank is sized with its extracted wiring, and ``python -m ustena.design`` refuses a card case outside codes 1.5 to 29.5 and a simulated corner outside 3 to 28 (*Filter synthesis*, section Bank range): 12 fixed units, typical code 14, card cases 3.65 to 28.84, and the tuning_code row met on the schematic at codes 6 to 24.
   * - 16
     - The summing output stage can ring near 200 MHz while every row passes.
     - The stage has resistive feedback only. About 17 kΩ at its virtual ground against 100 fF of OTA input and wiring capacitance is a pole near 1/(2π × 17 kΩ × 100 fF) = 94 MHz inside the loop, and a 1 GHz OTA then crosses unity loop gain near 200 MHz with about 25° of phase margin. The loop bench probes only the first-order section, the ac bench stops at 100 MHz and SNDR counts only 0.5 to 50 MHz, so no bench would see the ringing.
     - serious
     - Two locked rows are added to the filter table. stage_margin holds loop.stage_pm_deg at 30° or more, the least margin of the differential and common-mode loops of the four stages, probed in the extracted filter at each corner's code. out_of_band_power holds sndr.hf_dbc, the output power from 50 MHz to 1 GHz, at -40 dBc or less.
     - not built yet: build steps 7 and 8. The filter loop bench and the sndr bench at every corner will cover it, with a copy of the filter whose summing stage's OTA is slowed until its margin falls below 30°, which must fail stage_margin. Both rows are already in the project's copy of the locked filter table (``signoff/filter.limits.toml``) and stand under the pending row ``filter:*`` until the filter is built.
   * - 17
     - The dummy audit passes a bank whose top and bottom dummy rows are missing.
     - A 6 × 8 bank drawn without both dummy rows still has a tied dummy at every row end, and a pattern string that names only the active units still matches. Both the dummy and the pattern audit pass.
     - serious
     - The bank's pattern string names every slot of the grid, the dummy ring included. The dummy audit requires a tied dummy at every slot of the ring, corners included.
     - ``tests/test_audit_bank.py::test_finding_17_dummy_gone_from_the_middle_of_the_top_row`` deletes the dummy at column 5 of the top row of a 5-bit bank (7 × 11 grid) and requires the dummy audit to name the missing slot and the pattern audit to read the row as ``DDDDD-DDDDD``. Further cases remove a corner dummy, remove the whole top row and cut a dummy's plate tie. The fault ``bank_dummy_removed`` in ``signoff/primitives.toml`` patches CapArray to leave out the same dummy, and ``ustena check --audit-only`` must say that a dummy is missing.
   * - 18
     - A common-mode probe at the OTA's output pins cannot see CMFB2.
     - The divider and its error amplifier sit inside the OTA cell. The only common-mode path through a probe at the pins runs through the feedback network into the input pair, which rejects it. In the review's behavioural run that probe never crossed 0 dB, even with CMFB2 set unstable on its control line.
     - serious
     - Each CMFB loop is probed on its own control net inside the cell, by moving the load gates onto a new node of the netlist. A loop with no 0 dB crossing fails the bench.
     - The OTA loop bench probes CMFB1 on ``cmc1`` and CMFB2 on ``cmc2`` by moving the load gates onto a new node, and fails on a loop with no 0 dB crossing; cm_pm_deg reads 57.4° to 72.8° on the schematic. Each probe's loop gain is compared with a cut at the load gates (finding 12's row). The filter loop bench's stage_margin and its slowed-CMFB2 fault are not built yet (build steps 7 and 8), pending row ``filter:*``.
   * - 19
     - The bank's pattern audit only compares the drawing with a string that CapArray writes itself.
     - ``ustena caparray --bits 5 --dummies`` takes no pattern, so a placement that gathers bit 4 into a 4 × 4 block at one corner of the 5 × 9 core is written into the record too. GDS and string agree and every ring slot holds a dummy, so all three audits pass with bit 4's centroid about 2.5 pitches off centre. The plan's own example string for a 3-bit bank gave bit 2 one unit instead of four.
     - serious
     - A bank's string must obey the bank's rules. Bit k holds exactly 2^k units, the core has an odd number of rows and of columns with bit 0 on its centre slot, and everything else comes in point-symmetric pairs. The centroid of each bit and of the fixed part, computed from the GDS, lies on the centre within 5 nm. CapArray refuses a core with no centre slot. We counted the plan's new example, ``DDDDD/D212D/DF0FD/D212D/DDDDD``, against these rules. Bit 2 holds four units on the core's corners, bit 1 holds two above and below the centre, and bit 0 holds the centre slot alone. The two fixed units sit left and right of the centre, and all 16 ring slots are dummies.
     - ``ustena/audit_bank.py`` holds the record's string to these rules and measures each group's capm centroid against the bank's centre. ``tests/test_audit_bank.py`` runs the patch of finding 4, strings that break each rule (a wrong weight, the centre slot not bit 0, an even core, a slot whose reflection differs, a wrong fixed count), and the centroid limit at 5 nm (passes) and 10 nm (fails) on a bank whose bit-1 units were moved. CapArray refuses a size whose core has no centre slot, because it only draws cores of odd rows and columns. The example string of the plan passes the rules in ``tests/test_audit_bank.py::test_rules_pass_the_plan_example``.

An earlier version of this document gave the bank rule of finding 15 as Cfix at most 15 Cu and about 27 Cu typical.
That rule is replaced by the plan's figures above (Cfix = 14 Cu and 26 Cu typical).

Review of the plan for banks, strings and the isolated p-well
-------------------------------------------------------------

Before build step 3 the plan for CapArray, ResArray and the isolated p-well ring was given to one fresh reviewer together with the specification of the primitives (the locked table with its corners and the row caparray_dnl) and the plan's sections Primitives and Impedance level and capacitor banks.
The reviewer worked cases by hand and with single-device Magic and ngspice runs of its own, and reported the ten faults of Table 3.
The column "Done" says what this change did with each.

.. list-table:: Table 3. Review of the plan for build step 3
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix proposed
     - Done
   * - R1
     - A core rule of least area alone collapses to one row.
     - With an even fixed part 2^N − 1 + F is odd, so a 1 × n grid always fits exactly (3 bits and F = 0 give 1 × 7). 12 fixed units and two inner dummies in a 5 × 9 core, which the plan keeps as a fallback, cannot be chosen.
     - serious
     - Bound the aspect, take the least area, then the squarest, and fill spare pairs with inner dummies.
     - The core has at most 2R − 1 columns for R rows (``ustena/caparray.py::core_shape``, tested for 1 to 46 units). Inner dummies are not drawn: a size that leaves spare slots, such as 5 bits with 12 fixed units, is refused with a message (``tests/test_caparray.py::test_refusals``). This stays a limit of the bank.
   * - R2
     - The order in which pairs are handed out is not defined.
     - Every group starts at the same share, and the tie-break decides the 3-bit placement (high bit first or low bit first give different cores).
     - minor
     - State the distance, the order of equally distant slots and the tie-break.
     - Pairs are sorted by distance from the centre, then by angle, and a tie goes to the group with more pairs, then to the higher name. The resulting ``caparray3`` string is given in the bank's document and tested.
   * - R3
     - Routing parasitics do not scale with bit weight.
     - Each bit's tracks, stubs and bus add a fixed part whatever its weight. The reviewer's estimate for a 5 × 9 core was −0.33 LSB at tt and −0.41 LSB at ff, and −0.51 LSB with a common-plate exit beside a bit track.
     - serious
     - Keep the common plate's crossings and exit away from the bit tracks, stop tracks at their last unit, and record the extracted capacitance of each bit.
     - The common plate leaves on its own track in the channel below the lowest core row, where no bit track runs, and tracks stop at their last unit. On the extracted ``caparray5`` the worst step is −0.141 LSB at tt and −0.169 LSB at ff, both at code 16, and the per-bit excess is given in the bank's document.
   * - R4
     - capm.11 sets the channel height.
     - Met3 of another net must keep 1.34 µm from any capm.
     - minor
     - Size the channel for it.
     - Met3 of another net keeps 1.2 µm from every bottom plate and so 1.4 µm from capm. All three banks pass DRC in ``signoff run``.
   * - R5
     - Inner dummies' plate ties contradict the audit.
     - A dummy inside the core ties its top plate to a bottom plate that is on the common plate, so both plates sit on com and not on vss.
     - minor
     - Keep both on com and let the audit accept it, or route the dummy to vss.
     - Inner dummies are not drawn (see R1).
   * - R6
     - The bank has no substrate tie.
     - With the substrate node floating, com couples to each bit through the substrate.
     - minor
     - Add a psub ring, or ground the substrate in the bench.
     - The netlist that signoff extracts ties the bank's ``untied_substrate`` node to ground through 1 mΩ (read in the bench's ``cells.spice``), so the bench sees no series path. A tap for the bank comes with the filter's layout.
   * - R7
     - The centroid reference is ambiguous.
     - The generator's capm sits 0.73 µm left of its plate's centre, so centroids measured against the slot grid miss by 0.73 µm.
     - minor
     - Use the capm centres.
     - The audit takes capm centroids and measures them against the centre of all units' capm, ring included.
   * - R8
     - ngspice does apply a temperature coefficient to res_xhigh_po_0p35.
     - A 2 µm segment at tt read 13.28 kΩ at −40 °C, 12.01 kΩ at 27 °C and 11.14 kΩ at 85 °C in the reviewer's run, against finding 6.
     - serious
     - Drop the note that the model has no coefficient and work the corner span again.
     - Both were right about different libraries. The combined library, which signoff loads, gives 14532.6, 14538.4 and 14522.4 Ω (``benches/res_temp.sp``), and the second library of the kit gives the reviewer's figures. The finding 6 row above and the resistor string's document say so. Build step 4 sizes the bank and runs the temperature study with the card's body coefficient on top of what ngspice simulates (finding 15's row).
   * - R9
     - The 0p35 model moves only about ±6 % at the resistor corners.
     - At 27 °C the segment read 12.75 kΩ high and 11.28 kΩ low, and the MiM unit 9.30, 11.01 and 7.50 fF. The simulated RC then spans 0.700 to 1.385.
     - minor
     - Name the model that Magic extracts and carry its figures.
     - signoff loads the combined library, whose corners move the segment by ±15 % of its body and ±12.5 % of its heads, and the MiM unit to 11.24 fF and 7.52 fF. The bank is sized against that library's card in build step 4 (finding 15's row), and the tuner simulates with it.
   * - R10
     - The isolated p-well ring is incomplete.
     - The n-well must reach 0.4 µm outside and 1.03 µm inside the deep n-well edge, so the ring is at least 1.43 µm wide. Deep n-wells keep 6.3 µm apart. The ring audit's single loop rejects a two-loop ring.
     - serious
     - Draw the n-well ring across the deep n-well edge, hold a bank's switches in one tub, and split the ring audit by kind.
     - The n-well ring is 1.43 µm wide and reaches 0.40 µm outside and 1.03 µm inside the deep n-well's edge, which one grid step less fails in both decks. The ring audit reads a pwell_iso ring as two nested tap loops with the deep n-well under the inner one (``tests/test_audit_iso.py``). The switch cell holds one switch. Holding all of a bank's switches in one tub, as the deep n-well spacing of 6.3 µm asks, belongs to the filter's layout (build step 8). The bank switch's own document gives the sizes and rules.

Findings of build step 4
------------------------

Synthesis and the tuning stand-in turned up three things that the plan did not foresee.
None eased a limit, and each is handled as the last column says.

.. list-table:: Table 4. Findings of build step 4
   :header-rows: 1
   :widths: 3 20 35 40

   * - No.
     - Finding
     - Case
     - Done
   * - S1
     - The plan's Q rise for a slow amplifier is twice what this filter shows.
     - The plan gives roughly 4Qωp2/ωt, 21 % for a 1 GHz amplifier. The circuit solver gives +12.0 % for the node-scaled filter, close to 2Qωp2/ωt (10.5 %), because a fully differential loop has two integrators and no inverter.
     - ``tests/test_synth.py::test_unpredistorted_q_rises_as_by_hand`` holds the solver to 2Qωp2/ωt within 25 %. Predistortion solves for the circuit's own pole pair, so it does not depend on either rule (*Filter synthesis*, section Predistortion).
   * - S2
     - Poly CD moves no resistor.
     - The card widens res_xhigh_po by twice sw_polycd, which the ss and ff corners move by 5.5e-9, but it adds that figure in metres to a width in microns. ngspice gives the same segment at tt, ss and ff (3548.3 Ω), against 3.9 % had the width moved.
     - ``ustena/cards.py`` follows the card as written, and ``tests/test_tune.py`` holds the simulated string to the card's figure at every corner.
   * - S3
     - A tuner replica of one segment follows its own mismatch.
     - One 0.35 µm × 0.51 µm segment mismatches by about 11 % (one standard deviation) by the kit's term, so one sample tuned to code 14 against 12.
     - The replica is a string of 64 segments, about 1.4 %, and the design table names its length. ``tests/test_tune.py::test_mismatch_sample`` requires a sample within one code of tt.

Third review
------------

A reading of the built primitives by Magic extraction found findings 20 and 21, and one fresh reader of the plan as changed for them found 22 to 26 (*Design review*, section Third review).
The failing cases are the review's figures, and the last column says what covers each finding now.

.. list-table:: Table 5. Third review
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - ``signoff``'s R+C extraction counts every net's coupling capacitance twice.
     - In the R+C netlist of ``mirror122_p``, db has 6.96 fF of coupling to its neighbours and again 6.96 fF to the substrate, which the C-only extraction does not hold.
     - serious
     - Every row that depends on capacitance reads a C-only extraction, and R+C is used only where DC wire drop sets the figure.
     - The primitives' configuration extracts ``mirror122_p`` R+C for its ratio and every other cell C only. The match bench reads ``mirror144_n`` (C only) and not ``mirror122_p`` (*Differential pair*, section Match bench). The filter's figures from both modes are not built yet: build step 8, pending row ``filter:*``.
   * - 21
     - Matched nets of a pair or mirror see different neighbours.
     - The band ga, gb, da, db, rail gave ``pair8_n`` ga 8.72 fF against gb 10.41 fF, and ``mirror122_p`` db-ref 2.92 fF against dc-ref 0.81 fF.
     - serious
     - Tracks of matched nets are placed so that the two sides are interchangeable in the wiring, and the row net_match holds the worst asymmetry within 2 %.
     - The band rail, da, rail, ga, gb, rail, db, rail with stubs across it and rail walls between units, and the mirror's band with ``ref`` in the middle (*Differential pair*, section Wiring). Rows net_match_pair8, net_match_pair16 and net_match_mirror144 in ``signoff/primitives.toml`` give +0.49 %, +0.32 % and +0.76 % in the run at commit b7507f1. ``tests/test_match_sidewall.py`` holds one extracted met2 coupling, 2.174 fF, to the tech file's sidewall figure of 2174 aF within 10 %.
   * - 22
     - C-only extraction leaves the bank switch path without wire resistance.
     - At ss_cold_low_rc, 0.01 rad at ωp2 allows about 540 Ω in the path, and 60 µm of minimum-width met2 alone is about 54 Ω.
     - serious
     - The filter's R+C twin at tt and ss_cold_low_rc prints the bit phase errors and the op figures, and the phase-error budget adds the twin's path resistance to Ron.
     - not built yet: the filter's layout, pending row ``filter:*``.
   * - 23
     - A band above one row cannot be mirror-symmetric with short stubs.
     - With rail, da, ga, gb, db, rail each db stub is 1.38 µm longer than da's, and ga crosses db on another layer than gb crosses da.
     - serious
     - Every stub of a matched net runs across the whole band, or two mirrored rows share one band.
     - Every stub of A and B runs across the whole band to the outermost signal track. ``tests/test_band.py`` draws a four-unit ABBA pair and requires the four units' met1 gate stubs to be alike and their met3 drain stubs to end at one height, and requires the band orders of Pair and Mirror to read the same backwards with the twins swapped. Rows net_match_pair8 and net_match_pair16 as for finding 21.
   * - 24
     - net_match compared only totals and cross couplings.
     - A mirror's C(db, dc) is one capacitor, so an order ref, db, dc, rail passes on totals with db-ref 2.7 fF against dc-ref near 0.
     - serious
     - Compare the two sides under the swap of A and B: totals, every coupling to a third net, and the cross couplings.
     - ``ustena/match.py`` compares all three kinds. ``tests/test_match.py`` moves 1 fF of coupling from ``s`` on one side to ``da`` on the other at equal totals of 10 fF and requires the worst comparison to be C(ga, s) against C(gb, s) at 10 %, past the 2 % limit.
   * - 25
     - A relative limit on near-zero couplings is undefined.
     - Shielded cross couplings of 0.02 to 0.03 fF make 2 % a fraction of an attofarad, and two zeros give 0/0.
     - serious
     - Every difference is a percentage of the two nets' mean total.
     - ``ustena/match.py`` divides by the mean total of the twin. ``tests/test_match.py`` compares zero couplings on both sides (equal) and a twin with no capacitance at all (refused).
   * - 26
     - ``signoff`` extracts a cell in one mode.
     - ``mirror122_p`` is R+C for its DC ratio, so a C-only reading of it does not exist in the configuration.
     - serious
     - The same GDS is listed twice under two cell names where both modes are needed, and net_match reads ``mirror144_n`` (C only).
     - net_match reads ``mirror144_n``. The one C-only figure for ``mirror122_p`` in *Differential pair* comes from a separate Magic run outside the configuration. The filter's R+C twin is not built yet: the filter's layout, pending row ``filter:*``.

Review of the OTA's layout plan
-------------------------------

Before the OTA was drawn (build step 6), one fresh reader was given the plan, the locked OTA specification and the OTA's device table, and nothing of the code, and reported the ten findings below.
The failing cases are the reader's, some from hand figures that no extraction has checked.
The plan it read asked for MiM leads on met3 and said nothing of where the leads of the two columns cross, so findings 1 and 2 were fixed in the drawing before the first run.

.. list-table:: Table 6. Review of the OTA's layout plan
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - MiM plates led out on met3 would cross every met3 column between them and the channel.
     - ``cd2p``'s bottom plate (outp) would short to any column it crosses.
     - serious
     - Each plate goes down to met2 through via2 beside the plate, and enters the channel as every other lead does.
     - ``ustena/mim.py``. DRC and LVS of the block in ``signoff/ota.toml``, passed at commit 343c1c1.
   * - L2
     - Leads of the left and the right cell of a row share the channel on met2 with no rule for their heights.
     - A left lead to a column at x = 12 µm and a right lead to one at x = 6 µm, 0.1 µm apart in y, overlap from 6 to 12 µm.
     - serious
     - The right cell of a row is raised in 0.5 µm steps until no lead of it comes within 0.46 µm of a left lead where both cross the channel.
     - ``Block.meet`` in ``ustena/place.py``. DRC and LVS as for L1.
   * - L3
     - The fault's met1 strap between the met3 output columns touches neither.
     - With no via under it the strap joins nothing, LVS still matches, and the fault is not caught.
     - serious
     - A via1 and via2 stack at each end of the strap.
     - ``tests/faults/ota_outputs_shorted.patch``. signoff's faults check at commit 343c1c1: "the ports outp and outm are shorted".
   * - L4
     - The MiM units have no ring and ``m7`` is a lone device, so the ring audit cannot pass on them as planned.
     - A clean build would fail the ring verdict on ``c1``, ``c2``, ``cd2p`` and ``cd2m``.
     - serious
     - A MiM's ring and dummy verdicts are not judged and its one capm is checked against the record's size. The reader also proposed drawing ``m7`` in the followers' cell as a third gate group (ABCCBA), so that the replica matches the followers.
     - ``audit_mim`` in ``ustena/audit_block.py`` and ``tests/test_block_audit.py``. ``m7`` (``replica``) is a lone Device drawn inside a psub ring of Ustena's own, which the ring audit reads; ``tests/test_ota_replica.py`` plants an open ring there and ``ustena check --audit-only build/ota`` fails on it. It is not in the followers' cell, because no primitive holds three gate groups.
   * - L5
     - A placement check by cell name and position within 1 nm misses swaps, mirrors, arrays and extra instances.
     - Swapping ``cd2p`` and ``cd2m`` or mirroring ``bias_n`` would pass.
     - serious
     - Each placement is its own cell. Position, angle, mirror, magnification and array are compared exactly in database units, and an instance that the record does not list fails.
     - ``placement`` in ``ustena/audit_block.py``. ``tests/test_block_audit.py`` moves a cell by one database unit and by 1 µm in both orders, mirrors, rotates, doubles, drops and adds an instance. ``tests/test_ota_block.py`` moves the input pair one unit pitch in the block's record.
   * - L6
     - The CMFB probe keeps a gate only where the drain is on the control net, and an extraction may list a diode's drain as its source.
     - A unit of ``m23`` written with its source on ``cmc2`` would have its gate moved, and the CMFB2 loop would be another loop.
     - serious
     - A device with either end on the control net counts as a diode and keeps its gate.
     - ``probed`` in ``benches/ota.py`` and a case in ``tests/test_ota_bench.py``. The reader's second proposal, that the bench require the moved devices to be exactly the units of ``m3``, ``m4``, ``m18`` and ``m19``, is not built: open.
   * - L7
     - The saturation margin and the probes need the schematic's net names in the extracted netlist.
     - Nets named only by labels in subcells would come out with hierarchical names.
     - serious
     - Every net's column is labelled in the top cell.
     - The op and loop benches ran on the extraction at all five corners at commit 343c1c1. The run also found a note from source stepping in the middle of a printed value, because ngspice writes its printout into a pipe in 4 kB blocks, so ``ustena.spice`` now runs ngspice under stdbuf with line-buffered output (``tests/test_spice_batch.py``).
   * - L8
     - No budget for the wiring capacitance of sensitive nets.
     - inp beside inm over 80 µm couples about 6.4 fF.
     - minor
     - Empty places between twin columns, the CMFB2 group (divider, ``cd2p``, ``cd2m``, ``amp2``) in neighbouring rows.
     - The extraction at commit 343c1c1 gives C(inp, inm) 8.7 fF and 83 fF to 86 fF on each output, which lower the loaded unity-gain frequency by a third (*The OTA*, section Results). No limit on them is written yet: open, for the filter's layout.
   * - L9
     - Several matched cells fall short of the matching rules.
     - ``loads2`` as ABABABABAB puts A's centroid one pitch from B's, and twin columns differ in length.
     - minor
     - Twin columns are drawn to the same length. Every pair and mirror already had one dummy at each row end.
     - ``TWINS`` in ``blocks/ota.py``. ``loads2`` keeps ABAB: open.
   * - L10
     - A resistor drawn at another width would extract as another device class.
     - res_xhigh_po at any width but 0.35 µm is not ``sky130_fd_pr__res_xhigh_po_0p35``.
     - minor
     - Resistor strings draw the kit's 0.35 µm bodies only, for both res_high_po and res_xhigh_po.
     - ``kit.RESISTORS``. LVS at commit 343c1c1.

Fourth review
-------------

Before the filter's layout, one fresh reader worked the layout step of the plan through its parts: the extracted bank against the tuning replica, the summing stage's loop with the design table's resistors, and CI's time with extraction (*Design review*, section Fourth review).

.. list-table:: Table 7. Fourth review
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The tuning replica does not see the bank's wiring, and 14 fixed units leave the card's spread without a code.
     - The extracted bank reads about 1 fF a unit over the model, and the replica is built from model units. Trimmed at tt, the card's slow cold case needs code -0.2.
     - serious
     - The replica's units carry the bank cell's extracted wiring, and the bank is sized in extracted units with about 12 fixed units and inner dummies in the spare core slots.
     - The bank cell's change. ``make bank-rc`` measured 0.99 fF a unit (10.235 fF extracted against 9.245 fF on the schematic at tt) into ``blocks/bank_rc.toml``, the design table holds 12 fixed units and typical code 14, the card cases need codes 3.65 to 28.84 and the simulated corners 6.38 to 23.75, and CapArray draws the two spare core slots as inner dummies, which the audit checks (*The bank cell*).
   * - 28
     - The summing stage misses stage_margin by the plan's own model.
     - x4 sees 22.9 kΩ with β = 0.403, and with 100 fF there a single-pole 909 MHz amplifier crosses at 152 MHz with 24.5° of margin, below the locked 30°.
     - serious
     - One MiM unit across each rf, OTA4 placed where its strings meet, and a budget for the wiring on x4.
     - Not built yet: the loop bench and the lead capacitor, pending row ``filter:spec:stage_margin``.
   * - 29
     - The R+C twin and the fault's re-extraction do not fit CI's time as planned.
     - The drawn filter has 462 MiM units, the faulted copy 616, and a whole R+C twin would run every bench at every corner.
     - serious
     - The filter's twin runs the op bench only, the bit phase errors with path resistance come from the bank cell's own twin, and a hand figure covers the x wire.
     - In part: the bank cell has its R+C twin ``bank_rc`` with the bank_phase bench alone (*The bank cell*). The filter's twin, the x wire's hand figure and the stage times' budget wait for the filter's layout.

Fifth review
------------

The first bank cell's extraction gave the plan new sizing rules for the bank, which one fresh reader checked with ngspice on the kit's models (*Design review*, section Fifth review).
Findings 30, 31, 32 and 34 belong to the bank's re-drawing and finding 33 to the filter from its extracted cells.

.. list-table:: Table 8. Fifth review
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The per-bit series-switch rule has a floor that width cannot pass.
     - ω Ron (C_bit + C_t) with C_t about 1.3 fF/µm a side reads 1.21 mrad for one unit at 800 µm, at ss_cold.
     - serious
     - The per-bit rule is dropped, and the width is chosen at the least total excess phase (finding 31).
     - ``benches/bank_sizing.py`` (*Bank switch sizing*) reads the floor from the kit device: 2.10 mrad at ss with 2 µm fingers, because the on switch holds 1.9 fF/µm a side, not 1.3. ``tests/test_bank_sizing.py`` holds Ron·W and the floor to a second simulation of the device.
   * - 31
     - Widening the switches lowers the integrator's feedback factor, and no bank row sees it.
     - At 56 µm a unit β falls to 0.073 at code 24 and the biquad's poles cross into the right half-plane.
     - serious
     - The width at the least bank angle plus ωp2/(β ωt), with β from the extraction, at the lowest and highest codes; β carried into the OTA model and the predistortion.
     - The study chooses 2 µm a unit, its worst total 79.5 mrad against 116.5 at 8 µm. The phase bench prints ``cbank_ff``, ``cx_ff`` and ``cplates_ff``, and the drawn bank reads β 0.42 at ss_cold_low_rc and code 24 (*The bank cell*, commit 5a431b8). β in the OTA model and the predistortion is not built yet: the filter from its extracted cells.
   * - 32
     - Ties scaled by 2^k are set by bit 0 and oversize bit 4.
     - Bit 4 would get 70 to 115 µm where 18 to 29 µm suffices, 33 to 54 fF more on its plate.
     - medium
     - Each tie sized on its own extracted coupling, ω C R under 1 mrad.
     - The study's tie table: 3, 4, 4, 7 and 8 fingers of 2 µm, each from 0.81 to 0.98 mrad, on couplings of 4.7 to 13.2 fF. ``tests/test_bank_sizing.py`` takes a tie just inside and just past 1 mrad.
   * - 33
     - The extracted-cells step reads only magnitudes.
     - A bank that pushes 1/Q_eff below zero gives the same magnitude response as its stable mirror.
     - serious
     - A pole check or a decaying small-step transient on the substituted netlists, at the lowest and highest codes and every corner.
     - Not built yet: the filter from its extracted cells.
   * - 34
     - The switches are sized at the wrong slow corner.
     - Ron·W at ss is 6.8 % higher at 85 °C than at −40 °C for wide fingers, and ss at 85 °C with low passives tunes near code 24.
     - low
     - Sizing at the worse of ss_cold and ss_hot, and one run of the phase bench at ss, 85 °C, low passives.
     - The study takes the worse of the two. With its 2 µm fingers ss_cold is the worse (10.78 against 10.69 kΩ·µm). ``make bank-crossing`` at commit 5a431b8 reads code 24, bank_phase 24.52 mrad and bank_angle 8.14 mrad on the twin, the same as ss_cold_low_rc within 0.1 mrad (*The bank cell*, section Phase error).

Review of the bank's re-drawing plan
------------------------------------

Before the bank was re-drawn, one fresh reader was given the locked filter specification, the plan's section on impedance level and capacitor banks, and the plan of the re-drawing (shields on vcm, ties on their coupling, the width study, shared wiring under 10 Ω, the bank_angle row), and nothing of the code.
It reported the eight findings below, checked with ngspice on the kit's models and with an ideal-element model of the bank; the failing cases are the reader's figures.

.. list-table:: Table 9. Review of the bank's re-drawing plan
   :header-rows: 1
   :widths: 3 14 26 6 25 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The study's total adds the bank angle and the amplifier's excess phase as if both moved Q the same way.
     - A series resistance leads the integrator and the amplifier lags it; with Q = 3.2 a +5 mrad angle gives Q 3.10 and −5 mrad 3.30, so the first drawn bank's −23 mrad scores 23 mrad better in the sum but raises Q by about 15 %.
     - serious
     - Choose by the signed net lag, the amplifier's term less the angle, and by its spread from tt over all corners and codes.
     - In part: the study prints the net lag beside the total, and both are least at 2 µm a unit (69.1 and 79.5 mrad), and it prints the total's change from code 6 to code 24 (−15.9 mrad at ss_cold, −20.7 at ss_hot). The choice over all corners and every code is not built: it needs the OTA's loaded unity-gain frequency at each code.
   * - B2
     - bank_phase cannot be met at the width the study chooses, and at codes with many bits on not at any width.
     - Every bit reads about ω Ron·W (Cu/W_u + C_t), so the sum grows with the bits that are on: four bits on read 11 mrad even at 32 µm a unit in the reader's model.
     - serious
     - Weight the sum by capacitance or limit each bit's error.
     - Not adopted: the issue keeps the row as defined. It stands in ``signoff/pending`` as out of reach, with the drawn attempts and the analysis (*The bank cell*, sections Attempts and Phase error).
   * - B3
     - The study looks at codes 6 and 24 only.
     - At 2 µm a unit code 7 reads 23.5 mrad against 15.3 at code 6, and code 23 30.9 against 14.7 at code 24, in the reader's model.
     - serious
     - Re-derive the codes for each width and evaluate every code.
     - In part: the study reads the codes from the README's table, which ``make bank-sizing`` re-derived (unchanged, 6 to 24), and the phase bench judges each corner at its own tuned code. A sweep over every code is not built.
   * - B4
     - The tie rule leaves out the off plate's own swing.
     - With every tie at 0.85 mrad, bit 0 reads −3.97 mrad in the reader's model.
     - medium
     - Size tie k on the sum of ω R_k C(k, j) C_k / C_j, or measure each bit at the tuned code.
     - The drawn bank reads no negative bit error at any corner (smallest 1.82 mrad, bit 3 at ff_cold, C only). The rule stays as the issue gives it.
   * - B5
     - β leaves out the OTA's input capacitance.
     - With 100 fF of OTA input and wiring, β at ss_hot, code 6 and 4 µm a unit falls from 0.60 to 0.47.
     - medium
     - Take C_x from the filter's extraction with the OTA's input, and the switches' capacitance by state.
     - In part: the study takes on and off capacitance by state and says that the OTA's input is left out. C_x with the OTA's input waits for the filter from its extracted cells.
   * - B6
     - bank_angle's figure is ambiguous between the admittance seen at ``a`` and the transfer admittance into ``x``.
     - The driving point reads +18.4 mrad at code 6 against 1.67 mrad for Y21 in the reader's model.
     - medium
     - Define the row as Y21 = I(x)/V(a) with ``x`` and ``vcm`` at AC ground.
     - The phase bench reads the current into ``x`` with ``x`` held, which is Y21, and *The bank cell* says so. A row on the integrator's net excess phase is not built.
   * - B7
     - The vcm shields are not complete and add capacitance to ground.
     - Plate tracks cross other bits' stubs vertically, and in the primitive the shield port can be left floating, which LVS passes.
     - low
     - Check the coupling on the extraction, count the shields in β, tie or flag ``sh`` in the primitive.
     - The extraction shows each plate's coupling fell to a third to a fifth (*The bank cell*, section Shared wiring), and ``cplates_ff`` and ``cx_ff`` hold the shields' capacitance. ``sh`` stays a port with no device, like the switch's well; a user's floating shield is not caught (open).
   * - B8
     - The crossing's reason is wrong at L = 0.35 µm.
     - Ron·W at ss is 10.72 kΩ·µm at 85 °C against 10.83 at −40 °C in the reader's run.
     - low
     - Keep the run and correct its reason.
     - The crossing run reads the same as ss_cold_low_rc, and *The bank cell* gives the reason as the slower amplifier, not a weaker switch.
