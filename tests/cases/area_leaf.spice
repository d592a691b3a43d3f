* ============================================================================
* area_leaf.spice      known-answer netlist of the area table
* ============================================================================

* ----------------------------------------------------------------------------
* cell, one device of each kind
* ----------------------------------------------------------------------------
.subckt area_cell a b vss scale=1
xn    a    b    vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2      $ 0.26 um2
xp    a    b    vss  vss  sg13_lv_pmos w=3u   l={0.5u*scale}    $ 1.5 um2, 6 um2 at scale 4
xc    a    b    cap_cmim               w=4u   l=5u              $ 20 um2
xr    a    b    vss  rhigh             w=0.5u l=10u             $ 5 um2
cw    a    vss  1f                                              $ wire estimate
.ends area_cell

* ----------------------------------------------------------------------------
* leaf, the cell four times
* ----------------------------------------------------------------------------
.subckt area_leaf a b vss
+ vdd
xu0   a    b    vss  area_cell
xu1   a    b    vss  area_cell
xu2   a    b    vss  area_cell scale=4
xu3   a    b    vss  area_cell
xrp   a    b    vss  rppd              w=1u   l=3u              $ 3 um2
xrs   a    b    vss  rsil              w=0.5u l=8u  m=2         $ 8 um2
xbig  a    b    cap_cmim               w=10u  l=10u             $ 100 um2
xlong a    b    vss  vss  sg13_lv_nmos w=4u   l=5u              $ 20 um2
xinv  a    b    vdd  vss  sg13g2_inv_1                          $ footprint from the LEF
.ends area_leaf
