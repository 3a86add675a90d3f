The model's gain compression gave more distortion than it was fitted to
=======================================================================

**Seen.** The model bench read the model's SFDR at tt 5.7 dB below the transistors (108.9 against
114.6 dB, in its run ``signoff sim signoff/kea_hold.toml model --corner tt`` on the circuit of commit
c6fb1d8; the transistors are the whole circuit with the drawn core extracted, at reltol 1e-6). Run with one mechanism at a time, the model with an ideal switch and an ideal settling
read -111.8 dBc of HD3, while the static cubic of the whole circuit, from which its compression
was set, gives -116.7 dBc at full scale.

**Cause.** The amplifier's gain was written A0 (1 - c v^2), and c was set so that the first term of
the loop's error, 1/(A beta), has the measured cubic. At full scale c v^2 is 0.37, which is not
small: 1/(1 - 0.37) is 1.59 where the first term gives 1.37, so the model's own static transfer
had a cubic 1.76 times the measured one. The switch term was 4.8 dB high for a second reason:
Ron = 1/(K (Vgs - Vth)) makes Ron follow the gate 1.75 times faster than the device does.

**Fix.** A(v) = A0 / (1 + c v^2) makes the loop's error exactly linear in c v^2, so the model's
static cubic is the measured one. Ron gained a series part that does not follow the gate, set from
the device's Ron 50 mV either side of the quiescent Vgs. The model then read 113.65 dB against
114.58 dB in the bench's run at commit 6ace0ba, and 113.69 dB in the CI run of 75e2765 (see the
model note).
