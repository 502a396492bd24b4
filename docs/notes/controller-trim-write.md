# controller: a TRIM write was lost

**What failed.** Logic bench, first run: writing TRIM = 0x0B with calibration off read back 0x10
and left the TRIM pins at 16.

**Cause.** `ctrl_ofscal` is held in `abort` whenever the sequence is not calibrating, and the abort
branch came before the idle state's register write, so the write was never taken.

**Fix.** The abort branch takes the register write too (a write during a calibration is still
ignored). Logic bench: TRIM reads 0x0B and the pins show 11.
