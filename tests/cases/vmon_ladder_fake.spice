* ============================================================================
* vmon_ladder_fake.spice   window monitor reduced to its threshold ladder
* ============================================================================

* The ladder of the monitor, 313 kohm of rppd w = 1 um from iref, with the
* outputs held low. The comparators and their clock are left out.
.subckt vmon vdd vss en mon_en clk vctrl iref above below
xr_hys_h iref     tap_hl   vss      rppd     w=1u     l=15.55u
xr_mid   tap_hl   mid      vss      rppd     w=1u     l=305.2u
xr_mid2  mid      tap_lh   vss      rppd     w=1u     l=305.2u
xr_hys_l tap_lh   tap_ll   vss      rppd     w=1u     l=15.55u
xr_bot   tap_ll   bot      vss      rppd     w=1u     l=287.7u
xr_bot2  bot      vss      vss      rppd     w=1u     l=287.7u
rabove   above    vss      1k
rbelow   below    vss      1k
rclk     clk      vss      1meg
rvctrl   vctrl    vss      1meg
ren      en       vss      1meg
rmon     mon_en   vss      1meg
.ends vmon
