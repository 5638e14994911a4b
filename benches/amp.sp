fagusdelta amp bench
* ==========================================================================
* amp.sp                  Inverter amplifier gain and crowbar current
* ==========================================================================
.param speed=0

* ---- Supplies and drive -----------------------------------------------------
vdd   vdd   0 {vdd}
vspd  speed 0 {speed*vdd}
vdrv  drive 0 {vdd/2}
* 10 kOhm driver impedance
xrin  drive in 0 sky130_fd_pr__res_high_po_0p35 l=9

xdut  in out speed vdd 0 inverter_amp

* ---- Load: integrator output plates (CT, CF) and comparator input -----------
xct   out 0 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcf   out 0 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcc   out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
dc vdrv 0 1.0 0.25m
let gain  = -deriv(v(out))
let vhigh = v(vdd)[0]/2 + 0.2
let vlow  = v(vdd)[0]/2 - 0.2
meas dc vtrip      when v(out)=v(in)
meas dc crowbar    find i(vdd) when v(out)=v(in)
meas dc gain_trip  find gain when v(out)=v(in)
meas dc gain_high  find gain when v(out)=$&vhigh
meas dc gain_low   find gain when v(out)=$&vlow
let gain_worst = min(gain_trip, min(gain_high, gain_low))
let gain_db    = 20*log10(gain_worst)
let gain_trip_db = 20*log10(gain_trip)
let gain_high_db = 20*log10(gain_high)
let gain_low_db  = 20*log10(gain_low)
let crowbar_ua = -crowbar*1e6
print gain_db gain_trip_db gain_high_db gain_low_db crowbar_ua vtrip
.endc
.end
