* outbuf: output buffer from the corrector to the ADC's sampling-clock pin.
* Ports: DCO CLK_ADC VDD VSS. Non-inverting (two inverters), fan-out about 4 per stage.
* Drives 0.5 pF with 10-90 % edges <= 150 ps at ss, 1.14 V, 125 C.
* PMOS 2.33 x NMOS width for about equal rise and fall at the pin.
.subckt outbuf DCO CLK_ADC VDD VSS
* first stage: about 30 fF on DCO
XN1 nb DCO VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XP1 nb DCO VDD VDD sg13_lv_pmos w=14u l=0.13u ng=8 m=1
* last stage: sized for the 0.5 pF edge at ss, 1.14 V, 125 C
XN2 CLK_ADC nb VSS VSS sg13_lv_nmos w=24u l=0.13u ng=16 m=1
XP2 CLK_ADC nb VDD VDD sg13_lv_pmos w=56u l=0.13u ng=32 m=1
.ends outbuf
