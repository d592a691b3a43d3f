* ============================================================================
* vmon_fake.spice      behavioural window monitor with known figures
* ============================================================================

.model vmon_fake_sw sw vt=0.6 vh=0.05 ron=100 roff=1e12

* ----------------------------------------------------------------------------
* Clocked comparator with hysteresis
* ----------------------------------------------------------------------------
* The master samples the decision while clk is high and holds it from the
* falling edge, the slave passes it on while clk is low. q is high while
* sign*(in - threshold) > 0, the threshold taken by q itself. mon low
* clears it.
.subckt vmon_fake_cmp vdd vss clk mon in q qb th_set=0.7 th_clear=0.69 sign=1
bdec     dec      vss      v = v(vdd)/2*(1 + tanh({sign}*(v(in) - (v(q) > v(vdd)/2 ? {th_clear} : {th_set}))/0.1m))
smaster  dec      master   clk      vss      vmon_fake_sw
cmaster  master   vss      10f
bmaster  held     vss      v = v(mon) > v(vdd)/2 ? v(master) : 0
sslave   held     q_drv    vdd      clk      vmon_fake_sw
cslave   q_drv    vss      10f
rq       q_drv    q        1k
cq       q        vss      10f
bqb      qb_drv   vss      v = v(vdd) - v(q)
rqb      qb_drv   qb       1k
cqb      qb       vss      10f
.ends vmon_fake_cmp

.subckt vmon vdd vss en mon_en clk vctrl iref above below

* ----------------------------------------------------------------------------
* Input filters and load
* ----------------------------------------------------------------------------
rf_inh   vctrl    fil_inh  {fake_r_high}
cf_inh   fil_inh  vss      1p
rf_inl   vctrl    fil_inl  {fake_r_low}
cf_inl   fil_inl  vss      1p
rload    vdd      vss      {fake_rload}
rladder  iref     vss      314k

* ----------------------------------------------------------------------------
* Comparators and outputs
* ----------------------------------------------------------------------------
xcmp_h   vdd vss clk mon_en fil_inh q_h q_hb vmon_fake_cmp th_set={fake_th_high} th_clear={fake_th_high_fall} sign=1
xcmp_l   vdd vss clk mon_en fil_inl q_l q_lb vmon_fake_cmp th_set={fake_th_low} th_clear={fake_th_low_rise} sign=-1
babove   above_drv vss v = v(mon_en) > v(vdd)/2 ? v(q_h) : 0
rabove   above_drv above 1k
bbelow   below_drv vss v = v(mon_en) > v(vdd)/2 ? v(q_l) : 0
rbelow   below_drv below 1k

* ----------------------------------------------------------------------------
* Kick, a square wave of current at the clock
* ----------------------------------------------------------------------------
bkick    vctrl    vss      i = (v(vctrl) > 0.56 ? {fake_kick_high} : {fake_kick_low})*tanh((v(clk) - v(vdd)/2)/0.05)
.ends vmon
