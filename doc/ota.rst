The OTA
=======

The OTA is the filter's only active circuit: four of them, one a stage, set the filter's supply current, stability and much of its SNDR.
It is the two-stage feed-forward NMOS-NMOS amplifier of the reference design (*Design of Low-pass Anti-aliasing Filter with Variable Bandwidth*, chapter 3), redrawn for sky130 at 1.62 V to 1.98 V.
This page covers the schematic, the layout drawn from Ustena's own primitives, and the benches on both.

Circuit
-------

The first stage is an nfet_01v8_lvt pair (``m1``, ``m2``) on a 40 µA tail, loaded by two pfet_01v8_lvt devices (``m3``, ``m4``) whose gates CMFB1 drives.
Its outputs ``o1p`` and ``o1m`` drive the second stage's first pair (``m12``, ``m13``).
A second pair (``m14``, ``m15``) takes the OTA's own inputs, cross-wired so that its current adds with the right sign, and both pairs sum into one pair of loads.
At low frequency the two stages in cascade give the gain, and near the unity-gain frequency the feed-forward pair takes over, so the amplifier looks like a single pole there.
Each second-stage load is two pfet_01v8_lvt devices in parallel: a fixed part (``m18f``, ``m19f``, about 60 % of the current) biased from the mirror, and a part that CMFB2 drives (``m18``, ``m19``).

CMFB1 senses the first stage's common mode with two source followers (``m5``, ``m6``) whose outputs are averaged through ``r5`` and ``r6``, and compares it with a replica follower (``m7``) whose gate is at vcm.
The followers' sinks (``m5s``, ``m6s``) draw their current through the averaging resistors, so the sensed level sits about 40 mV below the followers' sources and the loop holds the first stage's outputs near 0.94 V rather than at vcm.
The error amplifier is a pfet_01v8 pair (``m8``, ``m9``) with an NMOS mirror, on a 2.5 µA tail, and its output ``cmc1`` drives the load gates.

CMFB2 senses the output common mode with the divider ``r18``/``r19`` (bypassed by ``cd2p``/``cd2m``) and compares it with vcm in an nfet_01v8_lvt pair (``m20``, ``m21``).
Both of that pair's loads are diodes, and the one on ``cmc2`` (``m23``) is a replica of the controlled loads at the same current density, so the amplifier is balanced when the output common mode equals vcm at every corner.

All bias currents are mirrored from the 20 µA at ``ibias`` through ``mb0``, in units of the same nfet_01v8 (W 8 µm, L 1 µm, 2 fingers per 20 µA).
The only elements are kit transistors, res_xhigh_po_0p35 and res_high_po_0p35 resistors and cap_mim_m3_1 capacitors.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inm``
     - input
     - differential input, common mode vcm
   * - ``outp``, ``outm``
     - output
     - differential output, in phase with ``inp`` and ``inm``
   * - ``vcm``
     - input
     - common-mode reference, 0.9 V
   * - ``ibias``
     - input
     - 20 µA into the block
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V

The nets ``cmc1`` and ``cmc2`` are the two CMFB control nets, which the loop bench probes.

Files
-----

``blocks/ota.toml`` is the device table, with every device's model, nets, size and role.
``python -m ustena.schematic`` (``make ota-schematic``) writes the xschem schematic ``xschem/ota.sch`` from it, drawn with the kit's own symbols, and ``make ota`` netlists that schematic with xschem in batch into ``build/ota/ota.spice``.
``xschem/ota.sym`` is the symbol that the filter's schematic uses.
``blocks/ota.py`` places the primitives and wires them, and ``make ota`` also runs it, writing ``build/ota/ota.gds`` and the block's record ``build/ota/ota.json``.
``signoff/ota.toml`` includes the locked specification and holds that layout to the xschem netlist, extracted with C only.

Sizing
------

*OTA operating point* lists every device with its size, current, gm/Id and saturation margin at tt, and the headroom at ss, 1.62 V and -40 °C, written by ``benches/ota_sizing.py``.
Most values are ordinary; these need a word.

- The first-stage loads are small (1.2 µm by 1 µm) so that their gate sits low, 0.3 V at ss and -40 °C.
  The plan asked for triode loads, but no size keeps a load in triode from 1.62 V to 1.98 V: with the outputs near 0.94 V its Vsd spans 0.68 V to 1.04 V, and a load sized for triode at 1.98 V cannot carry the tail current at 1.62 V with its gate above ground.
  The loads therefore run just into saturation (137 mV past vdsat at ss and -40 °C), which raised the loop gain at ss_hot from 40.9 dB to 45.4 dB over an earlier sizing whose loads sat on the triode edge at 1.62 V.
- The first stage's common mode is 0.94 V and not the plan's 1.05 V.
  An earlier sizing with a 0.15 V shift held the outputs at 1.08 V and pushed the first second-stage pair out of saturation at full swing.
- The CMFB1 amplifier uses pfet_01v8, not the lvt device, on a 2.5 µA tail.
  Its output must swing from 0.3 V at ss and -40 °C to near 0.9 V at ff and 85 °C, and the higher threshold lifts the pair's sources enough for that; the low current keeps its gm small so that the 1.3 pF ``c1`` makes a dominant pole.
- ``c1`` and ``c2`` each sit in series with a resistor to vss (``rz1``, ``rz2``), a zero that cancels the second pole of each CMFB loop.
  In exploration runs of an earlier sizing without them, CMFB1 crossed near 150 MHz with -23° of margin and CMFB2 near 140 MHz with 4°.
  A Miller capacitor from the control net to the outputs was tried first and rejected, because with a non-inverting error amplifier it closes a positive loop of its own.
- ``r5``, ``r6``, ``rz1`` and ``rz2`` are res_high_po_0p35, not the filter's res_xhigh_po_0p35.
  The res_xhigh_po model divides its body resistance by a factor that turns negative a few volts across a short segment, and ngspice then found operating points with the averaging node at 39 V and the first stage off.
  res_high_po has a linear body, and the remaining res_xhigh_po, the 30 µm divider, would need over 300 V across it.

Layout
------

``blocks/ota.py`` draws the OTA from the primitives and reads like its floorplan.
Every device of the schematic sits in one placed cell, and each cell is an ordinary primitive with its own guard ring, dummies and request record, drawn with its own port names (``ga``, ``da``, ``ref``, ``a``, ...) and then renamed to the block's nets.
The finger width of every unit is the schematic's W/nf, so after signoff merges parallel devices each schematic device meets its sizes.

.. list-table:: Placed cells
   :header-rows: 1

   * - Cell
     - Primitive
     - Devices
     - Unit (W, L, fingers)
     - Pattern
     - Nets
   * - ``input``
     - Pair, nfet_01v8_lvt
     - m1, m2
     - 2 µm, 0.3 µm, 2
     - ABBA
     - ga inp, da o1m, gb inm, db o1p, s t1
   * - ``second``
     - Pair, nfet_01v8_lvt
     - m12, m13
     - 3 µm, 0.3 µm, 4
     - ABBA
     - ga o1p, da outm, gb o1m, db outp, s t2a
   * - ``forward``
     - Pair, nfet_01v8_lvt
     - m14, m15
     - 3 µm, 0.3 µm, 4
     - ABBA
     - ga inm, da outp, gb inp, db outm, s t2b
   * - ``loads1``
     - Pair, pfet_01v8_lvt
     - m3, m4
     - 1.2 µm, 1 µm, 1
     - AB
     - ga and gb cmc1, da o1m, db o1p, s vdd
   * - ``loads2``
     - Pair, pfet_01v8_lvt
     - m18, m19
     - 4.2 µm, 1 µm, 1
     - ABABABABAB
     - ga and gb cmc2, da outp, db outm, s vdd
   * - ``fixed``
     - Mirror, pfet_01v8_lvt
     - mbp, m18f, m19f
     - 4 µm, 1 µm, 2
     - 1:4:4, common centroid
     - ref vbp, db outp, dc outm, s vdd
   * - ``followers``
     - Pair, nfet_01v8_lvt
     - m5, m6
     - 5 µm, 0.5 µm, 1
     - ABBA
     - ga o1p, da f1p, gb o1m, db f1m, s vdd
   * - ``replica``
     - Device, nfet_01v8_lvt
     - m7
     - 5 µm, 0.5 µm, 2
     - lone, in its own psub ring
     - d vdd, g vcm, s fr, b vss
   * - ``amp1``
     - Pair, pfet_01v8
     - m8, m9
     - 4 µm, 0.5 µm, 2
     - ABBA
     - ga fa, da a1d, gb fr, db cmc1, s t4
   * - ``mirror1``
     - Mirror, nfet_01v8
     - m10, m11
     - 2 µm, 1 µm, 1
     - 1:1
     - ref a1d, db cmc1, s vss
   * - ``amp2``
     - Pair, nfet_01v8_lvt
     - m20, m21
     - 4 µm, 0.5 µm, 1
     - ABBA
     - ga c2s, da a2d, gb vcm, db cmc2, s t3
   * - ``loads3``
     - Pair, pfet_01v8_lvt
     - m22, m23
     - 4 µm, 1 µm, 1
     - ABBA
     - ga and da a2d, gb and db cmc2, s vdd
   * - ``bias_n``
     - Mirror, nfet_01v8
     - mb0, mt1, mta, mtb, mt3, mpbn, mbpn, m5s, m6s, m7s
     - 4 µm, 1 µm, 1
     - 2:4:12:16:4:1:2:2:1, grouped in two rows of 22
     - ref ibias, outputs t1, t2a, t2b, t3, pb, vbp, fa (m5s and m6s), fr
   * - ``bias_p``
     - Mirror, pfet_01v8
     - mpb, mt4
     - 4 µm, 1 µm, 1
     - 4:1
     - ref pb, db t4, s vdd
   * - ``average``
     - ResArray, res_high_po
     - r5, r6
     - 3.4 µm segments
     - two in series, joint tapped
     - a f1p, t1 fa, b f1m
   * - ``divider``
     - ResArray, res_xhigh_po
     - r18, r19
     - 30 µm segments
     - two in series, joint tapped
     - a outp, t1 c2s, b outm
   * - ``zero1``, ``zero2``
     - ResArray, res_high_po
     - rz1, rz2
     - 7.6 µm segment
     - one
     - a cz1 (cz2), b vss
   * - ``c1``, ``c2``, ``cd2p``, ``cd2m``
     - MiM unit, cap_mim_m3_1
     - c1, c2, cd2p, cd2m
     - 25 x 25, 20 x 20, 3 x 3, 3 x 3 µm
     - no ring (no diffusion)
     - top cmc1, cmc2, c2s, c2s; bottom cz1, cz2, outp, outm

Every pair and mirror has one dummy at each row end.
The replica ``m7`` stands alone because no primitive holds a third gate group beside a pair, and it is drawn with ``ring="psub"``, a ring of the library's own on vss that the ring audit judges, where the generator's ring would print N/A.
Two kinds of cell were added to the library for the block: a Mirror may hold up to eight outputs and 48 units, drawn grouped in two rows, and a lone MiM unit (``ustena.mim``) leads both plates out on met2 to one side.
ABAB now takes any even unit count (AB for two units), and a pair whose two gates share a net, as the load pairs do, is told apart by drain in the audit.
res_high_po joins res_xhigh_po as a resistor string's device, for the averaging and zero resistors.

The cells stand in two columns on either side of one wiring channel, in rows from the bottom, so that each group's nets meet near one height: bias at the bottom, then CMFB1, the first stage, the second stage with its loads, the CMFB2 divider and amplifier, and ``c2`` at the top.

.. list-table:: Floorplan, rows from the bottom
   :header-rows: 1

   * - Row
     - Left of the channel
     - Right of the channel
   * - 0
     - ``bias_n``
     - ``c1``
   * - 1
     - ``zero1``
     - ``mirror1``
   * - 2
     - ``amp1``
     - ``bias_p``
   * - 3
     - ``followers``
     - ``replica``
   * - 4
     - ``average``
     - ``input``
   * - 5
     - ``loads1``
     - ``second``
   * - 6
     - ``forward``
     - ``loads2``
   * - 7
     - ``fixed``
     - ``divider``
   * - 8
     - ``cd2p``
     - ``cd2m``
   * - 9
     - ``loads3``
     - ``amp2``
   * - 10
     - ``zero2``
     - ``c2``

The channel holds one met3 column per net, in the order of ``CHANNEL``, each running only between its lowest and highest lead, with twin nets side by side and an empty place between them, and twin columns drawn to the same length.
Every labelled port of a cell is carried on met2 from its end nearest the channel, over the cell's ring, to its net's column, where a via2 joins it.
A port whose way is blocked inside its cell (the far end of a resistor string's line) leaves from its other end, drops on met3 beside the cell and comes back on a lane under it.
A met1 port takes a via1 first, moved up or down by up to 0.3 µm where the met2 beside it needs the room.
Only one lead of each cell goes to its body net, since the ring joins its rails.
The right cell of each row is raised in 0.5 µm steps until none of its leads comes within 0.46 µm of a lead of the left cell where both cross the channel.
Every net's column is labelled in the top cell, so the ports and both CMFB control nets (``cmc1``, ``cmc2``) keep their names through extraction.

The block's record lists each placed cell's name, position and the primitive's own record with its nets renamed.
``ustena check build/ota`` finds each placed cell in the top cell and fails when it is missing, placed twice, rotated, mirrored, scaled, arrayed or a single database unit from the record's position, or when the top cell holds an instance that the record does not list.
It then runs the cell's own ring, dummy and pattern audit in place (a MiM gets a check of its one capm instead), and last DRC and LVS through signoff on ``signoff/ota.toml``.
The fault ``ota_outputs_shorted`` (``tests/faults/ota_outputs_shorted.patch``) draws a met1 strap with a via stack onto the ``outp`` and ``outm`` columns, and signoff's LVS reports the two ports shorted.

Benches
-------

Both benches are commands in ``benches/ota.py`` that signoff runs at each of the five corners on the netlist it is given.

**op** feeds the inputs from vcm and loads each output with 10 kΩ and the output stage's feedback resistor (``rf`` of the design table) to vcm.
It prints ``idd_ua``, the current from vdd and ibias together, ``vocm_err_mv``, the outputs' mean less vcm, and ``sat_margin_mv``, the least vds - vdsat over every MOS device except the first-stage loads (gates on ``cmc1``) and shorted dummies.
It also prints ``noise_uv``, the input-referred noise integrated from 0.5 MHz to 50 MHz by ngspice's ``.noise``.

**loop** places the OTA in the first-order section's lossy integrator: ``r1in`` and ``r1f`` as strings of the design table's res_xhigh_po_0p35 segments, the bank's fixed units and the code's units as cap_mim_m3_1 instances in feedback, and the off bits' units from the output to vcm.
A differential Tian probe sits in both output lines, one voltage and one current injection in antiphase, and ``ustena.loopgain`` turns the two AC runs into ``gain_db`` at 100 kHz, the last 0 dB crossing and ``pm_deg``.
Each CMFB loop is probed on its control net: every MOS gate on ``cmc1`` or ``cmc2`` moves onto a new node, except a diode-connected device's, which belongs to the driver, and a probe goes between the two.
``cm_pm_deg`` is the lesser of ``cm1_pm_deg`` and ``cm2_pm_deg``.
A third run drives the integrator's input and prints the OTA's own gain in place, ``dc_gain_db`` at 100 kHz and the loaded unity-gain frequency ``ugf_mhz``, at the typical code and at the lowest and highest codes that the locked corners tune to (``LOW_CODE`` and ``HIGH_CODE`` in ``benches/ota.py``, held to the README's code table by a test).
A loop with no 0 dB crossing, an operating point whose outputs sit more than 0.2 V from vcm, or any ngspice error fails the bench.

Both benches give ngspice a ``.nodeset`` of the outputs, the first stage's outputs and the averaging node, and use source stepping in place of gmin stepping.
Without them, small changes to the deck moved ngspice between the amplifier's operating point and one with its outputs below ground.

Results
-------

Each cell below gives the schematic's figure, then the extracted layout's.
The schematic's come from ``signoff run`` on a copy of ``signoff/ota.toml`` with ``layout = ""`` at commit 343c1c1, and the layout's from ``signoff run signoff/ota.toml`` at the same commit, which ends SIGNOFF PASS: DRC and LVS clean, the C-only extraction simulated at every corner, every binding row met and the fault caught.
The cell's area is 27,120 µm² (signoff's ``ota.area_um2``), 119 µm by 228 µm.

.. list-table:: Figures per corner, schematic / layout
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - Supply current (µA)
     - 422 / 422
     - 412.4 / 410.4
     - 421.2 / 419.7
     - 420.2 / 422.1
     - 429.1 / 430.7
     - at most 500
   * - Output CM error (mV)
     - 1.88 / 1.925
     - -8.11 / -7.713
     - -5.641 / -5.197
     - 9.406 / 8.966
     - 12.74 / 12.31
     - within ±25
   * - Least saturation margin (mV)
     - 120.1 / 120.7
     - 91.22 / 90.67
     - 94.67 / 94.17
     - 141.5 / 143.2
     - 147.4 / 149
     - at least 50 (own row)
   * - Input noise, 0.5 to 50 MHz (µV rms)
     - 87.39 / 87.66
     - 69.17 / 69.56
     - 101.9 / 102.6
     - 68.34 / 68.42
     - 102.8 / 103
     - 
   * - Loop gain at 100 kHz (dB)
     - 50.74 / 50.73
     - 50.32 / 50.36
     - 45.42 / 45.59
     - 52.03 / 51.97
     - 50.22 / 50.2
     - at least 50 (stretch)
   * - Phase margin (°)
     - 52.61 / 56.36
     - 49.81 / 54.14
     - 50.72 / 55.06
     - 55.59 / 58.47
     - 56.04 / 59.02
     - at least 45 (stretch)
   * - Loop crossover (MHz)
     - 781.7 / 484.9
     - 802.7 / 513.2
     - 647.1 / 412.1
     - 962.7 / 579.3
     - 772 / 461.7
     - 
   * - Loaded UGF at code 4 (MHz)
     - 787.8 / 553.8
     - 785.3 / 558.6
     - 628.3 / 445.5
     - 1019 / 708.4
     - 810.1 / 560.4
     - 
   * - Loaded UGF at code 12 (MHz)
     - 909.4 / 613.7
     - 908.1 / 623.1
     - 725.2 / 496.3
     - 1176 / 779.7
     - 933.3 / 616.5
     - 
   * - Loaded UGF at code 23 (MHz)
     - 1242 / 744.4
     - 1247 / 768.5
     - 991.7 / 610.8
     - 1604 / 930.6
     - 1269 / 734.9
     - 
   * - CMFB1 margin (°)
     - 78.54 / 63.35
     - 88.08 / 75.76
     - 108.6 / 92.07
     - 64.37 / 54.21
     - 68.59 / 51.91
     - at least 45 (stretch, the lesser of the two)
   * - CMFB2 margin (°)
     - 63.56 / 59.35
     - 71.05 / 67.97
     - 72.85 / 69.92
     - 58.16 / 53.25
     - 57.35 / 51.43
     - at least 45 (stretch, the lesser of the two)
   * - CMFB1 crossover (MHz)
     - 34.03 / 17.72
     - 39.13 / 20.1
     - 9.778 / 8.397
     - 51.69 / 24.85
     - 30.31 / 16.55
     - 
   * - CMFB2 crossover (MHz)
     - 63.75 / 43.07
     - 67.36 / 46.43
     - 50.23 / 33.67
     - 78.36 / 52.48
     - 60.35 / 40.97
     - 

The table comes from the run of the OTA's layout change, when the bank had 14 fixed units and the corners tuned to codes 4 to 23.
With the bank of 12 fixed units (*The bank cell*) the corners tune to codes 6 to 24, and ``signoff run signoff/ota.toml`` at that change gave SIGNOFF PASS on the layout with the phase margin at least 55.1° (ss_cold), the CMFB margin at least 51.7° (CMFB2, ff_hot), the loop gain least 45.59 dB (ss_hot, the stretch row still missed), and a loaded unity-gain frequency at tt of 570, 636 and 765 MHz at codes 6, 14 and 24.

The operating point hardly moves: supply current, output CM and saturation margin change by at most 2 µA, 0.5 mV and 2 mV.
The loaded unity-gain frequency does move, by a third: 909 MHz on the schematic against 614 MHz on the layout at tt and code 12.
The extraction puts 83 fF to 86 fF of wiring on each output and 41 fF on each first-stage output (``o1p``, ``o1m``), against about 175 fF of off-bit load at code 12 (19 units of 9.2 fF).
Of each output's wiring, roughly 50 fF lies in the pair and mirror cells and the rest in the channel. In a Magic extraction of the placed cells alone, ``fixed`` put 28 fF on each output when it had 18 units, ``loads2`` 19 fF, and ``second`` and ``forward`` 15 fF each with 8 units.
Most of the cells' share is the price of the matched bands (*Differential pair*, section Wiring): every drain stub crosses the whole band and runs beside a rail wall, so each unit adds its stub's coupling to the rails, which are vdd in the PMOS cells.
The differential loop's crossover falls with the unity-gain frequency (782 MHz to 485 MHz at tt), while its second pole moves less, so the phase margin rises by 2.9° to 4.3°.
The CMFB margins fall, by 3° to 17°, to a least of 51.4° (CMFB2 at ff_hot). The sense nodes ``fa`` and ``fr`` carry 80 fF and 72 fF of wiring from the bias mirror's long rows and the channel, which lowers the poles inside both loops.

Three attempts at the outputs' wiring were run with ``signoff run signoff/ota.toml --only drc,lvs,pex,spec`` while this change was made, each measured at tt and code 12.
An empty place between twin columns in the channel raised the loaded unity-gain frequency from 578 MHz to 587 MHz, and drawing ``second`` and ``forward`` in 4 units of 4 fingers (for 8 of 2) and ``fixed`` as 1:4:4 units of 2 fingers (for 2:8:8 of 1) raised it to 614 MHz; both are kept.
Drawing ``loads2`` as one 5-finger unit a side raised it only to 625 MHz and gave up the interleaving, so it was not kept.

The filter's synthesis predistorts for the schematic's 909 MHz (``blocks/ota_model.toml``).
On the extracted OTA the figure is two thirds of that, and finite bandwidth raises Q by roughly 4Qωp2/ωt, so the filter's layout must fit the single-pole model to the extracted OTA before its rows are judged after extraction.

The stretch row loop_gain is missed at ss_hot, 45.4 dB.
There the first-stage loads come closest to triode and the pairs' gm/Id is lowest, so the first stage's gain falls by about 5 dB.
In an exploration run, longer second-stage pairs (L 0.4 µm for 0.3 µm) gained 0.5 dB at tt and cost 20 % of the crossover frequency, and were not kept.
The noise of 87 µV at tt, about 12 nV/√Hz, lies well below the filter's resistors' own noise in the same band.

Single-pole model
-----------------

``python -m ustena.ota_model`` (``make ota-model``) runs ``signoff sim signoff/ota.toml loop`` at each corner and writes the loaded unity-gain frequency and gain in place at the typical code into ``blocks/ota_model.toml``.
``python -m ustena.design`` predistorts the filter's design table for the tt entry, 909 MHz and 56.1 dB (see *Filter synthesis*).
The loaded unity-gain frequency moves with the code, from 788 MHz at code 4 to 1242 MHz at code 23 at tt, because the off bits hang from the output to vcm; the filter's benches at each corner's code will show what that does to Q.

How the figures are checked
---------------------------

``tests/test_loopgain.py`` holds the probe arithmetic: two-pole loops just past 45° and 50 dB on each side, a loop that crosses 0 dB twice in both orders of unequal margins, no crossing, and a missing or garbled AC file, and Tian's formula against a small loop in ngspice whose gain is known by hand.
``tests/test_ota_sim.py`` compares the bench's figures with second readings on the OTA itself:

- the probe's loop gain at 100 kHz with the same loop cut at the input pair's gates and driven through a 1 GH inductor, within 0.3 dB, and with the gain in place times the divider's 0.5, within 1 dB;
- each CMFB probe's loop gain at 1 MHz with the control net cut at the load gates, within 0.5 dB;
- the supply current against the current returning through vss, within 1 %;
- the output CM error against the divider's midpoint;
- the saturation margin against the tail's drain voltage less its vdsat, within 1 mV, because the card adds a few ohms between the node and the device;
- the noise total against the spectrum's density integrated over the band, which tells volts from volts squared.

``tests/test_ota_bench.py`` covers the netlist reading, the probe's move of the gates (a diode that an extraction lists with its drain last keeps its gate), the least margin in both orders, and a missing or garbled printout, all of which must fail.

The layout's own checks are signoff's DRC, LVS against the xschem netlist and the benches above on the extraction.
``tests/test_ota_block.py`` builds the block twice and compares the two GDS files shape by shape and label by label, runs the audit on every placed cell, moves the input pair by one unit pitch in a copy of the record in both directions (which must fail the placement check), and checks the record's renamed nets and the top cell's port labels.
``tests/test_ota_replica.py`` draws the OTA from a copy of the source, once as it is and once with ``tests/cases/replica_ring_open.patch``, which leaves 1 µm out of the top side of the replica's ring.
``ustena check --audit-only`` must pass the first, and must fail the second on ``replica.ring`` alone with the message that the ring is open.
``tests/test_block_audit.py`` holds the placement check on small layouts (a move of one database unit, a mirrored, rotated, doubled, missing or unlisted instance, each in both orders where it compares) and the block and MiM records' refusals.
