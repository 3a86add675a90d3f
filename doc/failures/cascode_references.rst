Cascode references set by a device in triode
============================================

**Seen.** The ``headroom`` bench on the first bias (whole circuit in hold, outputs held 0.3 V above
and below VCM, schematic blocks around the extracted core) read a smallest Vds − Vdsat of −222 mV at
ss_cold, −272 mV at ss_hot, −182 mV at tt, −92 mV at ff_cold and −130 mV at ff_hot, every time on
the PCAS pull-down M6 (``signoff sim signoff/kea_hold.toml headroom --corner CORNER`` at commit
cfea145). At ss_cold M6 had 60 mV of Vds against 282 mV of Vdsat and carried 3.4 µA of its 10 µA.
The NCAS branch's pfet cascode M9 followed at −35 mV (ss_cold) and −230 mV (ss_hot), and the
amplifier's fold sinks kept 50 to 69 mV. No row broke: the ``amp`` bench on the same bias still read
99.0 dB of gain at ss_cold.

**Cause.** PCAS came from a long pfet diode M7 (W = 1 µm, L = 3 µm) that could not carry 10 µA
within the supply, so M6 left saturation and PCAS settled where M6's channel resistance met M7, at
64 mV (ss_cold) to 222 mV (ff_hot). The value worked by accident. NCAS came from a long nfet diode
(W = 1 µm, L = 4 µm) at an overdrive of 0.6 V, which put the fold nodes only 50 to 68 mV above the
sinks' Vdsat and rose 70 mV from 0 to 105 °C. At about 1.2 V it also left no room for a pfet source
and a pfet cascode above it at 1.62 V.

Forcing PCAS with a source showed why no fixed value can work at 1.62 V, and forcing NCAS showed
where the fold nodes must sit. Both were exploration runs: the ``headroom`` deck of a signoff run
folder (bias of commit 7a43d0e, schematic blocks around the extracted core), rerun by hand with
``SPICE_USERINIT_DIR`` set, the reference branch removed from the bias netlist and an ideal source
on PCAS or NCAS. The tables give the smallest margin in mV over the devices that the node sets.

.. list-table:: PCAS forced (bias M3, M4, M11, M12, M15, M16, M18, M19, amplifier M0, M11 to M14)
   :header-rows: 1

   * - PCAS
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - 0 V
     - 122 (amp M0)
     - 0 (M12)
     - 155 (M12)
     - 233 (M12)
     - 79 (M12)
   * - 0.10 V
     - 115 (M11)
     - 81 (M12)
     - 238 (M12)
     - 317 (M12)
     - 163 (M12)
   * - 0.15 V
     - 73 (M11)
     - 122 (M12)
     - 260 (M11)
     - 359 (M12)
     - 204 (M12)
   * - 0.20 V
     - 32 (M11)
     - 128 (M11)
     - 218 (M11)
     - 359 (M11)
     - 246 (M12)
   * - 0.25 V
     - −11 (M11)
     - 88 (M11)
     - 177 (M11)
     - 317 (M11)
     - 287 (M12)

The mirrors under the pfet cascodes need PCAS below 0.118 V at ss_cold, and the bias cascode M12
(drain at NBIAS, 0.94 V) needs it above 0.124 V at ss_hot. A current sink on PCAS is ruled out too,
since nothing can hold its Vdsat plus 100 mV under 0.12 V.

.. list-table:: NCAS forced (amplifier M3, M4, M9, M10, bias M13, M14, M17, M23)
   :header-rows: 1

   * - NCAS
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1.20 V
     - 67 (M14)
     - 16 (M17)
     - 105 (M14)
     - 59 (M17)
   * - 1.25 V
     - 110 (M14)
     - 60 (amp M3)
     - 147 (M14)
     - 94 (amp M9)
   * - 1.275 V
     - 131 (M14)
     - 82 (amp M3)
     - 169 (M14)
     - 73 (amp M9)
   * - 1.30 V
     - 152 (M14)
     - 89 (amp M9)
     - 150 (amp M9)
     - 52 (amp M9)

NCAS may lie anywhere from 1.24 to 1.39 V at ss_cold, but at ss_hot and ff_hot only one point (about
1.29 and 1.245 V) balances the sinks against the cascodes, so the reference must hold NCAS nearly
constant over temperature.

**Fix.** PCAS now comes from a replica of the pfet cascodes between two equal poly resistors, with a
fixed 6 µA taken from the upper node, so that it follows the pfet threshold. NCAS comes from a Vgs
multiplier at the fold sinks' density (1.39 Vgs), fed by the PBIAS mirror leg alone; the NCAS
branch's cascode is gone. See the bias note for the sizes and the figures.

**Left.** At ss_hot and ff_hot the amplifier's fold node has no 100 mV window: it must lie 100 mV
above the sinks' Vdsat (380 mV at ss_hot) and 100 mV plus the cascodes' Vdsat (152 mV) below XA
(0.725 V). The window is short by 7 mV at ss_hot and 3 mV at ff_hot, so the fold sinks or their
cascodes, and the bias replicas of them, stay near 90 mV until the amplifier's sizing changes.
