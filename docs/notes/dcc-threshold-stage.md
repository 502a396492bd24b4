# dcc: threshold-moved stage, first cut too steep

**Failed.** First cut: the stage after A2 was an inverter starved on both sides by one control
voltage vc (PMOS and NMOS starving devices, 1u/0.25u and 0.5u/0.25u, gates on vc). Open loop at tt
(vc forced, 45 % input) the duty at CLK_ADC went from 33 % at vc = 0.5 V to 55 % at 0.6 V
(about 220 %/V), and outside 0.5-0.6 V the output stopped toggling: one side was starved to nothing.

**Cause.** Each starving device carried the whole edge current, so its square-law (or, near
threshold, exponential) dependence on vc went straight into the edge delay.

**Fix.** Each starving device now has a weak, long device in parallel that is always on
(XMPB 0.3u/2u gate at VSS, XMNB 0.15u/4u gate at VDD), and the vc devices are longer (L = 0.5u).
The baseline bounds the slowest edge, so the stage always toggles and the duty is monotonic in vc.
Open loop with the final sizes (vc forced, 50 % input, 400 MHz, nominal models): duty 33.0-70.7 %
over vc 0.2-1.0 V at tt, 39.6-64.6 % at ff (1.26 V, -40 C), 18.6-81.4 % at ss (1.14 V, 125 C);
slope at the working point about 0.4 (ff) to 1.2 (ss) % per 10 mV.

**Second step (range).** With XMPC 0.6u and XMNB 0.15u/2u, the reach below 50 % at ff was only
6.5 %, short of a 55 % input. XMPC went to 1.2u and XMNB to L = 4u (numbers above), which
centres the range. Closed loop with the final netlist (scratch runs, nominal models, 40/60 ps input
edges), inputs of 45 % at 400 and 450 MHz and 55 % at 350 and 450 MHz at ss (1.14 V, 125 C), and
45 % at 400 and 450 MHz and 55 % at 350 and 400 MHz at ff (1.26 V, -40 C), settle to 49.8-50.1 %;
the 55 % cases at ss need 500-700 ns from the bench's initial condition
(49.4-51.0 % at 405 ns, 49.9-50.1 % at 700-895 ns).
