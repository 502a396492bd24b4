# model: mean output frequency biased by the realignment's pull within a period

**What failed.** With `--param t_ofs=40e-12` the loop read fout = 399.996 MHz (-10 ppm) over the
last 50 reference periods, in a loop that was locked (8 ring cycles every 20 ns by construction).

**Cause.** model/behav.py took the mean period from the window's first and last a1 edges. With
realignment and an offset, the ring runs off frequency between realignments and jumps at each
injected edge, so edges at different places within the reference period are not whole ring
periods apart from one another: the first and last edge differed by up to beta x offset.

**Fix.** The mean frequency is taken over a whole number of reference periods: between a1 edges
N cycles apart times an integer (392 cycles in 50 periods), as the deck's own `fout_deck` does.
Same run afterwards: fout 400.000 MHz.
