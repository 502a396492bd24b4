# bias: first-cut resistor and the current's temperature spread

**Failed.** First cut RS = rppd 1u x 20u (5.2 kohm) gave 35 uA at tt instead of 10 uA; the
divider (4 x rppd 0.5u, 80 kohm total) drew 15 uA.

**Cause.** The current was estimated with a square-law un*Cox of 300 uA/V2; the devices run near
weak inversion, where the beta multiplier's current is set mostly by RS. The divider had been sized
for the wrong sheet count.

**Fix.** RS = 1u x 47u (12.2 kohm): 10.1 uA at tt 1.2 V 27 C. Divider 7:3:3:7 at 0.5u width,
201.5u/86.6u/86.6u/202u (about 300 kohm, 4 uA); RD1 is 0.5u short of RD4 to make up for the
PMOS power-down switch. Ratios 0.3495/0.4996/0.6497 of VDD at tt.

**Not a fault, but a fact for the consumers.** Constant gm means the current follows
1/(mobility*R^2): 6.3 uA (ss, 1.14 V, -40 C) to 17.9 uA (ff, 1.26 V, 125 C); at tt 7.5 uA at
-40 C and 14.4-15.1 uA at 125 C. (Scratch runs, all five process corners x -40/27/125 C x 1.14/1.26 V.)
