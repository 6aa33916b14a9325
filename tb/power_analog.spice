* power_analog: the whole 220 pF conversion on the high range, analog supply only
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

vvdd vdd 0 {vdd}
.param cancel=0

* START, RANGE AND CANCEL
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0)
vrange range_source 0 {vdd}
vcancel cancel_source 0 {cancel*vdd}

* GUARD LOAD
* SHIELD drives 33 pF of guard in cancel mode and is held at VSS with 10 pF on it otherwise
cguard shield 0 {10p + 23p*cancel}

* SENSOR
cpin sense 0 5p
csensor sense 0 220p
.ic v(sense)=0.9

.control
set num_threads=1
save v(done) i(vvdd) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 20n 220u
meas tran done_time when v(done)=0.9 rise=1
meas tran supply_current avg i(vvdd) from=2.06u to=$&done_time
let analog_current_ua = -supply_current*1e6
let conversion_us = (done_time - 2.06u)*1e6
let final = length(v(done)) - 1
let count = (v(count0)[final] gt 0.9) + 2*(v(count1)[final] gt 0.9) + 4*(v(count2)[final] gt 0.9) + 8*(v(count3)[final] gt 0.9) + 16*(v(count4)[final] gt 0.9) + 32*(v(count5)[final] gt 0.9) + 64*(v(count6)[final] gt 0.9) + 128*(v(count7)[final] gt 0.9) + 256*(v(count8)[final] gt 0.9) + 512*(v(count9)[final] gt 0.9) + 1024*(v(count10)[final] gt 0.9) + 2048*(v(count11)[final] gt 0.9)
echo "analog_current_ua = $&analog_current_ua"
echo "conversion_us = $&conversion_us"
echo "count = $&count"
.endc
.end
