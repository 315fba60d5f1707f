Capacitor bank
==============

``caparray5`` is a 5-bit bank of sky130_fd_pr__cap_mim_m3_1 units (W = L = 2 µm).
The units' bottom plates (met3) form the common plate ``com``, and their top plates are split into the fixed part ``fix`` (14 units) and the bits ``b0`` to ``b4``, bit k holding 2^k units.
The dummy units have both plates on ``vss``.
In the filter the bits that are on join the fixed part, so the capacitance at code K is the one from ``com`` to ``fix`` and the bits set in K, with the other bits at AC ground.

Placement
---------

``CapArray`` takes the bit count and the fixed part's unit count and chooses the placement itself.
The core is the smallest grid of odd rows by odd columns that holds 2^N − 1 bit units and the fixed part, with no more columns than twice the rows less one, and the squarest such grid when two have the same size.
Bit 0 takes the centre slot, and every other slot is paired with its point reflection about the centre.
The pairs are handed out from the centre outwards, each to the group (a bit or the fixed part) with the largest share of its pairs still to place, so every group spreads over the core and its centroid falls on the centre.
The fixed part must be even.
Core slots that the bits and the fixed part leave spare hold dummy units with both plates on vss, taken in point-symmetric pairs from the core's corners inwards, so the active units stay together and each group's spread is unchanged.
An inner dummy's bottom plate joins the ring's over the met3 links between dummies, so spare slots need the ring, and a bank without one is refused.
With ``--dummies`` a ring of dummy units surrounds the core on every side.

.. list-table:: Cells in ``make primitives``
   :header-rows: 1

   * - Cell
     - Bits
     - Fixed units
     - Core
     - Grid with ring
   * - ``caparray3``
     - 3
     - 2
     - 3 × 3
     - 5 × 5
   * - ``caparray4``
     - 4
     - 0
     - 3 × 5
     - 5 × 7
   * - ``caparray5``
     - 5
     - 14
     - 5 × 9
     - 7 × 11

The record's pattern names every slot from the bottom row up, with ``D`` for a dummy, ``F`` for the fixed part and a digit for a bit's unit.
``caparray3`` reads ``DDDDD/D122D/DF0FD/D221D/DDDDD``.

Wiring
------

The units stand 1.2 µm apart in x, which is Magic's own spacing, and each row has a routing channel above it.
Neighbouring core units have their bottom plates joined on met3, across the gaps between columns and through the channels, and the lowest core row reaches a met4 track for ``com`` in the channel below it.
A core unit's top plate rises on a met4 stub, drops to met3 clear of the plate and climbs to its net's met4 track in the channel.
Every net's tracks run left to a met3 bus of its own, which carries the port's label.
A shield track runs between every two plate tracks of a channel, and a shield bus stands between every two buses, all on the net ``sh``.
In the filter's bank ``sh`` is vcm, so no plate track has another bit's plate or ``x`` beside it (*The bank cell*, section Phase error); in the primitive ``sh`` is a port with no device on it.
The shield buses reach past the others at both ends, where a met4 strap joins them, and every shield track lands on every shield bus.
Every unit shares the ``com`` and ``fix`` wiring, so those two buses are 1 µm wide, the ``com`` track is 1 µm wide with doubled via3s at its straps and its bus, and each of the two buses carries its label at three heights, so that a block leads it out three times.
Met3 of another net is kept 1.2 µm from every bottom plate (capm.2b) and so 1.4 µm from capm (capm.11).
A dummy ties its top plate to its bottom plate on met4, and the ring's bottom plates are joined on met3 and labelled ``vss``.
No unit has a tap, because the MiM capacitor sits over field oxide and the latch-up rule concerns diffusion only.

The audit tells the units apart by the net of the top plate, which is what the bank switches select.
A via3 that lands on capm belongs to the top plate and any other via3 to met3, as in the kit's extraction.

DNL bench
---------

``benches/caparray.py`` is a command bench, because it needs all 32 codes of one run before it can give a figure.
For each corner it writes one ngspice deck into the run folder that includes the corner's models and the cell's netlist, drives ``com`` with 1 V AC at 1 MHz and steps through the codes in one session with ``alter``.
The fixed plate goes to a 0 V sense source through 1 mΩ.
Each bit plate goes to the sense source through one resistor and to ground through another, 1 mΩ on the side that the code selects and 1 TΩ on the other.
The shield ``sh`` sits at 0 V, as it sits on vcm in the filter's bank.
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

The bench exits with an error and prints no figure when ngspice reports an error, when the subcircuit's ports are not ``com``, ``fix``, ``b0`` to ``b4``, ``vss`` and ``sh``, when a code is missing, repeated or not a positive number, and when C(31) is not above C(0).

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

Extracted bank
--------------

``signoff run signoff/primitives.toml`` at commit b63f6bb ran the bench on ``caparray5`` as Magic extracted it (wiring capacitance only, the configuration's default), with the shields drawn.

.. list-table:: caparray_dnl on the extracted ``caparray5``
   :header-rows: 1

   * - Corner
     - dnl_lsb
     - worst_code
     - lsb_ff
     - c0_ff
     - c31_ff
   * - tt
     - −0.168
     - 16
     - 10.295
     - 143.2
     - 462.4
   * - ss_cold, ss_hot
     - −0.140
     - 16
     - 12.289
     - 171.2
     - 552.1
   * - ff_cold, ff_hot
     - −0.201
     - 16
     - 8.567
     - 119.0
     - 384.6

The row holds at every corner, with the worst step at the carry into bit 4.
The wiring adds about 1.05 fF to each unit at tt (10.295 fF against the model's 9.245 fF), which scales every step alike and leaves the DNL alone.
What does move the DNL is the part that each bit carries once, whatever its weight: its tracks, stubs and bus.
Bits 0 to 3 together carry about 1.7 fF more than their share at tt, so the step into code 16 is 8.57 fF instead of 10.30 fF.
Before the shields the excess was 1.4 fF (commit 0ce52c4), because every shield adds to the capacitance of the plate tracks beside it, and the small bits have as many tracks a row as the large ones.
That fixed excess is the same at every corner, so the DNL is worst where the unit is smallest (ff).
The temperature has no effect, because the kit's MiM model has no temperature term.
