* ============================================================================
* lpf.spice       second-order passive loop filter
* ============================================================================

.subckt lpf vctrl czero vss

* ----------------------------------------------------------------------------
* Zero, R1 and C1
* ----------------------------------------------------------------------------
* Lengths are fitted to the typical models, 24.0 kohm and 12.0 pF. The
* corners move R1 by -11 to +12 % and the capacitors by -10 to +10 %.
xr1      vctrl    czero   vss      rppd     w=1u     l=93.18u   ; 24 kohm
xc1a     czero   vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF, quarter of C1 = 12 pF
xc1b     czero   vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1c     czero   vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF
xc1d     czero   vss      cap_cmim          w=44.67u l=44.67u   ; 3 pF

* ----------------------------------------------------------------------------
* Ripple pole, C2
* ----------------------------------------------------------------------------
xc2      vctrl    vss      cap_cmim          w=23.04u l=23.04u   ; 0.8 pF, C1/C2 = 15

.ends lpf
