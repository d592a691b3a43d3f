* ============================================================================
* bias.spice      weak-inversion beta multiplier, PMOS current outputs
* ============================================================================

.subckt bias vdd vss en i_cp i_vco i_cml i_buf

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xen_n    enb     en      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u         ; minimum inverter, static load only
xen_p    enb     en      vdd     vdd     sg13_lv_pmos w=1u    l=0.13u         ; minimum inverter, static load only

* en low parks pb at vdd and nb at vss, so every output carries no current.
xoff_p   pb      en      vdd     vdd     sg13_lv_pmos w=2u    l=0.13u         ; lifts 13 pF of mirror gates in ns
xoff_n   nb      enb     vss     vss     sg13_lv_nmos w=1u    l=0.13u         ; holds core gates at vss

* ----------------------------------------------------------------------------
* Multiplier core, 40 uA a branch
* ----------------------------------------------------------------------------
* Both NMOS run in weak inversion with the body at vss, so the drop across
* rb is close to Vt ln(8) and the current goes as T/rb. rb is in rsil,
* whose +3100 ppm/K cancels most of the T. rb is four straight pieces
* because bent rsil is avoided in layout.
xm1      nb      nb      vss     vss     sg13_lv_nmos w=320u  l=0.5u  ng=32   ; W/L 640: weak inversion at 40 uA
xm2      pb      nb      src     vss     sg13_lv_nmos w=2560u l=0.5u  ng=256  ; 8 units of xm1: Vt ln(8) across rb
xrb1     src     rb1     vss     rsil         w=0.5u  l=33u                   ; 1.85 kohm in all: 40 uA at 27 C
xrb2     rb1     rb2     vss     rsil         w=0.5u  l=33u                   ; rb
xrb3     rb2     rb3     vss     rsil         w=0.5u  l=33u                   ; rb
xrb4     rb3     vss     vss     rsil         w=0.5u  l=33u                   ; rb

xm3      nb      pb      vdd     vdd     sg13_lv_pmos w=80u   l=4u    ng=8    ; 8 units of 5 uA
xm4      pb      pb      vdd     vdd     sg13_lv_pmos w=80u   l=4u    ng=8    ; 8 units of 5 uA, mirror reference

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* kick is high only while nb sits near vss. Once the core runs, xsense
* outsinks the long pull-up, kick falls to a few mV and xkick is off.
xpull    kick    enb     vdd     vdd     sg13_lv_pmos w=0.5u  l=10u           ; about 1 uA pull-up
xsense   kick    nb      vss     vss     sg13_lv_nmos w=40u   l=1u    ng=4    ; 1/16 of xm1 W/L, outsinks xpull 2x
xhold    kick    enb     vss     vss     sg13_lv_nmos w=0.5u  l=0.13u         ; kick low while disabled
xkick    pb      kick    vss     vss     sg13_lv_nmos w=1u    l=0.5u          ; 140 uA kick, long l for nA leakage

* ----------------------------------------------------------------------------
* Outputs, 5 uA units
* ----------------------------------------------------------------------------
* Single long devices rather than cascodes, because a pin at 0.8 V on a
* 1.14 V supply leaves 0.34 V, too little for two saturated devices.
xo_cp    i_cp    pb      vdd     vdd     sg13_lv_pmos w=50u   l=4u    ng=5    ; 5 units: 25 uA
xo_vco   i_vco   pb      vdd     vdd     sg13_lv_pmos w=100u  l=4u    ng=10   ; 10 units: 50 uA
xo_cml   i_cml   pb      vdd     vdd     sg13_lv_pmos w=80u   l=4u    ng=8    ; 8 units: 40 uA
xo_buf   i_buf   pb      vdd     vdd     sg13_lv_pmos w=40u   l=4u    ng=4    ; 4 units: 20 uA

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_cp    i_cp    vss     15f                                                  ; wire estimate, 100 um to the pump
cw_vco   i_vco   vss     30f                                                  ; wire estimate, 200 um to the VCO tail
cw_cml   i_cml   vss     45f                                                  ; wire estimate, 300 um to both dividers
cw_buf   i_buf   vss     30f                                                  ; wire estimate, 200 um to the output buffer

.ends bias
