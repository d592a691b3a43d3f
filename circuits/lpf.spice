* ============================================================================
* lpf.spice       second-order passive loop filter
* ============================================================================

.subckt lpf vctrl czero vss

* ----------------------------------------------------------------------------
* Zero, R1 and C1
* ----------------------------------------------------------------------------
* Sized with the vctrl node's own capacitance (pump, VCO tuning input and
* wires, 0.9 to 1.2 pF at the loop bandwidth), so C2 is small. The corners
* move R1 by -11 to +12 % and the capacitors by -10 to +10 %.
xr1      vctrl    czero    vss      rppd     w=1u     l=79.98u   ; 20.6 kohm, Icp R1 about 5.2 V
xc1a     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF, a seventh of C1 = 21 pF
xc1b     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1c     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1d     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1e     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1f     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1g     czero    vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
cw_r1    czero    vss      10f                                   ; wire estimate, resistor to capacitor array

* ----------------------------------------------------------------------------
* Ripple pole, C2
* ----------------------------------------------------------------------------
xc2      vctrl    vss      cap_cmim          w=11.5u  l=11.5u    ; 0.2 pF, C1 over the node's total near 20
cw_vctrl vctrl    vss      15f                                   ; wire estimate, filter to pump and VCO

.ends lpf
