# fit bench: the oscillator's law for the ramp

**What read wrong.** The law with one temperature coefficient, f = (I0 + g dV)(1 + tc dT)/(C0 +
band Cu), fitted rlg_core's ring points at tt (-40, 27, 125 C) within 0.405 % rms and 1.236 % at
the worst point; fitted with I0 and g free at each temperature it came within 0.218 % rms: g falls
about 29 % from -40 to 125 C (osc_t_g_ua_v 442 to 349 uA/V) while I0 falls under 8 % (1327 to
1223 uA). One tc makes Kvco too flat over temperature, and the ramp's band steps and VCTRL's
travel follow Kvco (docs/notes/fit-measurement.md asked for a term on g before the ramp).

**Fix.** The ramp runs the law f = (I0 (1 + tc dT + tc2 dT^2) + g (1 + tg dT) dV)/(C0 + band Cu)
(model/va/rpll_osc.va, temperature as an input node; fit_oscillator_ramp in model/fit.py), fitted
to the same points: at tt tc = -515 ppm/K, tc2 = +0.74 ppm/K^2, tg = -1393 ppm/K, within
0.218 % rms and 1.025 % at the worst point (fit bench, `signoff sim signoff/pukar.toml fit
--corner tt`, 2026-12-20), as good as the fit by temperature. The first law and its figures
(osc_*, kvco_fit_mhz_v) are still printed beside it.
