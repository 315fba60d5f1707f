Review of the plan
==================

This table holds the faults found by reading the plan (*Ustena architecture*) before any design work, fourteen from the first review (*Design review*) and three filed later.
Each row gives the failing case, its severity, the fix and the test or run that covers it now.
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
     - not built yet: build step 4. The mapping test will cover it. It must pass on the chosen mapping and fail with R4 and R8 swapped.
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
     - not built yet: build step 2. Patched copies will cover it, with a mirror at R B B C C, a pair at AA/BB and a bank with bit 4 in one corner. Each must fail the audit.
   * - 5
     - The RC spread is 2.75:1, not 2.3:1.
     - MiM dw moves the 2 µm unit by +21.6 % and -18.7 %. With the card's resistor tc the RC product spans 0.605 to 1.661. The bank first planned (24 + 31 Cu) sits at code 0 with RC 14 % high at ss cold.
     - serious
     - Cfix near 17 Cu and near 29 Cu typical, with every corner on a code from 1 to 30 (a new locked row). Table 2, case 1 shows that these values still fall short.
     - not built yet: build steps 4 and 7. Tuner tests with the replica resistor scaled by the card's tc at -40 °C and 85 °C (step 4) and the tuning_code row at every corner (step 7) will cover it.
   * - 6
     - ngspice gives res_xhigh_po no temperature coefficient.
     - The model gives 42 403 Ω at -40 °C and 42 396 Ω at 85 °C. ss_cold and ss_hot tune to the same code, and no corner exercises the temperature axis of the tuner.
     - serious
     - Size the bank from the card, run a study outside CI with the card's tc, and state the model's limit in the datasheet.
     - not built yet: build step 4. A deck that prints R at -40, 27 and 85 °C and the recorded run of the study will cover it.
   * - 7
     - Bank switches are in weak inversion at ss, 1.62 V, -40 °C.
     - With the body at vss, Ron × W is about 150 kΩ·µm, 100 times the ff hot value. An MSB switch sized at ff hot gives 0.3 rad of phase error. At ss with low passives (code 27 to 28), Q drops to about 1.6 and f3db to 10 to 11.5 MHz.
     - serious
     - Switches sit in an isolated p-well tied to vcm (Ron 10 times lower), with L ≥ 0.35 µm, and are sized at ss, -40 °C and 1.62 V for a bank phase error below 0.01 rad. A new locked corner ss_cold_low_rc and a new row holding f3db within ±5 % at every corner are added.
     - not built yet: build step 7. The ac bench at ss_cold_low_rc will cover it, printing the code, each bit's phase error, the droop and f3db.
   * - 8
     - The supply budget leaves nothing for the next release.
     - Four OTAs at 600 µA plus bias take 2.44 mA of the 2.5 mA, and the load-assist transconductor needs about 150 µA.
     - serious
     - The OTA limit is 500 µA. A budget table holds the load-assist share and a tuner that is powered down after tuning.
     - not built yet: build steps 5 and 7. The ota supply row (step 5) and the filter op bench at ff_cold (step 7) will cover it.
   * - 9
     - CI does not fit in 60 minutes on 2 cores.
     - About 125 to 150 CPU minutes, from 5 tuning runs per sample at 4 s per ngspice start, audit faults that repeat DRC and LVS through ``ustena check``, long SNDR transients and two extractions of about 540 MiM units.
     - serious
     - Tuning and AC share one ngspice session, audit faults use ``--audit-only``, and the SNDR transient is fixed at 5 µs with a 0.5 ns step. CI is timed under ``taskset -c 0,1`` against a 50-minute target, with the stage times printed.
     - ``.ci/run`` prints the time of each stage, and the CI time under ``taskset -c 0,1`` is given in the closing note of this change. The rest is not built yet. The ``--audit-only`` faults come with build step 2, and tuning with AC in one session and the SNDR window with build step 7.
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
     - not built yet: build step 4. Tuner tests at step midpoints and beyond both ends of the range will cover it.
   * - 12
     - The loop rows cannot be met in a lossless integrator.
     - β at 100 kHz is about -44 dB, so 50 dB of loop gain would take 94 dB of OTA gain. CMFB1's loop lies inside the extracted cell.
     - minor
     - Measure in the first-order section's lossy integrator (β near 0.45). The CMFB margin method is compared once with a probe on the schematic.
     - not built yet: build step 5. The probe's loop gain compared with open-loop AC times β at one frequency will cover it.
   * - 13
     - The output stage's drive is understated.
     - The feedback resistors and the CMFB2 divider add to the load's 35 µA, giving about 50 µA peak per side.
     - minor
     - Budget 50 µA per side.
     - not built yet: build step 5. The OTA op and loop benches loaded with 10 kΩ plus the feedback resistor on each side will cover it.
   * - 14
     - The OTA's load moves with the bank code.
     - Off bits hang 326 fF on the output at code 2 and 23 fF at code 28, which moves the Q enhancement by about ±15 %.
     - minor
     - Run the loop bench at each corner's code.
     - not built yet: build step 5. The loop bench printing the loaded unity-gain frequency at codes 2, 12 and 28 will cover it.

Three more cases were filed against the plan later, also found by reading the plan. None of them has been simulated yet.

.. list-table:: Table 2. Second review
   :header-rows: 1
   :widths: 3 16 36 15 30

   * - No.
     - Case
     - Hand calculation
     - Status
     - Rule for the part when it is built
   * - 1
     - Bank code range. Spec row ``tuning_code``, pending row ``ustena:tune:search``.
     - The card's RC spread is 0.605 to 1.661 (2.75:1). With Cfix = 17 Cu and 29 Cu typical, ss_cold needs 29/1.661 = 17.5 Cu (code 0 after rounding) and ff_hot needs 29/0.605 = 47.9 Cu (code 31). Codes 1 to 30 span only 47/18 = 2.61:1. The simulator's corners (0.691 to 1.398) stay inside that range because ngspice gives res_xhigh_po no temperature coefficient, so they will not show the fault. The hand calculation bears the case out.
     - not built yet; listed in signoff/pending under the row named
     - Size the bank so that codes 1 to 30 cover the card's spread. Cfix, with the fixed parasitics counted in it, is at most 15 Cu, and the typical value is about 27 Cu. Then 27/1.661 = 16.3 Cu is code 1.3, 27/0.605 = 44.6 Cu is code 29.6, and 16 to 45 Cu is 2.81:1. The temperature study fails outside codes 1 to 30.
   * - 2
     - Output stage loop. Pending row ``filter:*``.
     - The summing stage has resistive feedback only. With 270 fF banks R is about 36 kΩ, and the summing weights 0.30, 0.70 and 0.09 leave about 17 kΩ at its virtual ground. 100 fF of OTA input and wiring puts a pole near 1/(2π × 17 kΩ × 100 fF) = 94 MHz, and a 1 GHz OTA then crosses unity loop gain near 200 MHz with about 25° of phase margin. The loop bench probes only the first-order section, the ac bench stops at 100 MHz and SNDR counts only 0.5 to 50 MHz, so no bench would see it.
     - not built yet; listed in signoff/pending under the row named
     - Probe the output stage's loop with its real load in the extracted filter at every corner. The sndr bench fails on sustained differential or common-mode oscillation above 50 MHz.
   * - 3
     - Dummy audit for capacitor banks. Pending row ``ustena:audit:dummy``.
     - A 6 by 8 bank that has lost its whole top and bottom dummy rows still has a tied dummy at each row end, and its pattern string names only the active units. Both the dummy and the pattern audit pass.
     - not built yet; listed in signoff/pending under the row named
     - For capacitor banks the dummy audit requires a correctly tied dummy in every slot of the surrounding ring, corners included. A test removes one dummy from the middle of the top row, and the audit must fail.
