# vcwin: first output stage tripped off the latch (2 mV hysteresis)

**What failed.** The first vcwin mirrored one load diode 1:1 into an output stage sunk by half the
tail current (5 µA). The HI comparator tripped 26 mV below VCHI with 2.4 mV of hysteresis at tt;
the LO comparator 10 mV off (8 µs ramps, corner models; a scratch deck, not kept).

**Cause.** With cross-coupled loads of ratio β, the diode of the conducting side carries only
I/(1+β) of the tail current (4 µA at β = 1.5), the other diode none. A 1:1 mirror against 5 µA
never exceeds the sink, so the output switched on the slope of the pair, not at the latch's jumps.

**Fix.** The output device mirrors the diode 2:1 (0 or 8 µA against 5 µA), so it switches exactly
at the latch's trips. The HI comparator's cross-coupled ratio went to β = 2 (its nmos pair runs in
stronger inversion than the pmos pair of LO and needs the larger ratio). With 40 µs ramps (so that
the comparator's delay does not widen the figure), hysteresis: HI 32.8 / 36.6 / 28.7 / 32.9 /
32.2 mV, LO 30.0 / 34.9 / 23.8 / 32.8 / 27.2 mV at tt / ss_hot / ff_cold / sf / fs; at ss with
-40 °C: 30.2 / 33.0 mV; at ff with 125 °C: 34.1 / 19.7 mV. Trips sit within ±18 mV of VCHI and
VCLO. Mismatch was not run.
