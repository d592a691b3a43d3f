* lpf_ac.sp  loop filter element values from its admittance
* ============================================================================
* lpf_ac.sp       loop filter element values from its admittance
* ============================================================================
.include header.spice
.include cells.spice

vin      drive    0        dc 0.575 ac 1
vam      drive    vctrl    0
xlpf     vctrl    czero    0        lpf

* ----------------------------------------------------------------------------
* Admittance at 1 kHz and 100 MHz
* ----------------------------------------------------------------------------
* At 1 kHz R1 is negligible against C1, so Im(Y)/w is C1 + C2. At 100 MHz
* C1 is a short against R1, so Re(Y) is 1/R1 and Im(Y)/w is C2.
.control
ac lin 1 1k 1k
let y_low  = i(vam)
let c_low  = imag(y_low) / (2 * pi * 1e3)

ac lin 1 100meg 100meg
let y_high = i(vam)
let r1     = 1 / real(y_high)
let c2     = imag(y_high) / (2 * pi * 1e8)
let c1     = ac1.c_low - c2

let r1_k   = r1 / 1e3
let c1_p   = c1 / 1e-12
let c2_p   = c2 / 1e-12
echo "r1_kohm = $&r1_k"
echo "c1_pf = $&c1_p"
echo "c2_pf = $&c2_p"
.endc

.end
