# lpf: a preset through VCTRL alone waits for R1*C1

**Failed (by calculation, before simulation).** A transmission gate from VCTRL to VCSET sets
C2 at once, but C1 charges through R1: R1*C1 = 18 kOhm x 31 pF = 0.56 us, so a preset settles
to 1 mV only after about 3.5 us whatever the gate's resistance.

**Fix.** A second transmission gate ties the C1 node to VCSET as well. At ss_hot (1.14 V,
125 C), from 0.3 V to VCSET = 0.57 V: VCTRL within 1 mV after 55 ns, the C1 node after 136 ns
(source VCSET ideal). VCSET has to come from a low-impedance source: the bias cell's VCMID is a
high-impedance divider and would set the time instead.
