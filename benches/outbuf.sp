* outbuf.sp  output buffer duty, swing and current
* ============================================================================
* outbuf.sp       output buffer duty, swing and current
* ============================================================================
.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin   = 4.0e9
.param vamp  = 0.35
.param vcm   = 0.6
.param en_on = 1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The buffer has a supply of its own so that idd_buf_ma excludes the load.
vbuf     vdd_buf  0        {vdd}
vload    vdd      0        {vdd}

ven      en_src   0        {vdd*en_on}
ren      en_src   en       1k

* ----------------------------------------------------------------------------
* Tank drive, 100 ohm per side
* ----------------------------------------------------------------------------
vtank_p  src_p    0        sin({vcm} {vamp} {fin} 0 0 0)
vtank_n  src_n    0        sin({vcm} {vamp} {fin} 0 0 180)
rtank_p  src_p    inp      100
rtank_n  src_n    inn      100

* ----------------------------------------------------------------------------
* Bias source, PMOS mirror from 20 uA
* ----------------------------------------------------------------------------
iref     bias_p   0        20u
xref     bias_p   bias_p   vdd      vdd   sg13_lv_pmos w=2u l=0.5u   ; long l for a bias-block-like output
xsrc     i_buf    bias_p   vdd      vdd   sg13_lv_pmos w=2u l=0.5u   ; 1 to 1 copy of xref

* ----------------------------------------------------------------------------
* Buffer and spine driver load
* ----------------------------------------------------------------------------
xdut     vdd_buf  0        en       i_buf inp  inn  out  outbuf

cwire    out      0        20f      ; wire estimate at the inv_16 input
xspine   spine    out      vdd      0     sg13g2_inv_16
cspine   spine    0        100f     ; spine load, as in the chain and loop decks

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
tran 1p 10n 0 5p

* Eight whole cycles from 7 ns, which still fit at 3.7 GHz
let vmid = mean(v(vdd))/2
meas tran t_first  when v(out)=$&vmid rise=1 td=7n
meas tran t_last   when v(out)=$&vmid rise=9 td=7n

let high_sum = 0
let cycle    = 1
repeat 8
  meas tran t_up    when v(out)=$&vmid rise=$&cycle td=7n
  meas tran t_down  when v(out)=$&vmid fall=$&cycle td=$&t_first
  let high_sum = high_sum + t_down - t_up
  let cycle    = cycle + 1
end

meas tran out_low_v    min v(out)   from=$&t_first to=$&t_last
meas tran out_high_v   max v(out)   from=$&t_first to=$&t_last
meas tran idd_avg      avg i(vbuf)  from=$&t_first to=$&t_last

let period       = (t_last - t_first)/8
let out_duty_pct = 100*high_sum/(8*period)
let out_freq_ghz = 1e-9/period
let idd_buf_ma   = -1000*idd_avg
echo "out_duty_pct = $&out_duty_pct"
echo "out_freq_ghz = $&out_freq_ghz"
echo "idd_buf_ma = $&idd_buf_ma"

* Tank load, the part of the inp current in phase with dv/dt
linearize v(inp) v(src_p)
let window    = time ge 7n
let current   = (v(src_p) - v(inp))/100
let slope     = deriv(v(inp))
let in_cap_ff = 1e15*mean(window*current*slope)/mean(window*slope*slope)
echo "in_cap_ff = $&in_cap_ff"
.endc

.end
