Bank switch
===========

A bank switch is one NMOS in an isolated p-well.
The device is a kit nfet_01v8_lvt by default, W = 2 µm, L = 0.35 µm and two fingers, drawn by Magic's generator without its own tap ring and with its fingers joined on metal as in every primitive.
Its p-well is a net of its own, the body (vcm by default), reached through a p-tap ring around the device.
An n-well ring on the well net (vdd by default) sits over the edge of a deep n-well that lies under the whole p-well, so the p-well is cut off from the substrate.
Source, drain and gate leave the cell on met2 leads that cross both rings, which carry only met1, and end 0.5 µm outside the n-well: ``s`` to the left, ``d`` to the right and ``g`` upwards.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Net
   * - ``d``
     - drain, on met2 at the right edge
   * - ``g``
     - gate, on met2 at the top edge
   * - ``s``
     - source, on met2 at the left edge
   * - ``vcm``
     - the p-well and its p-tap ring (``--body``), labelled on the ring's bottom side in met1
   * - ``vdd``
     - the n-well ring and the deep n-well (``--well``), labelled on the ring's bottom side in met1

The cell built by ``make primitives`` is ``switch_iso``:

.. code-block:: none

   ustena switch nfet_01v8_lvt --w 2 --l 0.35 --nf 2 --name switch_iso

Its netlist holds one device line, ``XM1 d g s vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=2``, and the well net is a port with no device on it, as the n-well ring is in the layout.
LVS accepts that: ``signoff run signoff/primitives.toml --only drc,lvs -v`` at commit 539465b prints ``pass switch_iso: 1 devices and 5 ports match`` for LVS and ``pass switch_iso: no violation`` for DRC, with an area of 65.1 µm².

Why the body sits at vcm
------------------------

The switches sit on the virtual-ground side of each bank, near vcm = 0.9 V, where an NMOS with its body at vss loses most of its gate drive to body effect.
With the body at vcm there is no body effect.
The switch sizing study reads the device's on-resistance times width as 10.78 kΩ·µm at ss_cold, with the body at vcm and the gate at the corner's supply (*Bank switch sizing*, section Device figures, written by ``make bank-switches``).
A switch's on-resistance is that figure over its whole width, W times the number of fingers.
L is held at 0.35 µm or more, where sky130's reverse short-channel effect lowers Vt (*Ustena architecture*, section Impedance level and capacitor banks), so ``ustena switch`` refuses a shorter L and names that reason.
It also refuses a PMOS.

Isolated ring
-------------

The ring is drawn around a box, the hole of the p-tap ring, which for the switch is the device's wired outline grown by 0.45 µm, as in a pair.
The table gives each layer's place outwards from the p-tap ring's outer edge, and the rule that sets it.
The rule names are those printed by the kit's KLayout deck and Magic's full rules, which signoff's DRC runs.

.. list-table:: Layers of the pwell_iso ring
   :header-rows: 1

   * - Layer
     - Drawn
     - Rule
   * - p-tap (65/44) with psdm
     - a loop 0.41 µm wide around the hole, psdm 0.125 µm beyond it
     - as in every ring, a licon of 0.17 µm with 0.12 µm of tap on each side
   * - n-well (64/20)
     - a loop 1.43 µm wide, starting 0.255 µm outside the p-tap, so the psdm ends 0.13 µm short of it
     - p-tap to n-well 0.13 µm (diff/tap.11)
   * - deep n-well (64/18)
     - a box whose edge lies under the n-well, 1.03 µm out from its inner edge and 0.40 µm in from its outer edge
     - n-well 1.03 µm inside the deep n-well's edge and 0.4 µm outside it (nwell.6 in the KLayout deck, nwell.5a and 7 in Magic's), hence the n-well's 1.43 µm
   * - n-tap (65/44) with nsdm
     - a loop 0.41 µm wide on the n-well's centre line
     - n-well around n-tap 0.18 µm (diff/tap.10), here 0.51 µm
   * - licon, li, mcon, met1
     - along both taps' centre lines, met1 0.33 µm wide
     - no stretch of a loop bare for more than one contact pitch, 0.35 µm (the ring audit)

The n-well's reach over the deep n-well's edge is drawn to the rule text, 1.03 µm inside and 0.4 µm outside, with no margin.
The deep n-well is 3.39 µm wider than the box, so it always meets its least width of 3 µm.
Two rules concern the neighbours rather than the cell.
Another deep n-well must stay 6.3 µm from this one (dnwell.3 in Magic's rules), that is 5.5 µm between the two n-well rings' outer edges, and any other n-well must stay 4.5 µm from the deep n-well (nwell.7), 4.1 µm from this n-well ring.

The ring audit checks what LVS cannot.
A copy of ``switch_iso`` with its deep n-well removed still passes LVS (``signoff run --only lvs`` on a scratch configuration that lists the copy), because the p-tap ring then ties the substrate itself to vcm.
The audit requires two nested tap loops, the inner on the body net and the outer on the well net, each with licon, li, mcon and met1 along it, every device inside the inner hole, the outer loop in n-well with none over the inner one, and deep n-well under the whole inner loop with its edge under the n-well all round.
``ustena ring pwell_iso --width W --height H`` draws the same ring alone, with ``--net`` for the body (default vcm) and ``--well`` for the n-well (default vdd).
