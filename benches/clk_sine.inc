* clk squared from a sine by a kit buffer on its own 1.2 V supply, because a pulse source stopped
* the sfdr run at its rise at 31 us on a time step below the time axis resolution
vclk clk_sine 0 sin({vddd/2} {vddd/2} 1meg {clk_delay})
vclk_supply clk_supply 0 {vddd}
xclk clk_src clk_sine clk_supply 0 sg13g2_buf_1
rclk clk_src clk 50
