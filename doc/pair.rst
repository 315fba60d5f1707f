Differential pair
=================

A pair is one or two rows of equal units, A and B, with dummies at each row end and one guard ring round everything.
Unit A has gate ``ga`` and drain ``da``, unit B has ``gb`` and ``db``, and every unit shares the source ``s``.
The dummies and the ring sit on the body net, ``vss`` in a psub ring (NMOS) and ``vdd`` in an n-well ring (PMOS).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Net
   * - ``ga``, ``gb``
     - gates of A and B
   * - ``da``, ``db``
     - drains of A and B
   * - ``s``
     - common source
   * - ``vss`` or ``vdd``
     - the ring, the dummies and every rail of the cell

The patterns are ABBA and ABAB in one row and ABBA/BAAB in two, tiled over the unit count (ABBAABBA for eight units).
The cells built by ``make primitives`` are ``pair4_n`` (nfet_01v8, four units, ABBA), ``pair8_n`` (nfet_01v8, eight units, ABBA), ``pair8_p`` (pfet_01v8_lvt, eight units, ABAB) and ``pair16_n`` (nfet_01v8, sixteen units, ABBA/BAAB).
Every unit is W = 2 µm, L = 0.5 µm with two fingers.

Wiring
------

Each row has a band of met2 tracks below it and one above it, at the kit's met2 pitch of 0.46 µm.
The band below holds the rail and ``s``.
The band above holds, from the row outwards::

   rail  da  rail  ga  gb  rail  db  rail

Read backwards with A and B swapped, the band is the same, so ``ga`` has the neighbours of ``gb`` and ``da`` those of ``db``.
The rails inside the band keep each gate one track away from its own drain.
Without them (rail, da, ga, gb, db, rail) the band is symmetric as well, but ``ga`` sits beside ``da`` and C(ga, da) grows from 1.46 fF to 4.19 fF in ``pair8_n``, which the amplifier sees as Miller capacitance.

Every unit's gate stub (met1) and drain stub (met3) runs from the unit across the whole band to the outermost signal track, with its via on the track of its own net.
Each stub of A and B then has the same length and crosses every track once, whichever net it lands on.
With short stubs the farther track's stubs would be longer and cross more tracks.
A dummy's gate and drain go only to the nearest rail.

A rail wall stands between every two neighbouring slots.
It is a met3 strip from the bottom rail up through the band and a met1 strip across the band, tied by vias to every rail it crosses.
ABBA puts an A unit at each row end, beside a dummy, while every B unit sits between two units.
Without walls the end units' stubs see a dummy's short stubs on one side, and that alone left 2.2 % between ``da`` and ``db`` in ``pair8_n``.
The met1 part stops at the band, because below it the gate bars and finger strips leave no room for it.

The source stubs go down to ``s`` in the band below, so they are the same for every unit.

In two rows (``pair16_n``) each row has its own bands, and met3 columns to the right of the rows join the tracks of each net.
The columns come in the band's order followed by ``s``, so the signal columns have symmetric neighbours too, and every signal track runs on to the last rail column so that each crosses every column.

A mirror is drawn by the same code with its own band, described in *Current mirror*.

Match bench
-----------

``benches/match.py`` reads the C-only extraction that ``signoff`` makes of a cell and compares each net with its twin under the swap of A and B.
For each twin (``ga`` and ``gb``, ``da`` and ``db``, or a mirror's ``db`` and ``dc``) it compares the two nets' totals, their couplings to every other net (C(ga, s) against C(gb, s)) and the cross couplings (C(ga, db) against C(gb, da)).
Each difference is taken as a percentage of the two nets' mean total, so a small coupling counts by its share of the load, and two zero couplings compare as equal.
The figure ``cap_asym_pct`` is the comparison with the largest magnitude, with its sign, and the bench prints the nets that set it.
Every comparison is written to ``match.txt`` in the bench's run folder.

The bench does not read an R+C extraction, because ``signoff``'s R+C netlist lists each net's coupling a second time to the substrate.
That is why it reads ``mirror144_n``, which is extracted C only, and not ``mirror122_p``, which stays R+C for its ratio bench.

.. list-table:: Rows of the project's own configuration (limit ±2 %)
   :header-rows: 1

   * - Row
     - Cell
     - Twins
   * - net_match_pair8
     - ``pair8_n``
     - ``ga:gb``, ``da:db``
   * - net_match_pair16
     - ``pair16_n``
     - ``ga:gb``, ``da:db``
   * - net_match_mirror144
     - ``mirror144_n``
     - ``db:dc``

The coupling that Magic extracts is compared with a hand figure in ``tests/test_match_sidewall.py``.
Two parallel met2 wires, 20 µm long at the kit's pitch, are drawn and extracted.
The kit's Magic tech file gives met2 to met2 a sidewall term of 50 aF/µm over the gap plus 0.3 µm, which is 2174 aF for the 0.16 µm gap between 0.3 µm wires, and Magic gives 2.174 fF.
The test allows ±10 %.

Before and after
----------------

The figures are Magic's C-only extractions, in fF.
The before figures are those of commit 3a7090c, where the band above the row was ga, gb, da, db and the rail, with short stubs.
The after figures come from ``signoff run signoff/primitives.toml`` at commit b7507f1, read from the bench's ``match.txt`` and from the extracted netlists under ``build/signoff/primitives/netlists/``.
``mirror122_p`` is extracted R+C there, so its after figures come from a separate C-only run of Magic on the same GDS (``extract all``, then ``ext2spice`` with ``cthresh 0``), which for ``pair8_n`` gives the same netlist as ``signoff``.

.. list-table:: Matched nets before and after, difference of their mean
   :header-rows: 1

   * - Cell
     - Matched nets
     - Before, A
     - Before, B
     - Before
     - After, A
     - After, B
     - After
   * - ``pair8_n``
     - ga, gb total
     - 8.72
     - 10.41
     - -18 %
     - 13.18
     - 13.12
     - +0.4 %
   * - ``pair8_n``
     - ga-db against gb-da
     - 0.53
     - 2.93
     - -139 %
     - 0.309
     - 0.348
     - -12 %
   * - ``pair8_n``
     - da, db to the rail
     - 1.01
     - 3.62
     - -112 %
     - 9.68
     - 9.69
     - -0.2 %
   * - ``pair8_p``
     - ga, gb total
     - 8.98
     - 10.86
     - -19 %
     - 13.53
     - 13.53
     - -0.06 %
   * - ``pair16_n``
     - ga, gb total
     - 20.21
     - 24.70
     - -20 %
     - 33.14
     - 33.15
     - -0.03 %
   * - ``pair16_n``
     - da-s against db-s
     - 4.77
     - 6.14
     - -25 %
     - 4.78
     - 4.77
     - +0.2 %
   * - ``mirror122_p``
     - db-ref against dc-ref
     - 2.92
     - 0.81
     - +114 %
     - 2.88
     - 2.80
     - +2.7 %

The last column divides by the mean of the two figures, as the table before the change did.
The bench divides by the mean total of the two nets instead, which gives -0.30 % for ga-db against gb-da in ``pair8_n`` and +0.95 % for db-ref against dc-ref in ``mirror122_p``.

.. list-table:: cap_asym_pct, the worst comparison of each cell (bench's measure)
   :header-rows: 1

   * - Cell
     - Before
     - After
     - Set by, after
   * - ``pair4_n``
     - -26.99 %
     - +0.78 %
     - total(ga) 7.22 fF against total(gb) 7.16 fF
   * - ``pair8_n``
     - -25.06 %
     - +0.49 %
     - total(da) 14.18 fF against total(db) 14.11 fF
   * - ``pair8_p``
     - not measured
     - -0.37 %
     - C(da, vdd) 10.01 fF against C(db, vdd) 10.06 fF
   * - ``pair16_n``
     - -28.79 %
     - +0.32 %
     - total(da) 35.21 fF against total(db) 35.09 fF
   * - ``mirror144_n``
     - -29.33 %
     - +0.76 %
     - C(db, ref) 5.27 fF against C(dc, ref) 5.15 fF
   * - ``mirror122_p``
     - not measured
     - +0.95 %
     - C(db, ref) 2.88 fF against C(dc, ref) 2.80 fF

The before figures of this table were measured with the bench's code on the extractions of commit 942c333, whose pair and mirror drawing is that of 3a7090c.
``pair4_n``, ``pair8_p`` and ``mirror122_p`` have no row.
The figures for them come from the same extractions read by hand with ``ustena.match``.

The symmetric band costs wire.
In ``pair8_n`` the total of ``ga`` is now 13.18 fF, against 8.72 fF for ``ga`` and 10.41 fF for ``gb`` before, and the cells grew as below (``signoff``'s area figures, from the run at commit 942c333 and the run at b7507f1).

.. list-table:: Cell area (µm²)
   :header-rows: 1

   * - Cell
     - Before
     - After
   * - ``pair4_n``
     - 142.87
     - 165.90
   * - ``pair8_n``
     - 229.15
     - 266.09
   * - ``pair8_p``
     - 248.88
     - 287.49
   * - ``pair16_n``
     - 476.96
     - 611.26
   * - ``mirror11_n``
     - 89.01
     - 99.72
   * - ``mirror122_p``
     - 169.46
     - 178.70
   * - ``mirror144_n``
     - 278.07
     - 293.86

What was tried
--------------

Each step below was drawn, extracted by ``signoff`` and read with the bench, and the figures are the bench's for ``pair8_n``, ``pair4_n`` and ``mirror144_n``.

#. The symmetric band with stubs across the whole band, and no walls, gave +2.24 %, +3.90 % and +2.18 %.
   The rest came from the row ends, as above: ABAB in ``pair8_p``, which puts A at one row end and B at the other, gave 0.43 %.
   Leaving the dummies' gates and drains unwired gave 2.04 %, running the dummies' stubs across the band 2.14 %, spacing the dummies 1 µm further out 1.80 %, and a shorter drain strap changed nothing.
#. met3 walls between the units within the band only gave 1.19 % for ``pair8_n``.
#. met3 walls from the bottom rail through the band, with met1 walls across the band, gave the figures above: 0.49 %, 0.78 % and 0.76 %.
   Moving the gate stubs sideways within the gate's contact gave nothing more.
