# pfdcp bench: the charge integral was not accurate enough

**Failed.** The pump's net charge per period is a few tenths of a fC on a 30 uA pump (1 fC is
33 ps). (1) With trapezoidal integration the source current of VCTRL rang from step to step
(+-10 uA), and `meas integ` of those samples was off. (2) A fine run (reltol 1e-4, 20 ps
steps) and the default run differed by 0.4 fC, 10 ps. (3) `meas` keeps 7 digits: at ss_hot the
meter node started at the leakage level and the steps were rounded to 1e-16 C (results such as
20.8333 ps).

**Cause.** ngspice's default charge tolerance for step control is chgtol = 1e-14 C, 10 fC; and
integrating sampled currents is not the simulator's own integral.

**Fix.** A charge meter in the bench: FQ copies the current of the VCTRL source into a 1 F
capacitor, so v(qint) is the charge integrated by the simulator's own formula; RQ = 1 mOhm (tau
1 ms) gives the node a DC path and keeps its start value far below the fC steps. `.option
chgtol=1e-15` (trap). On the design of that day, at tt without mismatch: 4.4 ps against 4.8 ps
(gear, reltol 1e-4, 20 ps steps, 38 s) and 5.1-5.5 ps (reltol 1e-4 or chgtol 1e-16, 19-20 s),
at 11.6 s of CPU; the default settings had given -1.4 ps.

**Also tried.** Dropping the -50 ps period and extrapolating from the charges at 0 and +50 ps
(4 periods, 25 % less CPU) overstated |spe| by up to a third when the zero lay at a negative
offset (ss_hot, most negative of the same 25 samples: -33 ps against -24 ps bracketed): the
charge's slope changes where the flop that triggers the reset changes. The bench keeps five periods and brackets the zero.
