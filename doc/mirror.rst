Current mirror
==============

A mirror is one row of equal units on one common gate net, ``ref``.
The reference R is diode-connected inside the cell, so ``ref`` is both the gate and the reference's drain.
Each output (B, C, E and F, in the order of the ratio) has its own drain net, ``db``, ``dc`` and so on.
The ratio counts units, so ``1:2:2`` gives each output two units for the reference's one.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Net
   * - ``ref``
     - common gate and reference drain, where the reference current goes in
   * - ``db``, ``dc``, ...
     - output drains, one a branch
   * - ``s``
     - common source, usually tied to the rail outside the cell
   * - ``vss`` or ``vdd``
     - the ring and the dummies (psub ring for NMOS, nwell ring for PMOS)

Without ``--centroid`` the branches are placed one after the other (RBBCC for 1:2:2).
With it, each branch's units go in pairs at equal distances either side of the row's centre, working outwards, and the next pair goes to the branch with the most pairs left.
A branch with an odd count takes the centre slot, so at most one branch may be odd.
This gives CBRBC for 1:2:2 and CBCBRBCBC for 1:4:4, and refuses 1:1, which needs 2:2 (BRRB) to share a centroid.

The cells built by ``make primitives`` are ``mirror11_n`` (nfet_01v8, 1:1, grouped), ``mirror122_p`` (pfet_01v8, 1:2:2, centroid) and ``mirror144_n`` (nfet_01v8, 1:4:4, centroid, two dummies at each end).
Every unit is W = 2 µm, L = 0.5 µm and two fingers.

The mirror is wired like the pair (*Differential pair*, section Wiring), with stubs across the whole band above the row and a rail wall between every two slots.
A one-row mirror with a common centroid cannot swap its outputs by placement, so the band gives the outputs symmetric neighbours instead.
``ref`` takes the middle of the band and the outputs sit in twins about it, each twin at the same distance from ``ref``.
The band of ``mirror122_p`` is rail, db, ref, dc, rail, and a 1:2:2:2:2 mirror would get rail, db, de, ref, df, dc, rail.
With an odd number of outputs the last one goes first, with a rail between it and the twins, so ``mirror11_n`` has rail, db, rail, ref, rail.
``benches/match.py`` compares ``db`` with ``dc`` of ``mirror144_n`` after extraction (row net_match_mirror144, +0.76 % in the run at commit b7507f1).

Ratio bench
-----------

``benches/mirror.sp`` draws 10 µA out of ``ref`` of ``mirror122_p`` and holds each output at the reference's drain voltage with a unity-gain source, so channel-length modulation drops out and only the layout is measured.
The source and the n-well are on vdd.
The figure ``ratio_err_pct`` is the error of the worse output against twice the reference current, with its sign.
The cell is extracted with wire resistance (``parasitics = "rc"``), because capacitance does nothing at DC.

.. list-table:: mirror_ratio on the R+C extracted ``mirror122_p`` (limit ±1 %)
   :header-rows: 1

   * - Corner
     - ratio_err_pct (%)
     - err_b_pct (%)
     - err_c_pct (%)
     - vref (V)
   * - tt
     - -0.0382
     - -0.0255
     - -0.0382
     - 0.675
   * - ss_cold
     - -0.0422
     - -0.0281
     - -0.0422
     - 0.376
   * - ss_hot
     - -0.0344
     - -0.0229
     - -0.0344
     - 0.562
   * - ff_cold
     - -0.0443
     - -0.0295
     - -0.0443
     - 0.776
   * - ff_hot
     - -0.0359
     - -0.0239
     - -0.0359
     - 0.966

The figures come from ``signoff run signoff/primitives.toml`` in ``.ci/run`` on a clean clone of commit 99f6887, read from the bench's run logs under ``build/signoff/primitives/spec/mirror/``.
The run at commit b7507f1, after the band above the row was made symmetric, gives the same ratio_err_pct at every corner to the digits shown, because the source track did not change.
The worse output is C at every corner.
On the schematic netlist the same bench gives -4e-12 % at tt (``signoff sim signoff/primitives.toml mirror --corner tt --schematic``), so the whole error comes from the wiring.
The source track is tied to its port at the row's centre, where R sits, and its current flows outwards to B and then C.
With the unit pitch of 2.63 µm, each stretch of the 0.3 µm met2 track is about 8.8 squares, or 1.1 Ω at 0.125 Ω per square.
The stretch from R to B carries the B and C units' 20 µA, and the stretch from B to C carries 10 µA, so the sources of B sit about 22 µV and those of C about 33 µV below R's.
The errors should then stand 1 to 1.5, as found (-0.0255 % and -0.0382 % at tt), and they give a gm/Id near 11.6 /V, which suits a PMOS at 10 µA in W/L = 4/0.5.

``tests/test_mirror_bench.py`` runs the same deck on schematic copies with one unit widened, and compares the figure with a hand calculation from single-device currents at the bench's ``vref``.
With one B unit at W = 2.5 µm the bench gives +9.298 % against 9.2975 % by hand, and a third C unit gives +50 %.
The same file checks that the worse output is picked whichever of B and C it is.
