# dcc: the loop did not settle at ss, 1.14 V, -40 C (issue 31)

**Failed.** At ss, 1.14 V, -40 C with wcs passives (ss_hot's supply and passives at -40 C) the
corrector's loop settles into a limit cycle of about 400 ns. Bench `dcc_settle` (dcc and outbuf
as in pukar_core, IB from the bias cell's IB3, A2 and A2B from sg13g2_buf_2 at 44 % input duty, EN
high, CLK_ADC into 0.5 pF, 2.4 us from the operating point, nominal models), `signoff sim ...
dcc_settle --corner ss_hot --at temp=-40` on the corrector of main (567f0ad): the 100 ns windows
of 1.6-2.4 us read 42.79 to 55.01 % (row duty_settled, 48.5-51.5 %), vc's window averages
spread 71 mV. The same deck at tt settles at 50.13 %.

**Cause.** (being worked)
