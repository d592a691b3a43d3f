* loop_resume.sp  script: a loop_tr.sp run continued from a snapshot
* ============================================================================
* loop_resume.sp    continues a loop_tr.sp run from its snapshot
* ============================================================================
* The run folder holds circuit.sp, the loop deck without its control section
* and with its own stimulus and stop parameters, and start.snap. snload
* takes the circuit, then the node voltages, device states, time step and
* tstop of the snapshot. snload refuses to run while a circuit is loaded,
* and takes a deck whose title holds the word script for a control script.
* quit ends the batch run, which would otherwise report an empty netlist.
*
* snload sets the devices up at 27 C, before the circuit's temperature is
* read, and restores that temperature only with the snapshot. Altering a
* model parameter (here to its own value) in a run past time zero sets every
* device up again at the circuit's temperature. Without it the slow corner
* continued at 27 C and read 174 mW in its first step.

.control
set wr_singlescale
set wr_vecnames
snload circuit.sp start.snap
altermod cmim_core tnom = 27
let k = 0
while k < nsnap
  let at = tsnap + k*tgap
  stop when time > $&at
  resume
  snsave snap_$&k
  delete all
  let k = k + 1
end
if tend < tstop
  stop when time > $&tend
end
resume
let pll_mw = -i(vsup)*vsup*1000
let vdiff = v(xpll.outp) - v(xpll.outn)
let div2 = v(xpll.xdiv.div2p) - v(xpll.xdiv.div2n)
let div4 = v(xpll.xdiv.div4p) - v(xpll.xdiv.div4n)
wrdata loop.txt v(ref) v(q3) v(vctrl) pll_mw vdiff div2 div4 v(xpll.xdiv.clk) v(div_rst)
echo "tstop = $&tstop"
rusage time
quit
.endc

.end
