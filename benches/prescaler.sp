* prescaler.sp  divide-by-32 prescaler from a tank-like source
* ============================================================================
* prescaler.sp      prescaler division, duty, current and delay
* ============================================================================
.include header.spice
.include cells.spice
.include circuits/prescaler.spice

.param fin    = 4.0e9
.param vin_cm = 0.6
.param vin_pk = 0.4
.param trst   = 2.1n
.param tstop  = {trst + 6*32/fin}

* supplies
vdddiv  vdd     0      {vdd}
vddbias vddb    0      {vdd}
vhalf   half    0      {vdd/2}

* i_cml from a pmos mirror
iref    mirror  0      40u
xpref   mirror  mirror vddb vddb sg13_lv_pmos w=4u l=1u   $ 40 uA at moderate inversion
xpout   icml    mirror vddb vddb sg13_lv_pmos w=4u l=1u   $ 1:1 copy

* tank stand-in, 100 ohm a side
vinp    srcp    0      sin({vin_cm}  {vin_pk} {fin})
vinn    srcn    0      sin({vin_cm} {-vin_pk} {fin})
rinp    srcp    inp    100
rinn    srcn    inn    100

* reset, released at trst
vrst    rstsrc  0      pulse({vdd} 0 {trst} 50p 50p 1 2)
rrst    rstsrc  rst    1k

* device under test
xpre    vdd 0 icml rst inp inn q0 q1 q2 q3 prescaler

* loads: pfd input pair and one flip-flop d pin
cq0     q0      0      10f                                 $ load estimate
cq1     q1      0      10f                                 $ load estimate
cq2     q2      0      10f                                 $ load estimate
cq3     q3      0      10f                                 $ load estimate

.tran 5p {tstop} 0 5p

.control
run

* ----------------------------------------------------------------------------
* Frequency and duty of q3
* ----------------------------------------------------------------------------
meas tran trise1 when v(q3)=v(half) rise=1
meas tran trise2 when v(q3)=v(half) rise=2
meas tran trise3 when v(q3)=v(half) rise=3
meas tran trise4 when v(q3)=v(half) rise=4
meas tran trise5 when v(q3)=v(half) rise=5
* q3 starts high out of reset, so its fall is taken after the third rise
meas tran tfall3 when v(q3)=v(half) fall=1 td=$&trise3
let fq3_mhz     = 3e-6/(trise5 - trise2)
let q3_duty_pct = 100*(tfall3 - trise3)/(trise4 - trise3)
echo "fq3_mhz = $&fq3_mhz"
echo "q3_duty_pct = $&q3_duty_pct"

* ----------------------------------------------------------------------------
* Supply current over three q3 periods
* ----------------------------------------------------------------------------
meas tran iavg avg i(vdddiv) from=$&trise2 to=$&trise5
let idd_div_ma = -1e3*iavg
echo "idd_div_ma = $&idd_div_ma"

* ----------------------------------------------------------------------------
* Delay from the input edge that starts the chain to q3
* ----------------------------------------------------------------------------
* Each stage is traced back to the last transition before the next one,
* which holds while every stage delay is below the period it is clocked at.
meas tran tclk  when v(xpre.clk)=v(half) rise=last to=$&trise3
meas tran tdiv4 when v(xpre.div4p)=v(xpre.div4n) cross=last to=$&tclk
meas tran tdiv2 when v(xpre.div2p)=v(xpre.div2n) cross=last to=$&tdiv4
meas tran tin   when v(inp)=v(inn) rise=last to=$&tdiv2
let tdiv_ns = 1e9*(trise3 - tin)
echo "tdiv_ns = $&tdiv_ns"

* ----------------------------------------------------------------------------
* Clocks from reset release to the first q3 edge
* ----------------------------------------------------------------------------
meas tran trstfall when v(rst)=v(half) fall=1
meas tran tfirst   when v(xpre.clk)=v(half) rise=1 from=$&trstfall
meas tran tlast    when v(xpre.clk)=v(half) rise=last to=$&trise1
let release_clocks = 1 + floor(0.5 + (tlast - tfirst)*fq3_mhz*8e6)
echo "release_clocks = $&release_clocks"

wrdata prescaler.txt v(q0) v(q1) v(q2) v(q3) v(xpre.clk)
.endc
.end
