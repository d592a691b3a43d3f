* ============================================================================
* pfd.spice       three-state PFD with delayed reset
* ============================================================================

* ----------------------------------------------------------------------------
* Resettable flip-flop, data tied high
* ----------------------------------------------------------------------------
* Static master-slave. The master is pulled high while clk is low, the slave
* copies it while clk is high, and reset clears both, so a reset released
* with clk still high holds q low until the next rising edge.
.subckt pfd_flop vdd vss clk reset resetb q
xck_p    clkb     clk        vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; 2x minimum against delay mismatch
xck_n    clkb     clk        vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; 2x minimum against delay mismatch

* master
xmd_p    master   clk        vdd        vdd  sg13_lv_pmos w=1u  l=0.13u      ; overpowers the keeper
xmn_pa   masterb  master     vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; nand, 2x minimum
xmn_pb   masterb  resetb     vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; nand, 2x minimum
xmn_na   masterb  master     mn_mid     vss  sg13_lv_nmos w=2u  l=0.13u      ; stacked, twice the inverter
xmn_nb   mn_mid   resetb     vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; stacked, twice the inverter
xmf_p    master_fb  masterb  vdd        vdd  sg13_lv_pmos w=1u  l=0.13u      ; keeper, weaker than the pull-up
xmf_n    master_fb  masterb  vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; keeper
xmt_n    master   clk        master_fb  vss  sg13_lv_nmos w=1u  l=0.13u      ; keeper gate
xmt_p    master   clkb       master_fb  vdd  sg13_lv_pmos w=1u  l=0.13u      ; keeper gate

* slave
xst_n    slave    clk        masterb    vss  sg13_lv_nmos w=2u  l=0.13u      ; sets the clk to q delay
xst_p    slave    clkb       masterb    vdd  sg13_lv_pmos w=2u  l=0.13u      ; sets the clk to q delay
xsn_pa   sn_mid   slave      vdd        vdd  sg13_lv_pmos w=8u  l=0.13u ng=2 ; stacked, q edges alike both ways
xsn_pb   q        reset      sn_mid     vdd  sg13_lv_pmos w=8u  l=0.13u ng=2 ; stacked, q edges alike both ways
xsn_na   q        slave      vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; drives q, reset and driver
xsn_nb   q        reset      vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; clears q
xsf_p    slave_fb q          vdd        vdd  sg13_lv_pmos w=1u  l=0.13u      ; keeper
xsf_n    slave_fb q          vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; keeper
xsk_n    slave    clkb       slave_fb   vss  sg13_lv_nmos w=1u  l=0.13u      ; keeper gate
xsk_p    slave    clk        slave_fb   vdd  sg13_lv_pmos w=1u  l=0.13u      ; keeper gate

* wire loads
cw_m     master   vss        1f                                          ; wire estimate, 6 um
cw_mb    masterb  vss        1f                                          ; wire estimate, 6 um
cw_s     slave    vss        1f                                          ; wire estimate, 6 um
cw_q     q        vss        2f                                          ; wire estimate, 12 um to the reset gate and driver
.ends pfd_flop

* ----------------------------------------------------------------------------
* Complementary output driver
* ----------------------------------------------------------------------------
* The always-on pass gate stands in for the inverter of the true side, so the
* two outputs cross near the middle of the swing.
.subckt pfd_driver vdd vss q out outb
xti_p    true_mid q          vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; 2x minimum against delay mismatch
xti_n    true_mid q          vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; 2x minimum against delay mismatch
xto_p    out      true_mid   vdd        vdd  sg13_lv_pmos w=8u  l=0.13u ng=2 ; 20 fF of pump gate input
xto_n    out      true_mid   vss        vss  sg13_lv_nmos w=4u  l=0.13u      ; 20 fF of pump gate input
xcp_n    comp_mid vdd        q          vss  sg13_lv_nmos w=1u  l=0.13u      ; matches the xti delay
xcp_p    comp_mid vss        q          vdd  sg13_lv_pmos w=2u  l=0.13u      ; matches the xti delay
xco_p    outb     comp_mid   vdd        vdd  sg13_lv_pmos w=8u  l=0.13u ng=2 ; 20 fF of pump gate input
xco_n    outb     comp_mid   vss        vss  sg13_lv_nmos w=4u  l=0.13u      ; 20 fF of pump gate input
.ends pfd_driver

.subckt pfd vdd vss rst ref fb up upb dn dnb

* ----------------------------------------------------------------------------
* Input buffers, matched pairs
* ----------------------------------------------------------------------------
xri1_p   ref_b    ref        vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; 4x minimum against delay mismatch
xri1_n   ref_b    ref        vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; 4x minimum against delay mismatch
xri2_p   clk_ref  ref_b      vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; drives one flip-flop clock
xri2_n   clk_ref  ref_b      vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; drives one flip-flop clock
xfi1_p   fb_b     fb         vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; twin of xri1_p
xfi1_n   fb_b     fb         vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; twin of xri1_n
xfi2_p   clk_fb   fb_b       vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; twin of xri2_p
xfi2_n   clk_fb   fb_b       vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; twin of xri2_n

* ----------------------------------------------------------------------------
* Flip-flops and drivers
* ----------------------------------------------------------------------------
xff_up   vdd vss  clk_ref  reset    resetb   q_up     pfd_flop
xff_dn   vdd vss  clk_fb   reset    resetb   q_dn     pfd_flop
xdrv_up  vdd vss  q_up     up       upb      pfd_driver
xdrv_dn  vdd vss  q_dn     dn       dnb      pfd_driver

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
xand_pa  both_b   q_up       vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; equal load on q_up and q_dn
xand_pb  both_b   q_dn       vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; equal load on q_up and q_dn
xand_na  both_b   q_up       and_mid    vss  sg13_lv_nmos w=2u  l=0.13u      ; stacked, twice the inverter
xand_nb  and_mid  q_dn       vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; stacked, twice the inverter

* The pulse must outlast the settling of the trailing output as well as the
* steering switches' turn-on. The switches reach 90 % of their current 38
* to 78 ps after the PFD outputs cross mid-supply, and the pulse is 4.1 to
* 4.9 times that over the corners and crossings (pfd_timing deck by hand).
* Loops without the two inverters, 187 to 254 ps at slow and 92 to 168 ps
* at ff devices, cut the trailing output while it still rose. The pump gain
* at a 25 ps offset then read up to 1.10 with buffered outputs and 1.88
* without, and the gain at 100 ps and 0.35 V at ff_wcs fell to 0.892
* (pfdcp deck by hand). Four inverters gave 456 ps at slow, which only adds
* pump noise and reference spur.
xdl1_p   delay1   both_b     vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; delay stage
xdl1_n   delay1   both_b     vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; delay stage
xdl2_p   delay2   delay1     vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; delay stage
xdl2_n   delay2   delay1     vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; delay stage

xrsi_p   rstb     rst        vdd        vdd  sg13_lv_pmos w=2u  l=0.13u      ; static input, small
xrsi_n   rstb     rst        vss        vss  sg13_lv_nmos w=1u  l=0.13u      ; static input, small

* reset = delayed (q_up and q_dn) or rst
xrs_pa   reset    delay2     vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; drives both flip-flops
xrs_pb   reset    rstb       vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; drives both flip-flops
xrs_na   reset    delay2     rs_mid     vss  sg13_lv_nmos w=4u  l=0.13u      ; stacked, twice the inverter
xrs_nb   rs_mid   rstb       vss        vss  sg13_lv_nmos w=4u  l=0.13u      ; stacked, twice the inverter
xrb_p    resetb   reset      vdd        vdd  sg13_lv_pmos w=4u  l=0.13u      ; drives both flip-flops
xrb_n    resetb   reset      vss        vss  sg13_lv_nmos w=2u  l=0.13u      ; drives both flip-flops

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_rs    reset      vss      3f                                          ; wire estimate, 20 um to both flip-flops
cw_rsb   resetb     vss      3f                                          ; wire estimate, 20 um to both flip-flops
cw_bb    both_b     vss      1f                                          ; wire estimate, 6 um
cw_d1    delay1     vss      1f                                          ; wire estimate, 6 um
cw_d2    delay2     vss      1f                                          ; wire estimate, 6 um
cw_up    up         vss      6f                                          ; wire estimate, 40 um to the pump
cw_upb   upb        vss      6f                                          ; wire estimate, 40 um to the pump
cw_dn    dn         vss      6f                                          ; wire estimate, 40 um to the pump
cw_dnb   dnb        vss      6f                                          ; wire estimate, 40 um to the pump

.ends pfd
