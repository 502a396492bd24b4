# vcbuf: 5 mV of systematic offset from the sink mirror's drain voltages

**Failed (scratch transient and op, tt).** The first cut (tail 40 uA, 8:1 output mirrors, XM7/XM8
2u/0.5u, XM3..XM6 4u/0.5u) left VCTRL 5.1 mV below VC_MID at the end of the preset from either window
end, with no mismatch; the 5 mV band around VC_MID was never entered.

**Cause.** In the symmetrical OTA the sink path goes through two mirrors: XM6 copies XM3 with its
drain at VDD - VGS7 instead of VDD - VSG3, and XM8 copies XM7 with its drain at VCSET = VDD/2
instead of VGS7. With VGS7 = 0.45 V both copies run high; the source copy XM5 sees VDD/2 against VSG4
and, the PMOS terms cancelling, the offset is about (lambda_n + lambda_p)(VGS7 - VDD/2)/(gm1/I1).
The open-loop gain was only 35-38 dB (gm1/I1 about 17/V in that sizing, lambda about 0.1-0.2/V),
so it did not hide it.

**Fix.** XM7/XM8 long and narrow enough to put VGS7 near VDD/2 at 10 uA (now 1.8u/4u, long also for
mismatch), and a 20 uA tail with 16:1 output mirrors, which keeps the output current and lowers the
pair's current density (higher gm1/I1). The residue follows VGS7 over corners: -0.95 mV (ff_cold) to
+1.6 mV (ss_hot) (vcbuf bench, five corners, `signoff sim ... vcbuf`). It cannot be nulled at every
corner with one size: VGS7 rises at ss_hot (125 C) while VDD/2 falls there.
