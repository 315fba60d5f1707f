OTA operating point
===================

Written by ``python benches/ota_sizing.py`` (``make ota-sizing``) from ``build/ota/ota.spice``; edit neither.
W is the total over all fingers. Currents, gm/Id and margins are at tt, 1.8 V and 27 °C, inputs at vcm and each output loaded as in the op bench; the margin is vds - vdsat.

.. list-table:: Devices at tt
   :header-rows: 1

   * - Device
     - Model
     - W (µm)
     - L (µm)
     - nf
     - Id (µA)
     - gm/Id (1/V)
     - Margin (mV)
     - Role
   * - ``mb0``
     - nfet_01v8
     - 8
     - 1
     - 2
     - 20.0
     - 13.0
     - 580
     - bias diode, takes the 20 uA at ibias
   * - ``mt1``
     - nfet_01v8
     - 16
     - 1
     - 4
     - 38.1
     - 13.0
     - 138
     - first-stage tail
   * - ``mta``
     - nfet_01v8
     - 48
     - 1
     - 12
     - 115.2
     - 13.1
     - 177
     - second-stage tail, first-stage pair
   * - ``mtb``
     - nfet_01v8
     - 64
     - 1
     - 16
     - 152.1
     - 13.0
     - 125
     - second-stage tail, feed-forward pair
   * - ``mt3``
     - nfet_01v8
     - 16
     - 1
     - 4
     - 38.1
     - 13.0
     - 141
     - CMFB2 amplifier tail
   * - ``mpbn``
     - nfet_01v8
     - 4
     - 1
     - 1
     - 9.5
     - 12.9
     - 555
     - bias for the CMFB1 amplifier's PMOS tail
   * - ``mbpn``
     - nfet_01v8
     - 8
     - 1
     - 2
     - 20.4
     - 13.0
     - 898
     - fixed loads' bias current
   * - ``m5s``
     - nfet_01v8
     - 4
     - 1
     - 1
     - 9.1
     - 13.0
     - 198
     - follower sink, into the averaging node
   * - ``m6s``
     - nfet_01v8
     - 4
     - 1
     - 1
     - 9.1
     - 13.0
     - 198
     - follower sink, into the averaging node
   * - ``m7s``
     - nfet_01v8
     - 4
     - 1
     - 1
     - 9.1
     - 13.0
     - 198
     - replica follower sink
   * - ``mpb``
     - pfet_01v8
     - 16
     - 1
     - 4
     - 9.5
     - 12.6
     - 984
     - PMOS bias diode
   * - ``mt4``
     - pfet_01v8
     - 4
     - 1
     - 1
     - 2.5
     - 12.2
     - 319
     - CMFB1 amplifier tail
   * - ``mbp``
     - pfet_01v8_lvt
     - 8
     - 1
     - 2
     - 20.4
     - 6.7
     - 494
     - fixed loads' bias diode
   * - ``m1``
     - nfet_01v8_lvt
     - 8
     - 0.3
     - 4
     - 19.1
     - 19.0
     - 594
     - first-stage input pair
   * - ``m2``
     - nfet_01v8_lvt
     - 8
     - 0.3
     - 4
     - 19.1
     - 19.0
     - 594
     - first-stage input pair
   * - ``m3``
     - pfet_01v8_lvt
     - 1.2
     - 1
     - 1
     - 19.1
     - 2.9
     - 213
     - first-stage triode load
   * - ``m4``
     - pfet_01v8_lvt
     - 1.2
     - 1
     - 1
     - 19.1
     - 2.9
     - 213
     - first-stage triode load
   * - ``m5``
     - nfet_01v8_lvt
     - 10
     - 0.5
     - 2
     - 9.1
     - 20.3
     - 1365
     - CM sense follower
   * - ``m6``
     - nfet_01v8_lvt
     - 10
     - 0.5
     - 2
     - 9.1
     - 20.3
     - 1365
     - CM sense follower
   * - ``m7``
     - nfet_01v8_lvt
     - 10
     - 0.5
     - 2
     - 9.1
     - 20.3
     - 1405
     - replica follower, gate at vcm
   * - ``r5``
     - res_high_po_0p35
     - 
     - 3.4
     - 
     - 
     - 
     - 
     - averaging resistor, also shifts the first stage's CM up by its drop
   * - ``r6``
     - res_high_po_0p35
     - 
     - 3.4
     - 
     - 
     - 
     - 
     - averaging resistor, also shifts the first stage's CM up by its drop
   * - ``m8``
     - pfet_01v8
     - 16
     - 0.5
     - 4
     - 1.3
     - 17.7
     - 650
     - CMFB1 amplifier pair
   * - ``m9``
     - pfet_01v8
     - 16
     - 0.5
     - 4
     - 1.3
     - 17.7
     - 668
     - CMFB1 amplifier pair
   * - ``m10``
     - nfet_01v8
     - 2
     - 1
     - 1
     - 1.3
     - 18.2
     - 549
     - CMFB1 amplifier mirror
   * - ``m11``
     - nfet_01v8
     - 2
     - 1
     - 1
     - 1.3
     - 18.2
     - 532
     - CMFB1 amplifier mirror
   * - ``c1``
     - cap_mim_m3_1
     - 25 × 25 MiM
     - 
     - 
     - 
     - 
     - 
     - CMFB1 compensation
   * - ``rz1``
     - res_high_po_0p35
     - 
     - 7.6
     - 
     - 
     - 
     - 
     - CMFB1 compensation zero
   * - ``m12``
     - nfet_01v8_lvt
     - 24
     - 0.3
     - 8
     - 57.6
     - 19.0
     - 509
     - second-stage pair, from the first stage
   * - ``m13``
     - nfet_01v8_lvt
     - 24
     - 0.3
     - 8
     - 57.6
     - 19.0
     - 509
     - second-stage pair, from the first stage
   * - ``m14``
     - nfet_01v8_lvt
     - 24
     - 0.3
     - 8
     - 76.0
     - 17.9
     - 554
     - feed-forward pair, cross-wired
   * - ``m15``
     - nfet_01v8_lvt
     - 24
     - 0.3
     - 8
     - 76.0
     - 17.9
     - 554
     - feed-forward pair, cross-wired
   * - ``m18``
     - pfet_01v8_lvt
     - 21
     - 1
     - 5
     - 50.8
     - 6.9
     - 635
     - second-stage load, CMFB2 controlled
   * - ``m19``
     - pfet_01v8_lvt
     - 21
     - 1
     - 5
     - 50.8
     - 6.9
     - 635
     - second-stage load, CMFB2 controlled
   * - ``m18f``
     - pfet_01v8_lvt
     - 32
     - 1
     - 8
     - 82.8
     - 6.7
     - 627
     - second-stage load, fixed part
   * - ``m19f``
     - pfet_01v8_lvt
     - 32
     - 1
     - 8
     - 82.8
     - 6.7
     - 627
     - second-stage load, fixed part
   * - ``r18``
     - res_xhigh_po_0p35
     - 
     - 30
     - 
     - 
     - 
     - 
     - CMFB2 divider
   * - ``r19``
     - res_xhigh_po_0p35
     - 
     - 30
     - 
     - 
     - 
     - 
     - CMFB2 divider
   * - ``cd2p``
     - cap_mim_m3_1
     - 3 × 3 MiM
     - 
     - 
     - 
     - 
     - 
     - divider bypass
   * - ``cd2m``
     - cap_mim_m3_1
     - 3 × 3 MiM
     - 
     - 
     - 
     - 
     - 
     - divider bypass
   * - ``m20``
     - nfet_01v8_lvt
     - 8
     - 0.5
     - 2
     - 19.1
     - 16.9
     - 671
     - CMFB2 amplifier pair
   * - ``m21``
     - nfet_01v8_lvt
     - 8
     - 0.5
     - 2
     - 19.1
     - 16.9
     - 671
     - CMFB2 amplifier pair
   * - ``m22``
     - pfet_01v8_lvt
     - 8
     - 1
     - 2
     - 19.1
     - 6.9
     - 492
     - CMFB2 amplifier diode load
   * - ``m23``
     - pfet_01v8_lvt
     - 8
     - 1
     - 2
     - 19.1
     - 6.9
     - 492
     - CMFB2 amplifier diode load, replica of the controlled loads
   * - ``c2``
     - cap_mim_m3_1
     - 20 × 20 MiM
     - 
     - 
     - 
     - 
     - 
     - CMFB2 compensation
   * - ``rz2``
     - res_high_po_0p35
     - 
     - 7.6
     - 
     - 
     - 
     - 
     - CMFB2 compensation zero

.. list-table:: Headroom at ss, 1.62 V, -40 °C, with high resistors and MiM; full swing is vcm ± 0.35 V on each output, driven through a unity inverting stage with the op bench's loads
   :header-rows: 1

   * - Node
     - Level
     - Margins
   * - OTA inputs
     - vcm = 0.900 V
     - first-stage tail at 0.216 V, margin 106 mV; feed-forward tail at 0.205 V, margin 96 mV
   * - First-stage outputs
     - 0.942 V, CMFB1 control at 0.317 V
     - load m3 vds - vdsat 137 mV (below 0 is triode); second-stage tail at 0.252 V, margin 143 mV
   * - Second-stage outputs
     - 1.235 V and 0.543 V
     - loads at the high output: m18 166 mV, m18f 170 mV, vsd 0.385 V; pairs at the low output: m12 191 mV, m15 274 mV
   * - CMFB sensing
     - averaging node 0.264 V against the replica's 0.270 V, divider 0.891 V
     - least margin of the CMFB devices 107 mV
