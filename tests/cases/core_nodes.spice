* small subcircuit for the settled-start node list
.subckt demo vdd vss en out
xa       mid      en       vss      vss  sg13_lv_nmos w=1u l=0.13u   $ comment node_x
xb       out      mid      vdd      vdd  sg13_lv_pmos w=2u
+        l=0.13u
xr       mid      tail     vss      rppd     w=1u    l=2u         ; comment
cload    tail     vss      5f
* xc     ghost    vss      1f
.ends demo
