# fcnt: hold while GATE is low, clear on GATE rising, and the device count

**New contract.** The count holds while GATE is low and clears on GATE's rising edge (an internal
pulse), which removes the read hazard of design note "fcnt: a count read while counting may be wrong
in any bit": the controller reads a stopped count one reference period after lowering GATE.

**What failed (1): dynamic hold.** A held count rests each stage's clock in either phase (the clock
is the count bit below), so every stage has a floating node in one phase. A dynamic master node
(stage as in the first cut) at ff, 1.26 V, 125 °C, clock stopped low: a stored 0 rose to 0.65 V
within 300 ns and flipped Q; a stored 1 fell to 0.70 V by 1 µs (scratch deck, not kept). 1 µs of
hold needs static storage in every stage, in both phases.

**What failed (2): keepers fed from S or Q.** A weak inverter S -> A (0.15/2 µm) as the master's
keeper, and then a weak resistor Q -> A (two 2 µm long devices, gates on the rails): at tt the
counter stayed at 0. At each falling clock edge the keeper, whose input (S or Q) had not yet moved,
pulled A the wrong way while the slave was reading it; with the 2 µm inverter, S's fall also coupled
into A through the keeper's gate. A stalled near mid-rail and the toggle was lost.

**What failed (3): slave too weak against S's keeper.** With the slave as a transmission gate from
AB (0.3 µm) and S's keeper 0.15/0.5 µm, S stalled at 0.5 V for about 1 ns after the clock edge.

**Fix.** The master node has its own latch: AB = NOT A (a full inverter) and a weak AB -> A
(0.15/1 µm), so the keeper agrees with A at every edge; the slave is a transmission gate from AB
(0.5 µm), S keeps through a weak Q -> S (0.15/1 µm). Stage 0's clock rests low, so it needs no keeper
on S. GD (GATE delayed by a long-channel inverter) sets the clear pulse CLR = GATE AND NOT GD and
gates stage 0's clock, so CLR ends before the first count and the counted window keeps GATE's length.

**Device count: target not met.** 157 before, 147 after (stage 0: 13, stages 1-8: 15 each,
control: 14). The target of 100 would need about 9-10 transistors a stage; a toggle flop that holds
1 µs in both clock phases needs two static latches (four devices each with their writes in this
form), so no form tried here came near it. Dynamic stages would fit the count but not the hold.

**Checks** (scratch decks, not kept; 500 MHz CLK, GATE high for 640 ns, then low, then a second
39 ns window): counted 160 at tt, 159 at ss_hot, 160 at ff_cold, 160 at ff 125 °C; the count read
20 ns after GATE fell was unchanged after 100 ns (tt, ss_hot, ff_cold) and after 1 µs at ff,
1.26 V, 125 °C; 2.5 ns after GATE rose again the count read 0 (from 159 or 160), and the second
window counted 9 at every corner. CLR lasts 2.4 ns at ss_hot and 1.1 ns at ff_cold.
