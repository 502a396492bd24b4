# outbuf: first cut too slow

**Failed.** Two inverters, 3u/6u then 12u/24u (NMOS/PMOS), into 0.5 pF: 10-90 % rise 162-173 ps at
tt (dcc bench, 3 mismatch samples, 50 ps step: about 10 ps slow), over the 150 ps limit
that holds at ss.

**Cause.** Last stage sized from an optimistic drive estimate; PMOS at only twice the NMOS width.

**Fix.** 6u/14u then 24u/56u (PMOS 2.33x); the corrector's driver on DCO went to 1.5u/3.5u.
tr/tf at ss_hot 108.7-116.2/116.6-120.3 ps, tt 77.7-83.9/81.1-83.8 ps (dcc bench, signoff sim,
25 mismatch samples each; 5 ps step).
