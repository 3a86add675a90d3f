Substrate strip on the output short's diffusion
================================================

**Seen.** The first drawing of ``flipsw`` placed the output short's nfet below the deep n-well and
ran the bottom of the substrate guard ring through the middle of the nfet's own guard ring. Both
DRC decks failed: KLayout reported difftap.3 (0.27 um) and Magic reported "nFET cannot abut
P-diffusion" at the nfet's lower edge. The strip's 0.5 um of p+ tap reached into the nfet's
diffusion.

**Cause.** The strip's centre was taken from the middle of the nfet's guard ring instead of from
its bottom row, and a strip is wider than the generator's ring row in any case.

**Fix.** The strip's upper edge was put on the upper edge of the ring's bottom row, and DRC passed.
The short was then moved above the tracks between the two boost capacitors, with its own guard
rings tied on metal to VSS and VDD, which took 9 um off the block's height. The substrate ring is
now the same as the core's.
