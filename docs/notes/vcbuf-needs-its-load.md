# vcbuf: stable only with the lpf's gates as its load

**Seen (scratch AC loop gain, the loop broken at XM1's gate by a 1e9 H inductor and a 1 F capacitor,
five corners, the cell as built).** With the lpf's PRESET gates on, the loop crosses over at
14-15 MHz with 62-83 degrees of margin (62 at ff_cold), and its phase never reaches -180 degrees.
With VCSET open the same buffer crosses over at 100-144 MHz with 15-25 degrees and 5.5-8.8 dB. An earlier
sizing (8u x 1u PMOS mirrors, 2u x 2u NMOS, 16u x 0.5u pair) had 2-10 degrees open (tt, ss_hot,
ff_cold).

**Cause.** The only high-impedance node is the output; above about 10 MHz the load is the gates'
resistance (170-760 Ohm per gate, the lpf's own figures), which holds the loop gain near or below
one; open, the output sees only its own drain capacitance and the loop crosses over among the mirror
poles. A capacitor on VCSET does not cure it: with 4u x 0.5u PMOS mirrors, 1 and 2 pF lowered the open
margin at tt from 27 to 20 and 25 degrees; in an 8:1 sizing with 8u x 1u PMOS mirrors, 4 and 6 pF
raised it only to 23-40 degrees (tt, ss_hot, ff_cold).

**Kept.** vcbuf and the lpf's gates are switched by the same PRESET: the buffer has current only
while its load is connected. Any other use of the cell needs a resistive load of its own.
