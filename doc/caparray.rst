Capacitor bank
==============

``caparray5`` is a 5-bit bank of sky130_fd_pr__cap_mim_m3_1 units (W = L = 2 µm).
The units' bottom plates (met3) form the common plate ``com``, and their top plates are split into the fixed part ``fix`` (14 units) and the bits ``b0`` to ``b4``, bit k holding 2^k units.
The dummy units have both plates on ``vss``.
In the filter the bits that are on join the fixed part, so the capacitance at code K is the one from ``com`` to ``fix`` and the bits set in K, with the other bits at AC ground.

DNL bench
---------

``benches/caparray.py`` is a command bench, because it needs all 32 codes of one run before it can give a figure.
For each corner it writes one ngspice deck into the run folder that includes the corner's models and the cell's netlist, drives ``com`` with 1 V AC at 1 MHz and steps through the codes in one session with ``alter``.
The fixed plate goes to a 0 V sense source through 1 mΩ.
Each bit plate goes to the sense source through one resistor and to ground through another, 1 mΩ on the side that the code selects and 1 TΩ on the other.
The capacitance at each code is C = Im(I)/(2πf), with I the current into the sense source's positive terminal, which is positive for a real capacitor.

Only capacitance from ``com`` to the plates that are on is counted.
The capacitance from ``com`` to the substrate and to the plates that are off goes to ground, and capacitance between two plates carries no current, because every plate sits at 0 V.
The 1 mΩ in series changes the imaginary part of the current by a fraction (ωRC)² ≈ 1e-17 at 500 fF, and the 1 TΩ paths carry next to nothing, because both their ends sit near 0 V.

The listing (``capacitances.txt``, a line ``code K c FARADS`` for each code) and ``ngspice.log`` stay in the run folder.
``ustena.measure`` reads the listing back and takes LSB = (C(31) − C(0)) / 31 and DNL(K) = (C(K) − C(K−1)) / LSB − 1 for K = 1 to 31.

.. list-table:: Figures printed by the bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dnl_lsb``
     - the DNL of largest magnitude, with its sign (row caparray_dnl, within ±0.5 LSB at every corner)
   * - ``worst_code``
     - the code K whose step from K−1 gives ``dnl_lsb``; the lowest code wins a tie
   * - ``lsb_ff``
     - the mean step, in fF
   * - ``c0_ff``, ``c31_ff``
     - the capacitance at codes 0 and 31, in fF

The bench exits with an error and prints no figure when ngspice reports an error, when the subcircuit's ports are not ``com``, ``fix``, ``b0`` to ``b4`` and ``vss``, when a code is missing, repeated or not a positive number, and when C(31) is not above C(0).

Hand check
----------

The kit's combined library describes sky130_fd_pr__cap_mim_m3_1 as a plain capacitor of sw_cap_mim_ca · (W + dw) · (L + dw), with 2 fF/µm² and dw = 0.15 µm at the nominal corner.
A unit is then 2 fF/µm² × 2.15 µm × 2.15 µm = 9.245 fF.
The kit's area and perimeter figures (camimc = 2.00 fF/µm², cpmimc = 0.19 fF/µm) would give 8 + 1.52 = 9.52 fF, 3.0 % more.
Because the model holds no parasitic, a bank of kit units on the schematic has no DNL, and on the extracted cell every step error comes from the wiring.

Two ideal banks of 10 fF units, each with one unit made 10 % large, have DNL that can be worked out by hand.
With the large unit in bit 0 the range is 31.1 units, so every even code (where bit 0 turns off) steps 0.9 units and reads 0.9 · 31/31.1 − 1 = −0.1029 LSB, and every odd code steps 1.1 units and reads +0.0965 LSB.
With the large unit in bit 4 only the step from 15 to 16 is large, at 1.1 · 31/31.1 − 1 = +0.0965 LSB, and every other step reads 31/31.1 − 1 = −0.0032 LSB.

.. list-table:: Bench figures on test banks (tests/test_caparray_bench.py)
   :header-rows: 1

   * - Test
     - Bank
     - c0_ff
     - c31_ff
     - lsb_ff
     - dnl_lsb
     - worst_code
   * - test_large_bit0_unit
     - ideal, one b0 unit 11 fF
     - 140
     - 451
     - 10.0323
     - −0.102894
     - 16
   * - test_large_bit4_unit
     - ideal, one b4 unit 11 fF
     - 140
     - 451
     - 10.0323
     - +0.096463
     - 16
   * - test_kit_bank_is_linear, test_kit_bank_against_the_card
     - 45 + 32 kit units
     - 129.43
     - 416.025
     - 9.245
     - 3.3e-15
     - 12

In the bit-0 case all even codes tie to the printed digits, and code 16 wins by rounding.
The kit bank's LSB equals the hand figure of 9.245 fF, and its DNL is rounding alone.
test_kit_bank_by_superposition runs the same bank once more with each plate on its own sense source.
The plates read 129.43 fF (``fix``), 9.245, 18.49, 36.98, 73.96 and 147.92 fF (``b0`` to ``b4``), and ``fix`` + ``b0`` + ``b2`` + ``b4`` = 323.575 fF equals the bench's C(21).

The figures come from ``.venv/bin/python -m pytest -q tests/test_caparray_bench.py --basetemp=/tmp/capbench/pt`` at commit 89a3f6d.
The listings are the ones the tests wrote, and the printed figures come from running ``benches/caparray.py`` again on each test folder's ``header.spice`` and ``cells.spice``.
All were taken at tt with the kit's combined library, as the tests load it.
