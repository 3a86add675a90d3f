The nulling resistors' risers missed their contacts
===================================================

**Seen.** LVS of the first drawn amplifier found ZA and ZB open: each resistor end was a net of its
own, apart from XA and from the Miller capacitor's top plate.

**Cause.** The layout script found the resistor's end contacts from the li-to-metal1 contacts of
the generated cell, and with ``viagl 100`` the guard ring's contacts are among them. The lowest and
highest were the ring's corners, 3 um above and below the body's middle, so both risers landed
beyond the end contacts on no metal of the resistor.

**Fix.** Only contacts at least 1 um wide count as ends (the ring's are 0.17 um wide).
