* conv22_wave: one 22 pF low-range conversion, SENSE, the OTA output and TRIP for the datasheet
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

vvdd vdd 0 {vdd}
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0)
vrange range_source 0 0
cpin sense 0 5p
csensor sense 0 22p
.ic v(sense)=0.9

.control
set num_threads=1
save v(clk) v(pre) v(fb) v(chg) v(trip) v(done) v(sense) v(xafe.otaout)
stop when v(done) > 1.7
tran 10n 60u
let otaout = v(xafe.otaout)
set wr_singlescale
set wr_vecnames
wrdata conv22_wave.txt v(clk) v(pre) v(fb) v(chg) v(trip) v(done) v(sense) otaout
let final = length(v(done)) - 1
let done = v(done)[final] gt 0.9
echo "done = $&done"
.endc
.end
