=================================
Oscillator off in the chain bench
=================================

:Block: benches

The VCO drew 56 uA and never oscillated in the first divider-chain run.

Cause
-----

The enable rose at 100 ps, but the bias takes 0.3 us to start from en, so the 60 ns run ended before the tail was biased.

Fix
---

The enables are high from the operating point, as they are long before the loop runs.
