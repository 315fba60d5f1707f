The OTA
=======

The OTA is the filter's only active circuit: four of them, one a stage, set the filter's supply current, stability and much of its SNDR.
It is the two-stage feed-forward NMOS-NMOS amplifier of the reference design (*Design of Low-pass Anti-aliasing Filter with Variable Bandwidth*, chapter 3), redrawn for sky130 at 1.62 V to 1.98 V.
This page covers the schematic and its benches; the layout follows in a later change.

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
``xschem/ota.sym`` is the symbol that the filter's schematic will use.
``signoff/ota.toml`` includes the locked specification and lists the cell with no layout yet, so every row holds the schematic.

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

Benches
-------

Both benches are commands in ``benches/ota.py`` that signoff runs at each of the five corners on the netlist it is given.

**op** feeds the inputs from vcm and loads each output with 10 kΩ and the output stage's feedback resistor (``rf`` of the design table) to vcm.
It prints ``idd_ua``, the current from vdd and ibias together, ``vocm_err_mv``, the outputs' mean less vcm, and ``sat_margin_mv``, the least vds - vdsat over every MOS device except the first-stage loads (gates on ``cmc1``) and shorted dummies.
It also prints ``noise_uv``, the input-referred noise integrated from 0.5 MHz to 50 MHz by ngspice's ``.noise``.

**loop** places the OTA in the first-order section's lossy integrator: ``r1in`` and ``r1f`` as strings of the design table's res_xhigh_po_0p35 segments, the bank's 14 fixed units and the code's units as cap_mim_m3_1 instances in feedback, and the off bits' units from the output to vcm.
A differential Tian probe sits in both output lines, one voltage and one current injection in antiphase, and ``ustena.loopgain`` turns the two AC runs into ``gain_db`` at 100 kHz, the last 0 dB crossing and ``pm_deg``.
Each CMFB loop is probed on its control net: every MOS gate on ``cmc1`` or ``cmc2`` moves onto a new node, except a diode-connected device's, which belongs to the driver, and a probe goes between the two.
``cm_pm_deg`` is the lesser of ``cm1_pm_deg`` and ``cm2_pm_deg``.
A third run drives the integrator's input and prints the OTA's own gain in place, ``dc_gain_db`` at 100 kHz and the loaded unity-gain frequency ``ugf_mhz``, at the typical code and at codes 4 and 23, the lowest and highest that the locked corners tune to.
A loop with no 0 dB crossing, an operating point whose outputs sit more than 0.2 V from vcm, or any ngspice error fails the bench.

Both benches give ngspice a ``.nodeset`` of the outputs, the first stage's outputs and the averaging node, and use source stepping in place of gmin stepping.
Without them, small changes to the deck moved ngspice between the amplifier's operating point and one with its outputs below ground.

Results
-------

The figures below are from ``signoff run signoff/ota.toml`` on the schematic, run on 2026-12-24 for this change.
The verdict is SIGNOFF OPEN: every binding row is met on the schematic, and each stands in ``signoff/pending`` until the layout exists.

.. list-table:: Figures per corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - supply current (µA)
     - 422.0
     - 412.4
     - 421.2
     - 420.2
     - 429.1
     - at most 500
   * - output CM error (mV)
     - 1.9
     - -8.1
     - -5.6
     - 9.4
     - 12.7
     - ±25
   * - saturation margin (mV)
     - 120
     - 91
     - 95
     - 141
     - 147
     - at least 50 (own row)
   * - loop gain at 100 kHz (dB)
     - 50.7
     - 50.3
     - 45.4
     - 52.0
     - 50.2
     - at least 50 (stretch)
   * - phase margin (°)
     - 52.6
     - 49.8
     - 50.7
     - 55.6
     - 56.0
     - at least 45 (stretch)
   * - CMFB1 phase margin (°)
     - 78.5
     - 88.1
     - 108.6
     - 64.4
     - 68.6
     -
   * - CMFB2 phase margin (°)
     - 63.6
     - 71.0
     - 72.8
     - 58.2
     - 57.4
     -
   * - CMFB phase margin (°)
     - 63.6
     - 71.0
     - 72.8
     - 58.2
     - 57.4
     - at least 45 (stretch)
   * - crossover (MHz)
     - 782
     - 803
     - 647
     - 963
     - 772
     -
   * - gain in place at 100 kHz (dB)
     - 56.1
     - 55.9
     - 50.8
     - 57.4
     - 55.5
     -
   * - loaded unity-gain frequency, code 4 (MHz)
     - 788
     - 785
     - 628
     - 1019
     - 810
     -
   * - loaded unity-gain frequency, code 12 (MHz)
     - 909
     - 908
     - 725
     - 1176
     - 933
     -
   * - loaded unity-gain frequency, code 23 (MHz)
     - 1242
     - 1247
     - 992
     - 1604
     - 1269
     -
   * - input noise, 0.5 to 50 MHz (µV)
     - 87.4
     - 69.2
     - 101.9
     - 68.3
     - 102.8
     -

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

``tests/test_ota_bench.py`` covers the netlist reading, the probe's move of the gates, the least margin in both orders, and a missing or garbled printout, all of which must fail.
