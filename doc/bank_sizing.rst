Bank switch sizing
==================

Written by ``python benches/bank_sizing.py`` from ``/tmp/baseline/netlists/bank.spice``, the kit's models at ss_cold, ss_hot, tt of ``signoff/filter.limits.toml``, ``blocks/filter.toml``, ``blocks/filter_design.toml`` and the README's code table. Do not edit it.

Bit k of the bank has a series switch from its top plates to ``x`` and a tie switch from the plates to ``vcm``, both nfet_01v8_lvt in a p-well at vcm. The ties are sized first, each on its own plate's extracted coupling. The series switch width is then chosen at the least total excess phase over the two slow corners and the lowest and highest tuned codes.

Device figures
--------------

The kit device alone is read at one AC point at ωp2 (102.69 Mrad/s), L = 0.35 µm, with body, source and drain at vcm and the gate and body at AC ground. Ron is the real part of the drain's admittance with the gate at the corner's supply and the source held. The on capacitance is read with both sides driven together, and the off capacitance (gate at 0) with one side driven and the other held. Each per-µm figure holds half a diffusion strip a finger on each side. A switch's outer strips sit on its source, so a series switch with an even number of fingers carries one more whole strip on ``x`` and a tie one more on ``vcm``, and the strip column gives that strip's junction per µm of finger. The floor is ωp2 × Ron·W × the on drain side, the error of a bit whose plate holds nothing but its switch.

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
     - series switch, tie
     - 2
     - 10.78
     - 1.897
     - 1.897
     - 0.631
     - 0.631
     - 0.465
     - 2.10
   * - ss_cold
     - drawn tie
     - 1
     - 13.45
     - 1.846
     - 1.846
     - 0.625
     - 0.625
     - 0.476
     - 2.55
   * - ss_hot
     - series switch, tie
     - 2
     - 10.69
     - 1.911
     - 1.911
     - 0.654
     - 0.650
     - 0.505
     - 2.10
   * - ss_hot
     - drawn tie
     - 1
     - 12.11
     - 1.869
     - 1.869
     - 0.648
     - 0.645
     - 0.516
     - 2.32
   * - tt
     - series switch, tie
     - 2
     - 3.97
     - 1.989
     - 1.989
     - 0.598
     - 0.597
     - 0.424
     - 0.81
   * - tt
     - drawn tie
     - 1
     - 4.30
     - 1.946
     - 1.946
     - 0.592
     - 0.592
     - 0.433
     - 0.86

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
     - 4.86
     - 7.12
     - 11.98
     - 2
     - 7
     - 14
     - 0.770
     - 0.947
     - 9.30
   * - 1
     - 2.83
     - 22.18
     - 25.01
     - 2
     - 14
     - 28
     - 0.385
     - 0.989
     - 17.66
   * - 2
     - 7.74
     - 14.48
     - 22.23
     - 2
     - 13
     - 26
     - 0.414
     - 0.946
     - 16.86
   * - 3
     - 12.35
     - 21.02
     - 33.36
     - 2
     - 19
     - 38
     - 0.284
     - 0.972
     - 24.43
   * - 4
     - 20.10
     - 22.63
     - 42.73
     - 2
     - 24
     - 48
     - 0.225
     - 0.985
     - 30.28

Series switches
---------------

Bit k's series switch is 2^k units wide in 2 µm fingers (drawn: 4, 8, 16, 32, 64 µm for bits 0 to 4). Each case takes one slow corner at code 6 or 24, the lowest and highest codes of the README's table, with that corner's device figures and the ties above.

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
     - 239.0
     - 0.479
     - 5.37
     - 59.19
     - 64.56
     - 53.82
   * - 2
     - ss_cold
     - 24
     - 357.4
     - 0.552
     - 7.52
     - 37.43
     - 44.95
     - 29.91
   * - 2
     - ss_hot
     - 6
     - 241.9
     - 0.476
     - 5.37
     - 74.70
     - 80.07
     - 69.34
   * - 2
     - ss_hot
     - 24
     - 361.4
     - 0.549
     - 7.50
     - 47.34
     - 54.84
     - 39.84
   * - 4
     - ss_cold
     - 6
     - 319.8
     - 0.408
     - 3.05
     - 69.60
     - 72.65
     - 66.55
   * - 4
     - ss_cold
     - 24
     - 553.9
     - 0.443
     - 4.48
     - 46.65
     - 51.13
     - 42.17
   * - 4
     - ss_hot
     - 6
     - 324.0
     - 0.405
     - 3.05
     - 87.98
     - 91.02
     - 84.93
   * - 4
     - ss_hot
     - 24
     - 559.5
     - 0.440
     - 4.47
     - 59.04
     - 63.51
     - 54.57
   * - 6
     - ss_cold
     - 6
     - 399.6
     - 0.355
     - 2.27
     - 79.89
     - 82.17
     - 77.62
   * - 6
     - ss_cold
     - 24
     - 749.5
     - 0.370
     - 3.47
     - 55.83
     - 59.29
     - 52.36
   * - 6
     - ss_hot
     - 6
     - 405.1
     - 0.352
     - 2.27
     - 101.09
     - 103.36
     - 98.81
   * - 6
     - ss_hot
     - 24
     - 756.6
     - 0.368
     - 3.46
     - 70.68
     - 74.14
     - 67.22
   * - 8
     - ss_cold
     - 6
     - 480.4
     - 0.314
     - 1.89
     - 90.31
     - 92.19
     - 88.42
   * - 8
     - ss_cold
     - 24
     - 946.0
     - 0.318
     - 2.96
     - 65.05
     - 68.01
     - 62.08
   * - 8
     - ss_hot
     - 6
     - 487.2
     - 0.311
     - 1.89
     - 114.36
     - 116.24
     - 112.47
   * - 8
     - ss_hot
     - 24
     - 954.6
     - 0.316
     - 2.95
     - 82.38
     - 85.33
     - 79.42
   * - 12
     - ss_cold
     - 6
     - 641.0
     - 0.256
     - 1.50
     - 111.01
     - 112.51
     - 109.51
   * - 12
     - ss_cold
     - 24
     - 1338.0
     - 0.248
     - 2.45
     - 83.44
     - 85.90
     - 80.99
   * - 12
     - ss_hot
     - 6
     - 650.4
     - 0.253
     - 1.50
     - 140.74
     - 142.24
     - 139.24
   * - 12
     - ss_hot
     - 24
     - 1349.8
     - 0.246
     - 2.45
     - 105.71
     - 108.16
     - 103.27
   * - 16
     - ss_cold
     - 6
     - 801.6
     - 0.215
     - 1.31
     - 131.72
     - 133.02
     - 130.41
   * - 16
     - ss_cold
     - 24
     - 1730.1
     - 0.203
     - 2.20
     - 101.84
     - 104.04
     - 99.64
   * - 16
     - ss_hot
     - 6
     - 813.5
     - 0.213
     - 1.30
     - 167.12
     - 168.42
     - 165.81
   * - 16
     - ss_hot
     - 24
     - 1745.0
     - 0.201
     - 2.20
     - 129.05
     - 131.25
     - 126.86
   * - 24
     - ss_cold
     - 6
     - 1122.8
     - 0.164
     - 1.11
     - 173.13
     - 174.24
     - 172.01
   * - 24
     - ss_cold
     - 24
     - 2514.2
     - 0.149
     - 1.95
     - 138.63
     - 140.58
     - 136.68
   * - 24
     - ss_hot
     - 6
     - 1139.9
     - 0.162
     - 1.11
     - 219.88
     - 220.99
     - 218.77
   * - 24
     - ss_hot
     - 24
     - 2535.3
     - 0.148
     - 1.94
     - 175.73
     - 177.67
     - 173.78
   * - 32
     - ss_cold
     - 6
     - 1444.1
     - 0.132
     - 1.01
     - 214.54
     - 215.55
     - 213.52
   * - 32
     - ss_cold
     - 24
     - 3298.3
     - 0.118
     - 1.82
     - 175.42
     - 177.24
     - 173.60
   * - 32
     - ss_hot
     - 6
     - 1466.2
     - 0.131
     - 1.01
     - 272.64
     - 273.66
     - 271.63
   * - 32
     - ss_hot
     - 24
     - 3325.7
     - 0.117
     - 1.82
     - 222.40
     - 224.22
     - 220.58

.. list-table:: The worst total of each candidate
   :header-rows: 1

   * - Unit width (µm)
     - Worst total (mrad)
     - At
   * - 2
     - 80.07
     - ss_hot, code 6
   * - 4
     - 91.02
     - ss_hot, code 6
   * - 6
     - 103.36
     - ss_hot, code 6
   * - 8
     - 116.24
     - ss_hot, code 6
   * - 12
     - 142.24
     - ss_hot, code 6
   * - 16
     - 168.42
     - ss_hot, code 6
   * - 24
     - 220.99
     - ss_hot, code 6
   * - 32
     - 273.66
     - ss_hot, code 6

The least worst total is 80.07 mrad at 2 µm a unit (ss_hot, code 6), so the series switch takes unit_w = 2 (1 finger of 2 µm for bit 0). From code 6 to code 24 its total moves by -19.60 mrad at ss_cold and -25.23 mrad at ss_hot. This is the narrowest candidate, so the least may lie beyond it. The least worst net lag, 69.34 mrad, is at 2 µm a unit, the same width.

Left out
--------

The OTA's own input capacitance and the input resistor are not in β, so β reads high and the OTA's excess phase low by their share. The extraction has C only, so the wiring's resistance to the plates and along ``a`` and ``x`` is not in the bank angle. An off bit's current through its plate's couplings and its tie, which the ties hold under 1 mrad, is not in the bank angle either. The extracted wiring beside the switches stays as drawn, except the gates' couplings.
