# PUKAR controller (pukar_ctrl): timing constraints for the OpenROAD flow (flow/config.mk).
# Ports and leaf pins only. Times in ns, loads in pF (the kit's Liberty units).
current_design pukar_ctrl

# ---- clock -------------------------------------------------------------------------------------
# clk_ref is the 50 MHz reference (20 ns) through rlg_core's own CLKR inverter. Timed at 18 ns:
# 2 ns (10 %) kept for the reference's jitter and the gap between the flow's parasitics and the
# silicon. Both phases 9 ns: a half-period path (a register on the falling edge fed from the rising
# edge, as RLG_EN's) then holds for a reference of 45 to 55 % duty at 20 ns.
set clk_period 18.0
set clk_half   9.0
create_clock -name clk_ref -period $clk_period -waveform [list 0 $clk_half] [get_ports clk_ref]
# setup: on-chip variation beyond the two Liberty corners; hold: a small guard on top of the
# fast corner (the flow repairs hold to HOLD_SLACK_MARGIN beyond it)
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]
# before the tree is built (ideal clock): 150 ps at the clock pins, the most that signoff's timing
# check allows at typical (signoff help timing); the routed design's own slews replace it
set_clock_transition 0.15 [get_clocks clk_ref]

# ---- electrical --------------------------------------------------------------------------------
# IHP's Liberty limits fanout to 8
set_max_fanout 8 [current_design]
# inputs come from kit-sized drivers in the core and on the register port
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
# outputs drive the analog core's gates and the wire to it: under 20 fF (fcnt's GATE is 0.9 fF,
# the pins' wires in the floorplan a few tens of um)
set_load 0.02 [all_outputs]

# ---- register port (PSEL PENABLE PWRITE PADDR PWDATA in, PRDATA out) ------------------------
# An APB-style master on clk_ref: its flops launch on the rising edge, and it takes PRDATA on the
# next one. Each side keeps 40 % of the period (the master's clock-to-output and decode; its set-up
# and wire), which leaves the controller 20 % for the read-data path through its address decode.
set apb_in  [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set_input_delay  -clock clk_ref -max [expr 0.4 * $clk_period] $apb_in
# earliest: the master's clock-to-output from the same reference edge
set_input_delay  -clock clk_ref -min 0.2 $apb_in
set_output_delay -clock clk_ref -max [expr 0.4 * $clk_period] [get_ports {PRDATA[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {PRDATA[*]}]

# ---- reset -------------------------------------------------------------------------------------
# rst_n asserts at any time; its release is timed (recovery and removal at every register) as
# from a reset synchroniser outside the controller on clk_ref's rising edge: the controller has no
# synchroniser of its own, so the chip's reset must come that way.
set_input_delay -clock clk_ref -max [expr 0.4 * $clk_period] [get_ports rst_n]
set_input_delay -clock clk_ref -min 0.2 [get_ports rst_n]

# ---- inputs from the core ----------------------------------------------------------------------
# LK, SLIP_UP, SLIP_DN: lksense's flops change them on REFD's falling edge, half a period from
# clk_ref's rising edge at which one flop each takes them. REFD and CLKR come from the same reference
# buffer (the PUKAR architecture, review F11): at most 2 ns for their skew, lksense's flop and
# output inverter and the wire; at the earliest with the falling edge itself, half a period from
# either rising edge.
set lks [get_ports {LK SLIP_UP SLIP_DN}]
set_input_delay -clock clk_ref -clock_fall -max 2.0 $lks
set_input_delay -clock clk_ref -clock_fall -min 0.0 $lks

# CNT[7:0] (fcnt's C7..C0): read one period after GATE falls, when fcnt holds its count. GATE
# leaves its flop on a rising edge; fcnt stops one GATE delay after GATE falls, and its ripple
# settles within about 1 ns of its last count edge (eight stages: design note "fcnt: a count read
# while counting may be wrong in any bit"). Latest 6 ns from that edge, with the GATE flop's
# clock-to-output and both wires. While counting, C7..C0 change at any time,
# but ctrl_fcount takes them only in its READ state, while they are held; they next move with
# GATE's rise (a clear), at least a GATE output delay after an edge: earliest 1 ns.
set_input_delay -clock clk_ref -max 6.0 [get_ports {CNT[*]}]
set_input_delay -clock clk_ref -min 1.0 [get_ports {CNT[*]}]

# VC_HI, VC_LO (vcwin's comparators) and EARLY (ofscal's flop, clocked by the injected edge) are
# asynchronous to clk_ref and enter two-flop synchronisers (ctrl_sync). No period relation holds:
# the wire from the pin to the first flop is bounded to 3 ns so that most of the period is left for
# the first flop to resolve, and no hold check applies.
set async_in [get_ports {VC_HI VC_LO EARLY}]
set_input_delay -clock clk_ref 0.0 $async_in
# asynchronous: the bound on the wire to the synchroniser's first flop, whatever the clock's latency
set_max_delay 3.0 -ignore_clock_latency -from $async_in
# asynchronous: no hold relation with clk_ref
set_false_path -hold -from $async_in

# ---- outputs to the core -----------------------------------------------------------------------
# PD RST BAND PRESET CPEN ALIGN GEAR RLG_EN GATE OEN NSEL TRIM LOCKED drive the analog core (and
# LOCKED the ADC side), which acts on them within the same reference period. The latest user is
# wingen: it samples RLG_EN at A3B just before the injected edge of the next reference edge (the
# controller's document, Offset tracking). 4 ns before the next rising edge covers a whole ring
# period of A3B's lead (2.9 ns at N = 7, 350 MHz), wingen's set-up and the wire. RLG_EN, launched on
# the falling edge, so has 5 ns of its half period. Earliest: none may change before the clk_ref
# edge that launches it reaches the core.
set core_out [get_ports {PD RST BAND[*] PRESET CPEN ALIGN GEAR RLG_EN GATE OEN NSEL[*] TRIM[*] LOCKED}]
set_output_delay -clock clk_ref -max 4.0 $core_out
set_output_delay -clock clk_ref -min 0.0 $core_out
