# cp: down-source mismatch

**Failed.** With 1 um x 1 um NMOS units (3 per source), one mismatch sample gave a 4.5 % up/down
current difference in the pfdcp bench: with a 370 ps pump pulse, 17 ps of static phase error
from the sources alone.

**Cause.** The trim loop matches the dummy's currents; the pump's sources differ from the
dummy's by their own mismatch, 3.9 mV*um / sqrt(WL) of threshold on 3 um2.

**Fix.** 5 um x 5 um units (75 um2 a source). A 2 um x 8 um unit was tried first: at ss_hot its
gate sat at 0.77 V and the source left saturation at VCTRL = 0.3 VDD (Icp -14 %, match 1.4 %);
W/L = 1 keeps the gate at 0.44-0.48 V and the source saturated over the whole range.
