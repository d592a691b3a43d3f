=====================
Reference pin name
=====================

:Block: logic

The control logic could not be compiled with its clock port named ref.

Cause
-----

ref is a keyword of SystemVerilog (a port direction), so neither Icarus nor slang accepts it as a name.

Fix
---

The port is named ref_clk. It connects to the IP's ref pin.
