The filter
==========

The filter is the block that the library exists to prove: the fully differential active-RC elliptic low-pass filter of *Filter synthesis*, drawn at transistor level from four OTAs, strings of res_xhigh_po segments and six 5-bit capacitor banks with their switches.
This page covers the schematic, its tuning and the benches that hold it to the passband, stopband, tuning, supply and common-mode rows of the specification.
The loop and sndr benches come with the next change, and the layout with the one after.

Circuit
-------

The cascade is that of *Filter synthesis*: a lossy integrator (``ota1``, pole ωp1), a two-integrator loop (``ota2`` with its band-pass output ``bp``, ``ota3`` with its low-pass output ``lp``) and a summing stage (``ota4``) whose output is the filter's.
Every stage is an inverting integrator or summer in both halves of the differential circuit.
On the p side a stage's summing node ``x<n>_p`` is the OTA's ``inm`` and its output ``<node>_p`` is the OTA's ``outp``, and the m side is the mirror image, so every stage feeds back negatively.
The one sign inversion of the loop, the resistor ``ra`` from ``lp`` back to ``x2``, is a crossed pair of strings.

Every resistor is a series string of whole res_xhigh_po_0p35 segments, L 0.8 µm, 5687.78 Ω each at tt, with its body on vss.
The counts are the design table's (``blocks/filter_design.toml``), the same on both sides:

.. list-table:: Resistors, each side
   :header-rows: 1

   * - Resistor
     - Stage
     - From, to
     - Segments
     - kΩ at tt
   * - ``r1in``
     - first
     - ``in`` to ``x1``
     - 16
     - 91.00
   * - ``r1f``
     - first
     - ``v1`` to ``x1``
     - 16
     - 91.00
   * - ``rin``
     - band-pass
     - ``v1`` to ``x2``
     - 9
     - 51.19
   * - ``rq``
     - band-pass
     - ``bp`` to ``x2``
     - 20
     - 113.76
   * - ``ra``
     - band-pass
     - ``lp`` to ``x2``, crossed
     - 7
     - 39.81
   * - ``rb``
     - low-pass
     - ``bp`` to ``x3``
     - 7
     - 39.81
   * - ``rx``
     - summing
     - ``v1`` to ``x4``
     - 30
     - 170.63
   * - ``ry``
     - summing
     - ``bp`` to ``x4``
     - 67
     - 381.08
   * - ``rz``
     - summing
     - ``lp`` to ``x4``
     - 10
     - 56.88
   * - ``rf``
     - summing
     - ``out`` to ``x4``
     - 10
     - 56.88

Each integrating capacitor (``c1`` from ``v1`` to ``x1``, ``c2`` from ``bp`` to ``x2``, ``c3`` from ``lp`` to ``x3``) is one bank on each side, six in all.
A bank (``xschem/bank.sch``) holds 12 fixed units and bit k's 2^k units, all 2 µm × 2 µm cap_mim_m3_1, 9.245 fF each at tt, and the 34 dummy units of the drawn bank (its ring of 32 and the two spare slots of its 5 × 9 core) with both plates on ``vss``.
The bottom plates (met3) sit on the amplifier's output ``a``, where the impedance is low, and the top plates face the virtual ground ``x``.
The fixed units join ``x`` directly.
Bit k's units join ``x`` through a series switch ``ms<k>``, an nfet_01v8_lvt of L 0.35 µm and 2^k × 2 µm wide in 2 µm fingers, so every bit has the same Ron × C.
A second switch ``mt<k>`` (3, 4, 4, 7 and 8 fingers of 2 µm for bits 0 to 4, L 0.35 µm) ties an off bit's top plates to vcm, so no node floats.
Both switches have their body on vcm, the isolated p-well of the bank switch cell (*The bank switch*).
Both sizes come from the switch sizing study on the extracted bank (*The bank cell*, section Sizing): at ss and 1.62 V with the body at vcm, one µm of width in 2 µm fingers conducts about 10.8 kΩ, so bit 0's switch is about 5.4 kΩ.

The code arrives on ``b0`` to ``b4`` and drives the series switches of all six banks.
Five inverters (pfet_01v8 and nfet_01v8, W 1 µm, L 0.15 µm) make ``bn0`` to ``bn4`` for the tie switches.
The 20 µA into ``ibias`` flows through the diode ``mbn0``, and ``mbn1`` draws the same from the PMOS diode ``mbp0``, which ``mbp1`` to ``mbp4`` copy into the four OTAs' own ``ibias`` pins (nfet_01v8 W 8 µm, L 1 µm and pfet_01v8 W 16 µm, L 1 µm).
The only elements are kit transistors, res_xhigh_po segments and MiM units.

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
     - differential output into 20 kΩ
   * - ``vcm``
     - input
     - common-mode reference, 0.9 V
   * - ``b0`` to ``b4``
     - input
     - bank code from the tuner, high for a bit that is on
   * - ``ibias``
     - input
     - 20 µA into the block
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V

Files
-----

``blocks/filter.toml`` is the filter's device table: the switch and tie sizes, and the inverters and bias mirror as devices in the OTA table's form.
``python -m ustena.filter_schematic`` (``make filter-schematic``) writes ``xschem/filter.sch``, ``xschem/bank.sch`` and both symbols from it and the design table.
Resistor strings and a bank's units are xschem vector instances, such as ``RY_P[66:0]``, which xschem expands into one card a segment.
``make filter`` netlists the schematic with xschem in batch into ``build/filter/filter.spice`` and then runs ``python -m ustena.filter_netlist``, which compares every resistor's segment count, device, length and ends, every bank's unit counts and every amplifier's nets with the design table and fails on any difference.
A capacitor row of the design table holds ``banks``, the number of banks in parallel, so that a doubled capacitor is written in the table and the schematic alike.

Benches
-------

``signoff/filter.toml`` includes the locked specification and lists the cell with no layout yet, so every row holds the schematic.
Both benches are commands in ``benches/filter.py`` (``ustena.filter_bench``), with the 20 kΩ load between ``outp`` and ``outm``.

Each run starts ngspice on a known operating point.
Newton's method from hints on the stage nodes fails on this circuit, and source stepping or a transient from there passes, on some corners and samples, through points where single segments hold volts.
There res_xhigh_po's voltage coefficient makes a segment's resistance fall (the kit's body term reaches zero near 20 V across a 0.8 µm segment), and ngspice prints a singular matrix or an overflow, or a transient settles on a false point with an output above vdd (seen at tt with the combined library's tt section).
So one OTA of the netlist is first solved alone in an inverting stage of gain -1, which must settle with its outputs within 0.2 V of vcm and 0.1 V of each other.
Its node voltages start each of the four OTAs and the bias mirror, every resistor net and segment node and every bank plate start at vcm, and the inverters at their levels for the typical code.
From there the op bench's operating point converges without stepping, in about 0.3 s against 5.5 s.

``op`` prints ``idd_ma``, all current from vdd and ibias, and ``vocm_err_mv``, the outputs' mean less vcm, with the inputs at vcm and the bits at the typical code 14.

``ac`` holds the tuning replica of ``ustena.tune`` (64 segments and one bank, *Filter synthesis and tuning* in the README) in the same deck as the filter.
The search runs one comparison a bit from the top with the filter's bits left at the typical code, where the start put them, and notes each bit it keeps.
The replica is a circuit of its own, so the filter's state does not move its readings; where one of these analyses falls back on source stepping, a singular matrix or an overflow from a step that ngspice retries is let through, and any other failure line ends the bench.
Then the chosen code is applied to ``b0`` to ``b4``, and from there on any failure line ends the bench, a retried step too unless the source stepping it belongs to completed, and an operating point must put every stage node within 0.15 V of vcm.
The same session then sweeps from 100 kHz to 100 MHz at 100 points a decade, and ``ustena.response`` gives ``gain_8m75_db``, ``atten_27m_db``, ``atten_32m_db``, ``f3db_mhz``, ``f3db_err_pct`` and ``hs_err_db``, all relative to the gain at 100 kHz.
A last point at ωp2 reads each bank's bit phase error as |v(top) − v(x)| / |v(a) − v(top)|, which is ω Ron C for a bit that is on.
``bit<k>_phase_mrad`` is the worst of the six banks for each bit that is on, and ``bank_phase_mrad`` the worst bank's sum over its bits that are on.
The bench also prints the replica's resistance and unit capacitance.

Design RC
---------

The time constant that the search aims at is fixed once from this schematic at tt.
``python -m ustena.filter_rc`` (``make filter-rc``) runs the ac bench at tt through ``signoff sim`` and writes ``blocks/filter_rc.toml``: at code 13 the filter's -3 dB frequency was 17.489 MHz, so 25.133 units put it on the 17.40 MHz of H(s), and the design RC is the replica's R (364.01 kΩ) × unit (10.258 fF, the model's 9.245 fF and 1.013 fF of wiring) × 25.133 = 93.85 ns.
``python -m ustena.design`` writes that value into the design table with its source.
The replica's units carry the wiring that the extracted bank adds to each unit (``blocks/bank_rc.toml``), and the schematic's banks do not, so on the schematic the low MiM corners tune up to 1.5 % high (ff_hot +1.54 %) and the high ones just low (ss_hot -0.52 %).
The 25.133 units were counted on the schematic's banks, which lack that wiring, so this design RC suits the schematic and not the drawn bank cell, with which the tuned -3 dB frequency falls low at every corner.
The corners land on codes 6 to 24 (README, *Filter synthesis and tuning*), and the temperature study with the card's coefficient on codes 4 to 29 (*Tuning study with the card's temperature coefficient*).
``make bank-sizing`` reruns the design table, the schematics, this measurement, the code table and the fault's patch once the wiring changes.

Figures
-------

``signoff run signoff/filter.toml`` on the schematic at commit 5a431b8 (12 fixed units, the series switches of the re-drawn bank, the replica with 1.013 fF of wiring a unit) gave these figures; every row that the two benches feed is met on the schematic at every corner and stands in ``signoff/pending`` because the layout is not drawn, and f3db_spread, f3db_error and response_error also because they fail with the drawn bank cells (see section Design RC).

.. list-table:: After tuning, at each corner
   :header-rows: 1

   * - Corner
     - Code
     - Droop (dB)
     - At 27 MHz (dB)
     - At 32 MHz (dB)
     - f3db (MHz)
     - f3db error (%)
     - Error against H(s) (dB)
     - idd (mA)
     - Output CM (mV)
   * - tt
     - 13
     - -2.035
     - 29.67
     - 40.97
     - 17.489
     - +0.53
     - 0.628
     - 1.709
     - +2.4
   * - ss_cold
     - 6
     - -2.055
     - 30.51
     - 39.92
     - 17.316
     - -0.47
     - 0.696
     - 1.600
     - -9.4
   * - ss_hot
     - 6
     - -2.027
     - 30.74
     - 39.40
     - 17.306
     - -0.52
     - 0.612
     - 1.689
     - -6.9
   * - ff_cold
     - 24
     - -2.032
     - 28.83
     - 42.54
     - 17.625
     - +1.31
     - 0.676
     - 1.714
     - +11.4
   * - ff_hot
     - 24
     - -2.015
     - 28.78
     - 42.24
     - 17.664
     - +1.54
     - 0.604
     - 1.784
     - +15.9
   * - ss_cold_low_rc
     - 24
     - -2.039
     - 28.82
     - 42.94
     - 17.550
     - +0.88
     - 0.776
     - 1.599
     - -9.1

The limits are a droop of -3 dB or more, 18 dB at 27 and at 32 MHz, f3db within ±5 % at every corner and ±3 % at tt, codes 1 to 30, 2.5 mA, ±50 mV, and 1 dB against H(s) at tt.
The error against H(s) is judged at tt only; the other corners are printed for comparison.
Over 40 mismatch samples at tt the droop lies between -2.310 dB (sample 27) and -1.847 dB (sample 14), and the output CM between -14.9 mV (sample 34) and +17.9 mV (sample 33).
These moved from the samples before the bank's dummy units were drawn in, although the dummies are shorted, because each dummy draws its own mismatch and shifts the draws of the devices after it; with the dummies left out of the netlist, a run of the ac bench at tt before the re-sizing repeated its 40 samples exactly.

At ss_cold_low_rc (finding 7) the search lands on code 24, bits 3 and 4.
Each bit's phase error at ωp2 is 3.91 mrad (bit 3) and 3.90 mrad (bit 4), 7.81 mrad for the bank, the droop is -2.039 dB and f3db 17.550 MHz (+0.88 %).
The largest bank phase error is at ss_hot, 12.10 mrad for bits 1 and 2 (6.06 and 6.03 mrad), where the high MiM corner puts more capacitance behind the same switches.
These figures come from the schematic, which has no wiring, and the narrower series switches of the re-drawn bank doubled them.
The drawn bank cell reads more at the slow corners (36.14 mrad at ss_hot and 24.63 mrad at ss_cold_low_rc on its R+C twin), because each bit's plate there carries the switch's own capacitance, its tie and its wiring behind the switch (*The bank cell*, section Phase error).
Note that the probe here divides two node voltages, so it reads ω Ron C of the switch and misses the current that the switch's own capacitance carries past it, which the bank cell's bench includes.

Fault
-----

``first_order_cap_doubled`` in ``signoff/filter.toml`` applies ``tests/faults/first_order_cap_doubled.patch`` to a copy: ``c1`` gets two banks on each side in the design table and in the schematic together, and ``make filter`` netlists the copy.
The search reads only the replica, so it does not tune the doubled capacitor away, and the droop row must fail.

Not built yet
-------------

The loop bench (stage_margin) and the sndr bench (sndr, out_of_band_power) come with the next change, and the layout, the area and the R+C twin with the one after.
The model row waits for the s_xfer model.
The mismatch rows ran on the schematic and are met there, and stand in ``signoff/pending`` with the other rows until the layout exists.
