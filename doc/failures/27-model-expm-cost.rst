==============================
Matrix exponential in Icarus
==============================

:Block: model

A 5 by 5 matrix exponential by scaling and squaring of a Taylor series took 5 ms of CPU in Icarus. At one for each of about 20 events a reference cycle, a 20 us lock run would have taken over 3 minutes.

Cause
-----

Icarus interprets every real operation, and the loops over matrix elements in automatic tasks are slow.

Fix
---

The filter network is diagonalised once for each preset state (Jacobi rotations on the symmetric form C^-1/2 G C^-1/2). A step is then a sum of exponentials, and the oscillator phase is its closed-form integral. Only the divider clock of each q3 rise is solved exactly. The seven states after it are placed at the present frequency, which is within a picosecond in lock. A 20 us lock run takes about 1 s, and the filter agrees with a matrix exponential to the printed resolution.
