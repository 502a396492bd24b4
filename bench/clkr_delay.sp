* PUKAR clk_ref's delay: rlg_core (extracted) fed by the bias cell, REF a 50 MHz clock with 100 ps
* edges, the ring held by RST (a1 low) at VCTRL = 0.5 vdd in band 16 (PD and WIN low), pins loaded as
* in the ring bench (A3B and REFD 17.7 fF, CLKR 20 fF: the controller's clock input until its flow
* is built). CLKR is the controller's clock (the design review, F11): its own inverter on the
* reference buffer's first node, off REFD's path, so its delay does not depend on the ring's bias
* or band, nor on the ring's running (held, its operating point is found at every point: with the
* ring running the ss_hot -40 C point's failed as the ring bench's once did). Prints clkr_rise_ps (REF rising at 50 % to CLKR rising at 50 %, mean of the last three
* edges), clkr_fall_ps (the same for the falling edges) and, for information only, refd_rise_ps
* (REF to REFD here: REFD passes the ring's replica stages, so it moves with the ring's bias, band
* and state; the figure for the window's opening is the ring bench's refd_delay_ps at its lock point).
* Used for the logic bench's plant (tb/pukar_plant.sv). Driver: bench/clkr_delay.sh (a point's
* header.spice and cells.spice in the working folder, as signoff writes them).
.include header.spice
.include cells.spice

.param tref=20n
vdd vdd 0 {vdd}
vvc vctrl 0 {0.5*vdd}
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vwin win 0 0
* REF: rising at 2 ns + k tref (50 % at +50 ps), falling half a period later
vref ref 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
vddb vddb 0 {vdd}
xbias 0 ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vddb 0 bias
vib ib1 ib 0
vi2 ib2 0 0.6
vi3 ib3 0 0.6
vi4 ib4 0 0.6
vi5 ib5 0 0.6
vrst rst 0 {vdd}
xdut ref vctrl win b4 b3 b2 b1 b0 ib rst 0 a1 a1b a2 a2b a3b a4 refd refi clkr vdd 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 17.7f
ca4 a4 0 10f
crefd refd 0 17.7f
crefi refi 0 10f
cclkr clkr 0 20f
.option rshunt=1e12 gminsteps=100
* the reference buffer's logic nodes as REF low holds them (the ring bench's start state)
.ic v(xdut.rn)={vdd} v(xdut.rp)=0 v(xdut.rn2)={vdd} v(clkr)=0

.control
set num_threads=1
tran 5p 82n 0 10p
let half = 0.5*@vdd[dc]
* the last three edges of each kind: REF rises at 22.05, 42.05 and 62.05 ns, falls 10 ns later
meas tran tc1 when v(clkr)=half rise=2
meas tran tc2 when v(clkr)=half rise=3
meas tran tc3 when v(clkr)=half rise=4
meas tran tf1 when v(clkr)=half fall=2
meas tran tf2 when v(clkr)=half fall=3
meas tran tf3 when v(clkr)=half fall=4
meas tran td1 when v(refd)=half rise=2
meas tran td2 when v(refd)=half rise=3
meas tran td3 when v(refd)=half rise=4
let clkr_rise_ps = 1e12*((tc1 + tc2 + tc3)/3 - 42.05e-9)
let clkr_fall_ps = 1e12*((tf1 + tf2 + tf3)/3 - 52.05e-9)
let refd_rise_ps = 1e12*((td1 + td2 + td3)/3 - 42.05e-9)
print clkr_rise_ps clkr_fall_ps refd_rise_ps
.endc
.end
