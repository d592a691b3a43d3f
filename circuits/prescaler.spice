* ============================================================================
* prescaler.spice      divide-by-32 from the tank to q3
* ============================================================================
.subckt prescaler vdd vss i_cml rst inp inn q0 q1 q2 q3

xdiv1   vdd vss i_cml inp    inn    div2p div2n cml_div2
xdiv2   vdd vss i_cml div2p div2n div4p div4n cml_div2
xconv   vdd vss div4p div4n clk cml2cmos
xcount  vdd vss rst clk q0 q1 q2 q3 tspc_div8
.ends prescaler
