The noise bench aborted on a floating READY load
================================================

**Seen.** Once the controller's pins were added to the shared bench harness, ngspice stopped in the
``noise`` deck run by the model bench with an assertion in spSolveTransposed, after its operating
point had fallen back to a transient one with "singular matrix: check node ready".

**Cause.** The harness gave READY its 5 fF load and TEST_TRACK its 50 ohm source resistor. The
benches that break the hold loop (``noise``, ``amp``, ``loop``) instantiate the circuit without the
controller, so in them the READY node held only the capacitor, and the TEST_TRACK resistor hung
from an undriven source node. Neither has a DC path, so the operating point is singular, and
``.noise`` does not survive the fallback.

**Fix.** The harness keeps only the reset source, which is driven. The READY load and the
TEST_TRACK resistor sit in the decks that instantiate ``kea_hold`` with its controller
(``track`` and ``startup``), beside their own TEST_TRACK source.

The TRK resistor had the same fault the other way round. The harness drove TRK through 50 ohm from
a node that only the open-loop decks drive, so in ``track`` and ``startup``, which instantiate
``kea_hold`` with TRK inside it, the resistor hung between two undriven nodes. Their operating
point failed ("singular matrix: check node trksrc"), and the run went on only through ngspice's
transient operating point. The resistor now sits in each deck that drives TRK.
