* iref_open: a low-range conversion of the empty pin with no current sunk from IREF
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0
cpin sense 0 5p

.control
set num_threads=1
* IREF open: neither the sink nor its 100 MOhm stays on the pin
alter iiref dc=0
alter riref 1e15
save v(done) v(ovf) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
stop when v(done) > 1.7
* Steps of up to 50 ns: the clock's edges set the step, and 10 ns steps took 40% longer to the
* same figures
tran 50n 1.1m
let final = length(v(done)) - 1
let done = v(done)[final] gt 0.9
let ovf = v(ovf)[final] gt 0.9
let count = (v(count0)[final] gt 0.9) + 2*(v(count1)[final] gt 0.9) + 4*(v(count2)[final] gt 0.9) + 8*(v(count3)[final] gt 0.9) + 16*(v(count4)[final] gt 0.9) + 32*(v(count5)[final] gt 0.9) + 64*(v(count6)[final] gt 0.9) + 128*(v(count7)[final] gt 0.9) + 256*(v(count8)[final] gt 0.9) + 512*(v(count9)[final] gt 0.9) + 1024*(v(count10)[final] gt 0.9) + 2048*(v(count11)[final] gt 0.9)
let end_us = time[final] * 1e6
echo "done = $&done"
echo "ovf = $&ovf"
echo "count = $&count"
echo "end_us = $&end_us"
.endc
.end
