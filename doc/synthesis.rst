Filter synthesis
================

The filter realises

   H(s) = (s²/ωz² + 1) / ((s/ωp1 + 1)(s²/ωp2² + s/(Q ωp2) + 1))

with ωz = 186.24 Mrad/s, ωp1 = 45.653 Mrad/s, ωp2 = 102.69 Mrad/s and Q = 3.214.
``ustena.synth`` computes it with numpy and finds the figures below, which ``tests/test_synth.py`` holds to the hand values.

.. list-table::
   :header-rows: 1

   * - Figure
     - H(s)
   * - -3 dB frequency
     - 17.397 MHz
   * - gain at 8.75 MHz
     - -1.980 dB
   * - gain at 27 MHz
     - -32.21 dB
   * - gain at 32 MHz
     - -37.96 dB
   * - gain at 8.75 MHz with the first-order capacitor doubled
     - -6.41 dB

Every gain is taken relative to the gain at 100 kHz, as the filter's ac bench will take it.

Circuit
-------

The filter is a cascade of four inverting stages, each one fully differential amplifier.
A lossy integrator gives the real pole, a two-integrator loop gives the pole pair with a band-pass and a low-pass output, and a summing stage adds the loop's input and both outputs.
With the band-pass output weighted so that the numerator's s term cancels, the zero lands at ωz.
The code works on one half of the circuit, where a sign change is a pair of crossed wires, and only the loop's feedback resistor ``ra`` is crossed.

.. list-table::
   :header-rows: 1

   * - Resistor
     - From
     - To
     - Sets
   * - ``r1in``
     - filter input
     - ``x1``, first stage
     - the first stage's gain, 1
   * - ``r1f``
     - ``v1``
     - ``x1``
     - ωp1 = 1/(r1f c1)
   * - ``rin``
     - ``v1``
     - ``x2``, band-pass integrator
     - the loop's level
   * - ``rq``
     - ``bp``
     - ``x2``
     - Q = ωp2 rq c2
   * - ``ra`` (crossed)
     - ``lp``
     - ``x2``
     - ωp2² = 1/(ra rb c2 c3), with ``rb``
   * - ``rb``
     - ``bp``
     - ``x3``, low-pass integrator
     - ωp2, and the low-pass level against ``ra``
   * - ``rx``
     - ``v1``
     - ``x4``, summing stage
     - the DC gain, 1
   * - ``ry``
     - ``bp``
     - ``x4``
     - ry = rq rx / rin cancels the s term
   * - ``rz``
     - ``lp``
     - ``x4``
     - ωz² = ωp2² (1 + ra rx / (rin rz))
   * - ``rf``
     - ``out``
     - ``x4``
     - the summing stage's level

The capacitors ``c1``, ``c2`` and ``c3`` are the feedback banks of the first three stages, and all three are the same bank.
The circuit's response is solved by nodal analysis over frequency and its poles as a generalised eigenvalue problem.
With ideal amplifiers it equals H(s) within 1e-9 dB from 100 kHz to 300 MHz.
``tests/test_synth_spice.py`` builds both halves of the rounded filter with ideal elements in ngspice and gets the solver's gain within 0.01 dB at six frequencies from 100 kHz to 60 MHz.

Node scaling and impedance level
--------------------------------

Every amplifier output peaks at the same swing as the filter's output for a 1.4 Vpp differential input, so that no stage clips first.
A node's swing can be moved by a factor k without touching the transfer function: the resistors into its stage's input, other than the stage's own feedback, are divided by k, and the resistors it drives are multiplied by k.
The peak of each node is found on a grid from 1 kHz to 1 GHz and refined between the grid's neighbours, and one pass of scaling then makes all four peaks equal.
H(s) has its largest gain at DC, 0 dB, so every node peaks at the input's own swing.

Node scaling leaves the summing stage's level free.
We set its feedback resistor to 0.6 of the first-order resistor, close to the reference's 54 kΩ against 92 kΩ.
A lower level would load the three stages before it harder, and a higher one would lower the pole that its virtual ground forms with the amplifier's input capacitance (review finding 16).

All three banks are 12 fixed units plus the 5-bit code, of 2 µm × 2 µm cap_mim_m3_1 units of 9.245 fF at tt, so the typical code 14 gives 240.4 fF of model units, and 266.2 fF with the 0.99 fF of wiring that the drawn bank adds to each unit (*The bank cell*).
The resistors follow from that capacitance, about two thirds of the reference's values in the loop.

Whole segments
--------------

Each resistor is a string of one segment, res_xhigh_po_0p35 of one length, and is rounded to whole segments.
Rounding alone would move each resistor by up to half a segment, so the segment length is chosen by a sweep over every length that the string draws, 0.51 µm to 4 µm in steps of 0.01 µm.
For each length the resistors are rounded, the capacitors are scaled so that the rounded filter's -3 dB frequency is that of H(s) (the tuner does the same on the chip), and the largest gain error against H(s) from 100 kHz to 15 MHz is taken.
The length with the least error wins.

The sweep picks 0.8 µm, 5687.8 Ω a segment at tt (the card's formula without the body coefficient, which is what ngspice simulates), and 192 segments on each side.
The table is predistorted for the OTA's single-pole model at tt (see *Predistortion*), and with that amplifier the rounded filter stays within 0.086 dB of H(s) in the passband.
The sweep judges the passband alone, so single resistors move by up to 5.4 % where their errors cancel there, and the output stage peaks 10 % above the other nodes.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Node-scaled
     - Segments
     - Rounded
     - Change
   * - ``r1in``
     - 91.48 kΩ
     - 16
     - 91.00 kΩ
     - -0.52 %
   * - ``r1f``
     - 91.13 kΩ
     - 16
     - 91.00 kΩ
     - -0.14 %
   * - ``rin``
     - 51.20 kΩ
     - 9
     - 51.19 kΩ
     - -0.03 %
   * - ``rq``
     - 114.58 kΩ
     - 20
     - 113.76 kΩ
     - -0.72 %
   * - ``ra``
     - 37.77 kΩ
     - 7
     - 39.81 kΩ
     - +5.40 %
   * - ``rb``
     - 41.16 kΩ
     - 7
     - 39.81 kΩ
     - -3.28 %
   * - ``rx``
     - 169.73 kΩ
     - 30
     - 170.63 kΩ
     - +0.53 %
   * - ``ry``
     - 379.80 kΩ
     - 67
     - 381.08 kΩ
     - +0.34 %
   * - ``rz``
     - 59.17 kΩ
     - 10
     - 56.88 kΩ
     - -3.87 %
   * - ``rf``
     - 54.68 kΩ
     - 10
     - 56.88 kΩ
     - +4.03 %

With the capacitors scaled by 0.9884 and the amplifier of the model, the rounded filter has its -3 dB frequency at 17.396 MHz, -1.962 dB at 8.75 MHz, -31.40 dB at 27 MHz and -37.76 dB at 32 MHz.
Its pole pair sits at 102.89 Mrad/s with Q = 3.153 and its notch at 187.50 Mrad/s, against H(s)'s 102.69 Mrad/s, 3.214 and 186.24 Mrad/s.

Predistortion
-------------

An amplifier of finite bandwidth adds phase lag to both integrators, which raises Q.
``ustena.synth.predistort`` models each amplifier as a single pole, solves for the pole pair of the whole circuit, and moves the design's ωp2 and Q until the circuit's pair sits on H(s).
For the node-scaled filter without predistortion, the solver gives these shifts:

.. list-table::
   :header-rows: 1

   * - Unity-gain frequency
     - ωp2
     - Q
     - By hand, 2Qωp2/ωt
     - Design ωp2 and Q
   * - 0.5 GHz
     - -4.2 %
     - +25.8 %
     - +21.0 %
     - 107.78 Mrad/s, 2.635
   * - 1 GHz
     - -2.2 %
     - +12.0 %
     - +10.5 %
     - 105.12 Mrad/s, 2.893
   * - 2 GHz
     - -1.1 %
     - +5.8 %
     - +5.3 %
     - 103.88 Mrad/s, 3.045

Each integrator lags by about ω/ωt, so our two-integrator loop raises Q by about 2Qωp2/ωt.
The plan's rule of 4Qωp2/ωt, and its 20 % for 1 GHz, hold for a loop with a third amplifier as an inverter, which a fully differential loop does not need.
The design table is predistorted for the OTA's single-pole model at tt, 909.4 MHz and 56.1 dB, which ``python -m ustena.ota_model`` writes into ``blocks/ota_model.toml`` from the OTA's loop bench (see *The OTA*).
``python -m ustena.design --ugf HZ`` writes the table for another unity-gain frequency, and ``--ideal`` for an ideal amplifier.

Bank range
----------

The tuner chooses the code at which its replica's resistance times the bank equals the design's time constant.
Codes 1 to 30 must cover the passives' spread, and the bank is sized with a margin: the card's cases must need codes from 1.5 to 29.5 and the simulated corners codes from 3 to 28.
``ustena.design`` works out the code that each locked corner of the filter needs with the card's own terms: sheet resistance and head factor by corner, the body's and heads' temperature coefficients, and the MiM unit's dw and area capacitance.
Each unit counts with its wiring, C(n) = (12 + n)(Cu at the corner + wiring), and ``ustena.design`` fails when any case needs a code outside its band.
The card also widens the resistor by twice sw_polycd, which the transistor corners move by 5.5 nm, but it adds that figure in metres to a width in microns, so the process moves no resistor in ngspice, and the study follows the card as written.
The widest cases are then ss_cold and ff_hot themselves.
The table gives the codes needed with the card's body coefficient, as ``[figures.card_codes]`` of the design table holds them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code needed
   * - tt
     - 13.33
   * - ss_cold
     - 3.65
   * - ss_hot
     - 9.47
   * - ff_cold
     - 18.87
   * - ff_hot
     - 28.84
   * - ss_cold_low_rc
     - 18.87

With the same 26 units at the typical code, 12 fixed units pass, and 10 and 16 fixed units fail.
``tests/test_design.py`` holds each of these bounds and the case just past it.

Tuning stand-in
---------------

Until the chip's SAR tuner is built, ``ustena.tune`` finds the code at a corner.
Its replica is a string of 64 of the filter's segments and one bank of the filter's units, each segment and each unit its own instance so that each draws its own mismatch.
By the kit's mismatch term (4.64 % over the square root of the area in µm²), a single segment of 0.35 µm × 0.51 µm (the first table's length) mismatches by about 11 %, and a replica of one segment moved the code by two steps in a sample (seed 1 gave 14 against 12 in a trial run of the search), so the string averages it to about 1.4 %.
One ngspice run measures the string's resistance at 0.1 V, then sets each bit from the top in turn, measures the bank at 1 MHz and keeps the bit while R × C stays at or below the design's time constant.
The replica's fixed part is 11 units and two more in series, half a unit short of the filter's, so that the search lands on the nearest code and not on the floor.
The code stays in the run's ``tune_code`` vector and the switches stay on it, so the filter's benches can apply it in the same session.

``python -m ustena.tune --corner NAME`` prints the code at a corner, and ``--card-tc`` multiplies the simulated resistance by what the card's body coefficient would add at the corner's temperature.
The codes at every corner, with and without the card's coefficient, are in the README's table (*Filter synthesis and tuning*).
Each code equals the card formula's prediction rounded, which ``tests/test_tune.py`` checks at every corner.
With ideal elements in place of the kit's models, the same tests put the time constant just below and just above each step's midpoint (codes 1, 16, 30 and 31) and past both ends of the range, where the search prints 0 and 31 and does not clip them.
The study with the card's coefficient at -40 °C and 85 °C for every set of passives is in *Tuning study with the card's temperature coefficient*, with the code that each case lands on.

Note that the filter's own strings mismatch too: ``ra``, 7 segments of 0.8 µm, moves by about 3.3 % (one standard deviation, by the same term) on each side, which the tuner cannot follow.
The mismatch rows of the filter will show what that costs.

The design table
----------------

``blocks/filter_design.toml`` holds everything above that the filter's schematic, layout and benches need: the topology with each resistor's segment count, the bank, the segment, the replica and the time constant that the tuner aims at, and the figures of the rounded filter.
It is written by ``python -m ustena.design`` and read through ``ustena.design.load``, which refuses a missing, garbled or incomplete table with a message that names the file.
A test regenerates the table on every run and requires it to equal the committed file, so a change of the synthesis cannot leave the table behind.
The comparison with the reference's own values is in *Comparison with the reference values*.
