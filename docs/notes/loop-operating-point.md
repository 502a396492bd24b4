# loop: the whole core's operating point did not converge

What failed: with the lean lksense and fcnt (transistor flip-flops with dynamic nodes) the loop
bench's second probe at tt hung for over 20 CPU-minutes: ngspice's operating point failed dynamic
and true gmin stepping and source stepping, then fell back to a transient operating point that did
not end (the first probe, at another VCTRL preset, had converged by source stepping).

Cause: nodes that only a switched-off transistor touches float at DC, so the operating point is
singular or many-valued; the divider's and wingen's dynamic nodes add to it.

Fix (model/run.py, loop deck): `option rshunt=1e10`, a 10 GOhm resistor from every node to ground.
The operating point then converges at the first dynamic gmin stepping (7 s at tt). Its current,
0.1 nA a volt, is below the devices' own leakage; on VCTRL (33 pF) it is 0.06 nA, under 0.1 ps of
pump offset a period.

Still open: at ss_hot the first probe's operating point (band 9, VCTRL preset 0.681 V) had not
converged after 23 CPU-minutes even with the shunt (first CI run of this build; the run was
stopped by hand). The probes now stop after 15 minutes, so such a corner fails quickly and
plainly instead of holding CI for the main run's 90-minute limit.
