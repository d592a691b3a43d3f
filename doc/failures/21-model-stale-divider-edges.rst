=============================
Divider edges across a reset
=============================

:Block: model

After the divider was freed at the loop release, the model's q3 rose on the release edge itself. The PFD took it as a feedback edge and held the down current for 7 ns, which drove vctrl 1.6 V below ground in the first cycle.

Cause
-----

The model places the seven divider states after each q3 rise ahead of time, as delayed assignments. Those scheduled before the reset landed during it, so q showed an old state instead of 1111, and the release started from that state.

Fix
---

Each scheduled output carries a generation count that the reset advances, and an output of an older generation shows the reset state. The release is now glitch-free, and its first q3 rise comes 7.6 to 8.6 ns later, depending on the prescaler phase.
