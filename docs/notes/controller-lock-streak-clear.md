# controller: a slip relocked at once

**What failed.** Logic bench, first run: after a forced SLIP_UP while locked, RLG_EN was back on
10 periods later, without LK having been high for 32 periods since the slip.

**Cause.** `ctrl_seq` clears `ctrl_lockdet`'s streaks with a registered `clr`, so in the first
period of acquisition the streak counted before the slip (LK had stayed high) still read "good",
and the sequence went straight back to lock. A loss of lock by LK was not affected (its LK-high
streak was already 0).

**Fix.** `ctrl_lockdet` gates its outputs with `clr`: a streak counted before a clear never shows
through it. Logic bench: after a slip either way, loss of lock within 5 periods and RLG_EN back only
after a fresh 32-period LK streak.
