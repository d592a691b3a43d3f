============================
Parameter reader in Icarus
============================

:Block: model

The parameter reader crashed vvp, then read "f_" for the name f_ref, then matched no name at all.

Cause
-----

Three limits of Icarus 13. Concatenating a string with a byte cast to string crashes vvp. The escape "\r" in a string literal compares as the letter r, so every line was cut at its first r. A case statement on a string variable compares with the wrong width and matches nothing.

Fix
---

Lines are cut with substr at the byte codes of the comment sign and line ends (35, 10, 13), and names are compared in an if chain. Numbers are read with $sscanf and a trailing field, so that a value such as 18k fails instead of reading as 18.
