* ============================================================================
* bandgap_fake.spice   behavioural reference with known figures
* ============================================================================

.subckt bandgap vdd vss en iref

* ----------------------------------------------------------------------------
* Target, first order after en passes fake_trip of vdd
* ----------------------------------------------------------------------------
* target settles to fake_vref plus fake_line a volt of supply above 1.2 V,
* with time constant fake_tau from the moment en passes fake_trip of the
* deck's vdd. The test sets every fake_ parameter.
* fake_dead = 1 keeps it at 0 V in a transient, a reference that never
* starts though its operating point is right.
bgoal    goal     vss      v = (1 - {fake_dead}*(time > 0))*({fake_vref} + {fake_line}*(v(vdd) - 1.2))
btarget  vss      target   i = (v(en) > {fake_trip}*{vdd} ? (v(goal) - v(target)) : -v(target))*1u
rtarget  target   vss      1e12
ctarget  target   vss      {fake_tau*1u}

* ----------------------------------------------------------------------------
* Output through 10 ohm from the supply, and a resistive supply load
* ----------------------------------------------------------------------------
bout     vdd      iref     i = v(vdd) > v(target) ? max(v(target) - v(iref), 0)/10 : 0
rsup     vdd      vss      {fake_rsup}

* ----------------------------------------------------------------------------
* Nodes and devices that the deck reads for the datasheet, all off
* ----------------------------------------------------------------------------
rna      na       vss      1k
reb      eb       vss      1k
rta      ta       vss      1k
rtb      tb       vss      1k
xm_a1    na       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_a2    na       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_a3    na       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_a4    na       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_b1    eb       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_b2    eb       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_b3    eb       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_b4    eb       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_out   ta       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xm_tail  tb       vdd      vdd      vdd  sg13_lv_pmos w=1u    l=1u
xtail    ta       vss      vss      vss  sg13_lv_nmos w=1u    l=1u
.ends bandgap
