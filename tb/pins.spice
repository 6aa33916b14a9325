* PIN SOURCES
* IREF is sunk by the system; VCM and VTH come through 1 kOhm with 10 pF at the pin
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vvth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 10p

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.06u 0 1.062u {vdd})
rrst rst_source rst_n 100
rstart start_source start 100
rrange range_source range 100

* CANCEL MODE
* held off here until the logic drives shield_on
vshield_on shield_on 0 0
