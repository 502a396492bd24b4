* rlg_core as drawn starts and runs: the bias cell feeds IB, VCTRL at the window centre (0.5 vdd),
* the mid band (B4..B0 = 10000), REF and WIN low (no realignment), PD low; RST high until 2 ns,
* as the controller's power-up sequence releases it.
* Prints osc_mhz (a1's frequency over the 4 periods from 15 ns, at the pin A1; down to 100 MHz
* they end inside the run) and vr_v (the ring's shared node then). A ring that latches in its even
* mode, or a drawn loop that is broken, has no A1 edges there and fails the run.
.include ../ip/rlg_core.spice
.include ../ip/bias.spice

vdd vdd 0 {vdd}
vvc vctrl 0 {0.5*vdd}
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
* the bias cell on its own supply; IB1 into rlg_core's IB, the other outputs into 0.6 V
vddb vddb 0 {vdd}
xbias 0 ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vddb 0 bias
vib ib1 ib 0
vi2 ib2 0 0.6
vi3 ib3 0 0.6
vi4 ib4 0 0.6
vi5 ib5 0 0.6
xdut 0 vctrl 0 b4 b3 b2 b1 b0 ib rst 0 a1 a1b a2 a2b a3b a4 refd refi clkr vdd 0 rlg_core
* pins carry 10 fF (2-4 kit-cell inputs)
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 10f
ca4 a4 0 10f
crefd refd 0 10f
crefi refi 0 10f
cclkr clkr 0 20f

.control
set num_threads=1
save v(a1) v(xdut.vr)
tran 20p 60n 0 20p
meas tran run_t1 when v(a1)=0.6 rise=1 td=15n
meas tran run_t5 when v(a1)=0.6 rise=5 td=15n
meas tran run_vr avg v(xdut.vr) from=15n to=55n
let osc_mhz = 4 / (run_t5 - run_t1) / 1e6
let vr_v = run_vr
print osc_mhz vr_v
.endc
.end
