Noise budget
============

The specification's noise row is an estimate from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in transient. The ``noise`` bench adds two terms in power.

- The track term is the noise of the charge that each island keeps when its bottom plate opens,
  (Cs + Cp) V_BOT - Cs V_TOP, referred to the held output over Cs. Cp is the island's other
  capacitance, from the beta that the bench measures in hold. The bench integrates it to 100 GHz
  and prints the closed form kT/(beta Cs) for both sides beside it, with the Cs and the temperature of
  the corner. The kit's nfet gives about 12 % less than kT/C in triode (a 10 um switch on 1 pF reads
  56.8 uV against 64.4 uV in one ngspice run at tt), so the charge reads below the closed form, and
  the track term takes the larger of the two.
- The hold term is the amplifier's noise at the output in hold, integrated to 10 GHz, with the loop
  closed through the flip-around capacitors.

The voltage across the capacitors in track, which the bench used to scale by 1/sqrt(beta), is
printed too. It is not the sampled quantity, and it reads about 20 % under the charge.

The table below comes from the ``noise`` bench of one ``.ci/run`` on a clean clone of commit 221ac76,
on the extracted core and the schematic netlists of the other blocks. All noise figures are in uV
rms differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - Cs (pF)
     - Across Cs
     - Island charge
     - kT/(beta Cs)
     - Track term
     - Hold term
     - Total
   * - tt
     - 0.666
     - 1.017
     - 79.9
     - 99.7
     - 110.6
     - 110.6
     - 108.6
     - 155.0
   * - ss_cold
     - 0.687
     - 1.144
     - 72.4
     - 89.2
     - 98.0
     - 98.0
     - 95.6
     - 136.9
   * - ss_hot
     - 0.699
     - 1.144
     - 86.4
     - 105.6
     - 114.3
     - 114.3
     - 115.4
     - 162.4
   * - ff_cold
     - 0.635
     - 0.898
     - 76.7
     - 96.1
     - 115.1
     - 115.1
     - 111.1
     - 159.9
   * - ff_hot
     - 0.649
     - 0.898
     - 97.3
     - 123.7
     - 133.9
     - 133.9
     - 143.3
     - 196.1

The limit is 200 uV. ff_hot is the worst corner and has the least margin (4 uV), because both
terms are largest there: the temperature raises kT, the lowest beta raises the track term, and the
fastest devices give the loop its widest noise band. The amplifier's attempts are recorded in the
failure note on the hold amplifier's noise.
