Resistor string
===============

A string is one row of equal res_xhigh_po segments, each drawn by Magic's generator ``sky130_fd_pr__res_xhigh_po_0p35`` with its own guard left out.
The segments stand vertical and side by side at a pitch of 0.83 µm, which is the 0.35 µm body plus the 0.48 µm that poly.9 asks between poly resistors, and also the pitch the generator itself uses for more than one body.
Each segment has a met1 pad at either end.

In a series string the joints alternate between the two ends, so the current runs up the first segment, down the second, and so on.
Joint 1 (first to second segment) is a met1 bar across the top pads, joint 2 is across the bottom pads, and so on.
Port ``a`` is the bottom end of the first segment, and ``b`` is the free end of the last one, at the top for an odd count and at the bottom for an even one.
With ``--taps`` every joint is brought out as well, ``t1`` to ``t(N-1)`` in order from ``a``.
In a parallel string (``--parallel``) every top end goes to ``a`` and every bottom end to ``b``.

Above and below the row there is a met2 line for the ports and, outside it, a vss rail that is tied to the ring's left and right sides.
Each port is a short met2 track on the line nearest its end of the row, with a met1 stub and a via down to its pad or joint, and the label sits on that track.
The dummies at each end of the row have both pads stubbed to the vss rails.
One p+ implant covers the whole row, because the segments' own implants would stand 0.26 µm apart, closer than the 0.38 µm of psd.2.
A psub ring, 0.45 µm clear of everything, closes the cell.
The resistors' body terminal is the substrate, so it is vss as well.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Net
   * - ``a``
     - first end of the string (series), or every top end (parallel)
   * - ``b``
     - last end of the string (series), or every bottom end (parallel)
   * - ``t1`` ... ``t(N-1)``
     - the joints of a series string, with ``--taps`` only
   * - ``vss``
     - the ring, the dummies and the resistors' body

The body is always 0.35 µm wide.
L is the body's length between the contact heads, from 0.51 µm in steps of 0.01 µm.
The generator centres the body on its origin and rounds L up to whole 0.01 µm, so a length of 2.005 would be drawn 2.01 long, and LVS, which allows 1 %, would not notice.
The generator offers 0.5 µm as its least L, but Magic's DRC then reads the body as narrower than 0.35 µm (P+ poly.1a).
A string takes 1 to 64 segments and 0 to 2 dummies at each end.

The netlist has one line for each slot, dummies included, such as ``XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2``.
Magic extracts a 2 µm segment with ``l=2``, so the line carries the record's L as it is.
LVS merges the segments of a series string and drops the shorted dummies, so it sees ``res8`` as one resistor with L = 16 µm and cannot tell one segment from the next.
Telling the segments apart is the audit's job (``ustena check --audit-only``), which reads the nets at the two ends of every segment from the GDS.

The cells built by ``make primitives`` are ``res4``, ``res8`` and ``res12``, each a series string of 2 µm segments with one dummy at each end.

Temperature
-----------

``benches/res_temp.sp`` holds 0.1 V across one 2 µm segment with the kit's tt models and prints its resistance at -40, 27 and 85 °C.
At 0.1 V the card's voltage coefficient moves R by less than 0.01 %.

For a hand figure we use the card's own effective sizes.
The body has leff = l - 0.0592 = 1.9408 µm and, for a 0.35 µm body, weff = w - 0.056 - 0.0672 (0.69 - w) = 0.2712 µm, which gives 2000 Ω × 1.9408 / 0.2712 = 14315 Ω.
Each head is 188.2 / (weff + 1.41) = 111.9 Ω, so the segment comes to 14539 Ω.
The plain 2000 Ω × l / w plus two heads of 188.2 Ω gives only 11805 Ω, 19 % low, because the card narrows the body for current crowding.

.. list-table:: R of one 2 µm res_xhigh_po_0p35 segment at tt
   :header-rows: 1

   * - Temperature (°C)
     - R simulated (Ω)
     - R by hand, heads' coefficient only (Ω)
     - R by hand with the card's body coefficient (Ω)
   * - -40
     - 14532.6
     - 14533.1
     - 16995
   * - 27
     - 14538.4
     - 14538.9
     - 14468
   * - 85
     - 14522.4
     - 14522.9
     - 12540

The figures come from ``OMP_NUM_THREADS=1 ngspice -b res_temp.sp`` (ngspice 45) on a copy of the deck in ``build/res_temp/`` at commit 5de46ed.
The three values lie within 0.11 % of each other.
Note that ngspice applies no temperature coefficient to this model's body, whose value the card gives as an expression of the voltage across it, although the card's own coefficient is tc1 = -1.47e-3 - 5e-7 × 2000 = -2.47e-3 per °C (tc2 = 2.7e-6, both referred to 25 °C).
Only the heads' small coefficient (tc1 = -4.3e-4, tc2 = -1.3e-5) acts, which is the whole of the change in the table.
The last column is what the body's coefficient would give, 17.0 kΩ at -40 °C and 12.5 kΩ at 85 °C, so a tt simulation of this resistor shows nothing of its real drift over temperature.

The kit holds a second model library, ``libs.tech/ngspice/sky130.lib.spice``, and it does not agree with the combined library that signoff loads (the ``.include`` lines of the header that signoff writes for each bench name ``libs.tech/combined``).
The same deck with its ``.lib`` line pointed at the second library gave 13278.9 Ω at -40 °C, 12014.9 Ω at 27 °C and 11144.4 Ω at 85 °C (``OMP_NUM_THREADS=1 ngspice -b`` on a copy of the deck in ``/tmp/rt``, after commit 793ee4e).
That library applies a temperature coefficient, about -1.3e-3 per °C here, and its typical value is 17 % below the combined library's.
Every figure that signoff judges comes from the combined library, so the temperature study of the tuning search must scale the resistor by the card's coefficient itself.

``tests/test_res_temp.py`` runs the deck and checks that the three values lie within 1 % of each other and within 1 % of the hand figure, and that the card still holds the terms the hand figure uses.
