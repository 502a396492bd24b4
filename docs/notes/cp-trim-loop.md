# cp: the first matching loops

**Failed (1).** First cut without a buffer: the pump's off path met at node X, and the
amplifier held X at VCTRL by trimming the down sources, with a Miller capacitor from its
output to X. In the bench a 1 ns DN-only interval left the up current nowhere to go but X, X
rose 0.24 V, the Miller capacitor lifted the down sources' gate with it, and the down current
read 141 uA instead of 30 uA (period charge -140 fC).

**Fix (1).** The classic arrangement: the off path goes to VB, held at VCTRL by unity-gain
buffer A2 with 2 pF; a separate dummy branch (same sources, switches held on) meets at Y, and
A1 holds Y at VCTRL. Pulses no longer disturb the sense node.

**Failed (2).** That loop relaxation-oscillated (35 ns period) with a one-third-size dummy.

**Cause (2).** With Miller compensation the loop needs the second stage's gm (the dummy source)
well above the amplifier's; 10 uA of dummy against 10 uA tails in both input pairs was not.

**Fix (2).** Full-size dummy (same as the pump's sources) and 2.5 uA tails in A1.

**Failed (3).** Static match over VCTRL: at 0.7 VDD, Y stopped 80 mV under VCTRL (tt) and
130 mV under (ff_cold).

**Cause (3).** A1 trimmed the NMOS sources' gate, about 0.46 V, which the NMOS input pair cannot
pull below its tail node (VCTRL - Vgs = 0.44 V at VCTRL = 0.84 V); the PMOS pair is off there.

**Fix (3).** A1 trims the PMOS sources' gate PT (0.63-0.76 V), inside the output range of
whichever input pair is on; the NMOS sources are a mirror of the Icp reference (MPV2, MNR).
Static match then 0.24 % or better over 0.3-0.7 VDD at all five corners.
