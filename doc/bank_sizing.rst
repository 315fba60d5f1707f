Bank switch sizing
==================

Written by ``python benches/bank_sizing.py`` from ``build/signoff/filter/netlists/bank.spice``, the kit's models at ss_cold, ss_hot, tt of ``signoff/filter.limits.toml``, ``blocks/filter.toml``, ``blocks/filter_design.toml`` and the README's code table. Do not edit it.

Bit k of the bank has a series switch from its top plates to ``x`` and a tie switch from the plates to ``vcm``, both nfet_01v8_lvt in a p-well at vcm. The ties are sized first, each on its own plate's extracted coupling. The series switch width is then chosen at the least total excess phase over the two slow corners and the lowest and highest tuned codes.

Device figures
--------------

The kit device alone is read at one AC point at ωp2 (102.69 Mrad/s), L = 0.35 µm, with body, source and drain at vcm and the gate and body at AC ground. Ron is the real part of the drain's admittance with the gate at the corner's supply and the source held. The on capacitance is read with both sides driven together, and the off capacitance (gate at 0) with one side driven and the other held. Each per-µm figure holds half a diffusion strip a finger on each side. A switch's outer strips sit on its source. The series switch's source is on its plate and its drain on ``x``, so with an even number of fingers the plate carries one more whole strip, and so does a tie's ``vcm`` side; the strip column gives that strip's junction per µm of finger. The floor is ωp2 × Ron·W × the on drain side, the error of a bit whose plate holds nothing but its switch.

.. list-table:: The switch device at each corner
   :header-rows: 1

   * - Corner
     - Used as
     - Finger (µm)
     - Ron·W (kΩ·µm)
     - On, drain (fF/µm)
     - On, source (fF/µm)
     - Off, drain (fF/µm)
     - Off, source (fF/µm)
     - Strip (fF/µm)
     - Floor (mrad)
   * - ss_cold
     - series switch, tie, drawn tie
     - 2
     - 10.78
     - 1.897
     - 1.897
     - 0.631
     - 0.631
     - 0.465
     - 2.10
   * - ss_hot
     - series switch, tie, drawn tie
     - 2
     - 10.69
     - 1.911
     - 1.911
     - 0.654
     - 0.650
     - 0.505
     - 2.10
   * - tt
     - series switch, tie, drawn tie
     - 2
     - 3.97
     - 1.989
     - 1.989
     - 0.598
     - 0.597
     - 0.424
     - 0.81

Ties
----

Bit k's tie takes the least whole number of 2 µm fingers for which ωp2 × C × Ron stays under 1 mrad. C is the plate's extracted coupling to ``x`` and to the other plates, and Ron is taken at the slower of ss_cold and ss_hot (10.78 kΩ·µm). A wider tie only adds junction to the plate, which the last column gives with the tie off.

.. list-table:: Tie switches
   :header-rows: 1

   * - Bit
     - To x (fF)
     - To other plates (fF)
     - C (fF)
     - Drawn (µm)
     - Fingers
     - Width (µm)
     - Ron (kΩ)
     - ωp2 C Ron (mrad)
     - Off, plate side (fF)
   * - 0
     - 1.90
     - 2.76
     - 4.66
     - 6
     - 3
     - 6
     - 1.796
     - 0.860
     - 4.25
   * - 1
     - 1.34
     - 4.52
     - 5.86
     - 8
     - 4
     - 8
     - 1.347
     - 0.810
     - 5.05
   * - 2
     - 2.74
     - 4.37
     - 7.11
     - 8
     - 4
     - 8
     - 1.347
     - 0.984
     - 5.05
   * - 3
     - 5.19
     - 6.54
     - 11.74
     - 14
     - 7
     - 14
     - 0.770
     - 0.928
     - 9.30
   * - 4
     - 6.48
     - 6.74
     - 13.22
     - 16
     - 8
     - 16
     - 0.674
     - 0.915
     - 10.09

Series switches
---------------

Bit k's series switch is 2^k units wide in 2 µm fingers (drawn: 2, 4, 8, 16, 32 µm for bits 0 to 4). Each case takes one slow corner at code 6 or 24, the lowest and highest codes of the README's table, with that corner's device figures and the ties above.

* The bank angle is Re(Y)/Im(Y) from ``a`` to ``x`` with ``x`` held. The fixed part is 12 units, and each bit that is on is its 2^k units in series with its switch's Ron. From the plate hang the switch's on drain side, the tie's off drain side and the plate's extracted capacitance to every net but ``a``, ``x`` and the other plates that are on. A unit is the card's MiM at the corner plus the wiring per unit of ``blocks/bank_rc.toml``.
* β = C_bank / (C_bank + C_x), with C_bank the bank's units at the code. C_x is ``x``'s extracted capacitance to every net but ``a`` and the plates that are on, plus every series switch's ``x`` side (on or off), plus everything that hangs from the plate of each bit that is on. The gates' extracted couplings to ``x`` and to their own plates are scaled with the candidate's fingers.
* The OTA's excess phase is ωp2 / (β ωt), with ωt from the extracted OTA's loaded unity-gain frequency below.
* The total is the bank angle plus the OTA's excess phase.
* The net lag is the OTA's excess phase less the bank angle. A resistance in series with the bank puts a zero in the integrator and leads its phase, while the OTA lags it, so in the integrator the two terms of the total partly cancel.

.. list-table:: The extracted OTA's loaded unity-gain frequency (MHz), from ``signoff sim signoff/ota.toml loop --corner C`` on the current OTA layout
   :header-rows: 1

   * - Corner
     - Code 6
     - Code 24
   * - ss_cold
     - 575.94
     - 791.16
   * - ss_hot
     - 459.23
     - 628.61
   * - tt
     - 570.00
     - 765.00

.. list-table:: Every candidate at both slow corners and both codes
   :header-rows: 1

   * - Unit width (µm)
     - Corner
     - Code
     - C_x (fF)
     - β
     - Bank angle (mrad)
     - OTA excess (mrad)
     - Total (mrad)
     - Net lag (mrad)
   * - 2
     - ss_cold
     - 6
     - 237.9
     - 0.481
     - 5.23
     - 58.99
     - 64.22
     - 53.76
   * - 2
     - ss_cold
     - 24
     - 416.2
     - 0.514
     - 8.16
     - 40.15
     - 48.31
     - 31.99
   * - 2
     - ss_hot
     - 6
     - 240.0
     - 0.479
     - 5.20
     - 74.32
     - 79.52
     - 69.11
   * - 2
     - ss_hot
     - 24
     - 418.8
     - 0.513
     - 8.12
     - 50.69
     - 58.80
     - 42.57
   * - 4
     - ss_cold
     - 6
     - 319.5
     - 0.408
     - 2.97
     - 69.49
     - 72.46
     - 66.51
   * - 4
     - ss_cold
     - 24
     - 613.1
     - 0.418
     - 4.80
     - 49.37
     - 54.17
     - 44.58
   * - 4
     - ss_hot
     - 6
     - 323.0
     - 0.406
     - 2.96
     - 87.71
     - 90.68
     - 84.75
   * - 4
     - ss_hot
     - 24
     - 617.3
     - 0.417
     - 4.77
     - 62.38
     - 67.16
     - 57.61
   * - 6
     - ss_cold
     - 6
     - 402.0
     - 0.354
     - 2.22
     - 80.11
     - 82.33
     - 77.88
   * - 6
     - ss_cold
     - 24
     - 811.0
     - 0.352
     - 3.67
     - 58.64
     - 62.31
     - 54.96
   * - 6
     - ss_hot
     - 6
     - 407.1
     - 0.351
     - 2.22
     - 101.28
     - 103.49
     - 99.06
   * - 6
     - ss_hot
     - 24
     - 816.8
     - 0.351
     - 3.66
     - 74.14
     - 77.80
     - 70.48
   * - 8
     - ss_cold
     - 6
     - 483.6
     - 0.313
     - 1.85
     - 90.60
     - 92.45
     - 88.76
   * - 8
     - ss_cold
     - 24
     - 1007.9
     - 0.304
     - 3.11
     - 67.86
     - 70.98
     - 64.75
   * - 8
     - ss_hot
     - 6
     - 490.1
     - 0.310
     - 1.84
     - 114.68
     - 116.52
     - 112.84
   * - 8
     - ss_hot
     - 24
     - 1015.2
     - 0.303
     - 3.10
     - 85.84
     - 88.94
     - 82.74
   * - 12
     - ss_cold
     - 6
     - 647.7
     - 0.254
     - 1.47
     - 111.72
     - 113.19
     - 110.25
   * - 12
     - ss_cold
     - 24
     - 1402.6
     - 0.239
     - 2.55
     - 86.35
     - 88.90
     - 83.80
   * - 12
     - ss_hot
     - 6
     - 657.2
     - 0.251
     - 1.47
     - 141.64
     - 143.11
     - 140.17
   * - 12
     - ss_hot
     - 24
     - 1413.2
     - 0.238
     - 2.54
     - 109.30
     - 111.85
     - 106.76
   * - 16
     - ss_cold
     - 6
     - 811.8
     - 0.214
     - 1.28
     - 132.84
     - 134.12
     - 131.55
   * - 16
     - ss_cold
     - 24
     - 1797.4
     - 0.197
     - 2.27
     - 104.84
     - 107.11
     - 102.56
   * - 16
     - ss_hot
     - 6
     - 824.3
     - 0.211
     - 1.28
     - 168.60
     - 169.88
     - 167.32
   * - 16
     - ss_hot
     - 24
     - 1811.2
     - 0.196
     - 2.27
     - 132.76
     - 135.03
     - 130.49
   * - 24
     - ss_cold
     - 6
     - 1140.0
     - 0.162
     - 1.10
     - 175.07
     - 176.16
     - 173.97
   * - 24
     - ss_cold
     - 24
     - 2586.9
     - 0.146
     - 1.99
     - 141.81
     - 143.80
     - 139.82
   * - 24
     - ss_hot
     - 6
     - 1158.4
     - 0.160
     - 1.09
     - 222.53
     - 223.62
     - 221.43
   * - 24
     - ss_hot
     - 24
     - 2607.1
     - 0.145
     - 1.99
     - 179.68
     - 181.66
     - 177.69
   * - 32
     - ss_cold
     - 6
     - 1468.2
     - 0.131
     - 1.00
     - 217.30
     - 218.30
     - 216.30
   * - 32
     - ss_cold
     - 24
     - 3376.3
     - 0.116
     - 1.85
     - 178.79
     - 180.64
     - 176.93
   * - 32
     - ss_hot
     - 6
     - 1492.6
     - 0.129
     - 1.00
     - 276.45
     - 277.45
     - 275.45
   * - 32
     - ss_hot
     - 24
     - 3403.1
     - 0.115
     - 1.85
     - 226.59
     - 228.44
     - 224.74

.. list-table:: The worst total of each candidate
   :header-rows: 1

   * - Unit width (µm)
     - Worst total (mrad)
     - At
   * - 2
     - 79.52
     - ss_hot, code 6
   * - 4
     - 90.68
     - ss_hot, code 6
   * - 6
     - 103.49
     - ss_hot, code 6
   * - 8
     - 116.52
     - ss_hot, code 6
   * - 12
     - 143.11
     - ss_hot, code 6
   * - 16
     - 169.88
     - ss_hot, code 6
   * - 24
     - 223.62
     - ss_hot, code 6
   * - 32
     - 277.45
     - ss_hot, code 6

The least worst total is 79.52 mrad at 2 µm a unit (ss_hot, code 6), so the series switch takes unit_w = 2 (1 finger of 2 µm for bit 0). From code 6 to code 24 its total moves by -15.91 mrad at ss_cold and -20.72 mrad at ss_hot. This is the narrowest candidate, so the least may lie beyond it. The least worst net lag, 69.11 mrad, is at 2 µm a unit, the same width.

Left out
--------

The OTA's own input capacitance and the input resistor are not in β, so β reads high and the OTA's excess phase low by their share. The extraction has C only, so the wiring's resistance to the plates and along ``a`` and ``x`` is not in the bank angle. An off bit's current through its plate's couplings and its tie, which the ties hold under 1 mrad, is not in the bank angle either. The extracted wiring beside the switches stays as drawn, except the gates' couplings.
