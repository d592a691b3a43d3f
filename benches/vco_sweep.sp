* vco_sweep.sp  VCO band sweep, one code per tcode at fixed vctrl
* ============================================================================
* vco_sweep.sp    band sweep of the VCO at one vctrl
* ============================================================================

.include header.spice
.include cells.spice
.include circuits/vco.spice

* ============================================================================
* parameters
* ============================================================================

.param vctrl  = 0.575
.param tcode  = 10n
.param codes  = 32
.param first  = 0
.param lead   = 0
.param tstop  = {lead + codes*tcode}
.param tedge  = 50p

.csparam tcode = {tcode}
.csparam first = {first}
.csparam codes = {codes}
.csparam lead  = {lead}

* ============================================================================
* supplies and bias
* ============================================================================

vsup     vdd    0      {vdd}
vbench   vdd_b  0      {vdd}
ven      en     0      {vdd}

* i_vco from a PMOS mirror, as the bias block delivers it
iref     ref_p  0      50u
xref_p   ref_p  ref_p  vdd_b vdd_b sg13_lv_pmos w=4u l=0.5u ng=1
xout_p   i_vco  ref_p  vdd_b vdd_b sg13_lv_pmos w=4u l=0.5u ng=1

* control voltage through the loop filter's series resistor
vtune    tune   0      {vctrl}
xr1      tune   vctrl  0     rppd w=1u l=92u            $ 24 k, filter R1
xc1      vctrl  0      cap_cmim w=89u l=89u        $ 12 pF, filter C1

* ============================================================================
* band code
* ============================================================================
* Bit k of code first+i is a square wave of period 2^(k+1) tcode, so pulse
* sources replace a long PWL list. A bit that starts high is drawn inverted.

.param r0 = {first - 2*floor(first/2)}
.param r1 = {first - 4*floor(first/4)}
.param r2 = {first - 8*floor(first/8)}
.param r3 = {first - 16*floor(first/16)}
.param r4 = {first - 32*floor(first/32)}

vb0  bit0 0 pulse({r0>=1 ? vdd : 0}  {r0>=1 ? 0 : vdd}  {lead + (r0>=1 ? 2-r0 : 1-r0)*tcode}   {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vb1  bit1 0 pulse({r1>=2 ? vdd : 0}  {r1>=2 ? 0 : vdd}  {lead + (r1>=2 ? 4-r1 : 2-r1)*tcode}   {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vb2  bit2 0 pulse({r2>=4 ? vdd : 0}  {r2>=4 ? 0 : vdd}  {lead + (r2>=4 ? 8-r2 : 4-r2)*tcode}   {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vb3  bit3 0 pulse({r3>=8 ? vdd : 0}  {r3>=8 ? 0 : vdd}  {lead + (r3>=8 ? 16-r3 : 8-r3)*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vb4  bit4 0 pulse({r4>=16 ? vdd : 0} {r4>=16 ? 0 : vdd} {lead + (r4>=16 ? 32-r4 : 16-r4)*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
rb0  bit0 b0 1k
rb1  bit1 b1 1k
rb2  bit2 b2 1k
rb3  bit3 b3 1k
rb4  bit4 b4 1k

* ============================================================================
* oscillator and loads
* ============================================================================

xvco   vdd 0 en vctrl i_vco b0 b1 b2 b3 b4 outp outn  vco
cl_p   outp 0  30f                                    $ prescaler and buffer estimate
cl_n   outn 0  30f                                    $ prescaler and buffer estimate

* kick, 40 mV across the tank at about its running CM
.ic v(outp)=0.70 v(outn)=0.66

.tran 5p {tstop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
wrdata sweep.txt vdiff
meas tran isup avg i(vsup)
let ivdd_ma = -isup*1000
echo "tcode = $&tcode"
echo "first = $&first"
echo "codes = $&codes"
echo "lead = $&lead"
echo "ivdd_ma = $&ivdd_ma"
rusage time
.endc

.end
