* clock: CLK and RST_N as the system drives them, and the source impedance of the logic's pins
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.06u 0 1.062u {vdd})
rrst rst_source rst_n 100
rstart start_source start 100
rrange range_source range 100
rcancel cancel_source cancel 100
