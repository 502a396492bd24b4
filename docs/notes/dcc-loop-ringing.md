# dcc: loop rang with the Miller integrator

**Failed.** With the two-stage Miller integrator (XCC 1.54 pF) and the SENSE filter RF*CF = 25 ns,
the loop rang at about 300 ns period (duty 48.4 to 50.2 % and back) and had not settled within
500 ns at tt.

**Cause.** A pure integrator in series with the filter pole: at the high-gain corner (ss, about
1.2 %/10 mV at the stage) the crossover sat close to 1/(RF*CF) and the phase margin was small.

**Fix.** XRZ (rppd, about 50 kohm) in series with XCC puts a zero at about 13 Mrad/s: a PI loop whose
proportional part crosses over near the filter pole with most of the phase left. The loop now
settles to within 0.1 % of its final duty within about 250-300 ns from the bench's initial condition
(scratch runs at ss 1.14 V 125 C and ff 1.26 V -40 C, nominal models).
