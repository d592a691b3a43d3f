===================================================
Bank bench deleted the header it was given
===================================================

:Block: bank

Under signoff the bank_ac bench failed at once with "Could not find include file header.spice", although the same script ran by hand.

Cause
-----

signoff places header.spice and cells.spice in the bench's own folder, $SIGNOFF_DIR. The run-folder helper removes any header.spice and cells.spice in the folder it is given and links them to $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so in $SIGNOFF_DIR it replaced both files by links to themselves.

Fix
---

The bench runs ngspice in a subfolder (run) of $SIGNOFF_DIR.
