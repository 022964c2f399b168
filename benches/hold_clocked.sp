* ==========================================================================
* hold_clocked.sp          Clocked hold-phase copy beside the static one
* ==========================================================================
*
* Copy a runs clocked at the middle code and gives the settled operating
* point against which the static copy b of hold_network.sp is checked. The
* including deck sets per, tclk and nclk, and includes this file after
* hold_network.sp, whose supplies, inputs and bias copy a shares.

vclk    clksrc  0        PULSE(0 {vdd} {tclk} 0.5n 0.5n {per/2-0.5n} {per} {nclk})
rclk    clksrc  clk      100

xa      vinp vinn outpa outna vcm vbn vbnc vbp vbpc vbcm vbdac clk vdd 0  clocked_core
