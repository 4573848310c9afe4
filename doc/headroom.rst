Device facts and headroom
=========================

The headroom budget was recomputed from simulated device values before the cells were sized. The
``devices`` testbench (``make devices``) biases sg13_hv_nmos (w=2u l=4u, source 1 V above the
substrate) and sg13_hv_pmos (w=6u l=4u, source tied to its well) at 0.8 uA each, and a PMOS mirror
diode (w=4u l=2u) at 0.4 uA. The figures below are from that testbench on the schematic.

.. list-table:: device facts, schematic, ``devices`` testbench
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - NMOS threshold, 1 V source-body (V)
     - 0.826
     - 0.894
     - 0.743
   * - NMOS overdrive at 0.8 uA (V)
     - 0.197
     - 0.197
     - 0.199
   * - NMOS gm/Id (1/V)
     - 9.2
     - 9.4
     - 8.8
   * - PMOS threshold (V)
     - 0.686
     - 0.763
     - 0.591
   * - PMOS overdrive at 0.8 uA (V)
     - 0.149
     - 0.149
     - 0.152
   * - PMOS gm/Id (1/V)
     - 9.0
     - 9.3
     - 8.3
   * - PMOS mirror diode vdsat at 0.4 uA (V)
     - 0.134
     - 0.125
     - 0.149

The NMOS threshold with body effect came out 0.17 V below the first estimate, so the budget at
3.0 V, slow process and 0 C closes with room to spare and neither the composite overdrive nor vzero
had to come down.

.. list-table:: headroom at 3.0 V, ss, 0 C
   :header-rows: 1

   * - item
     - first estimate
     - simulated
     - source
   * - PMOS threshold
     - 0.76 V
     - 0.763 V
     - ``devices``, ss_cold
   * - NMOS threshold, 1 V source-body
     - 1.06 V
     - 0.894 V
     - ``devices``, ss_cold
   * - composite overdrive at the middle code
     - 0.40 V
     - 0.33 V plus 38 mV across the source resistor
     - ``gm_dc``, tt
   * - vcm
     - 2.34 V
     - 2.164 V
     - ``bias_dc``, ss_cold
   * - output peak, vcm + 0.25 V
     - 2.59 V
     - 2.41 V
     -
   * - left for PMOS slave and cascode
     - 0.41 V
     - 0.59 V
     -
   * - least saturation margin over a 1.0 Vpp cycle
     -
     - 108.9 mV (PMOS slave xslave1n of Gm1)
     - ``headroom``, ss_cold, schematic, in the signoff run of commit d2c5e38

The least margin over the cycle is the locked headroom row. It is taken on the transistor filter at
the code trimmed at 27 C and 3.3 V, over every composite pair (main and auxiliary), PMOS slave,
PMOS cascode, NMOS slave and NMOS cascode of the four cells.
