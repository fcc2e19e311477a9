bamchanmux buffer open loop, slew rate and common-mode error, driven from an ideal source

* The buffer is built block by block as in the top, without the array, so
* that an ideal source drives inp and a source can break the loop at SF.

.param vin=0.4 vstep=0
.csparam vin={vin}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* INPUT
* A 0.1 to 0.7 V step with 1 ns edges for the slew rate, dc vin otherwise.
vinput mx 0 dc {vin} pulse({vin} {vin + vstep} 1u 1n 1n 4u 10u)

* BUFFER, NORMAL OPERATION, TRIM CODE 32
xbias vdd vss ibop ibdac bias
xbuffer vdd vss mx inn out fp fn ibop vss vss vref vss opamp
xtrim vdd vss ibdac fp fn vss vss vss vss vss vdd vss trimdac
xswitch vdd vss mx inn_sf out vref vss vss calsw
cwout out vss 20f
cwinn inn vss 10f

* LOOP BREAK
* As in the stability bench, the loop gain is -v(inn_sf)/v(inn).
vinject inn inn_sf dc 0 ac 1

* sampler
cload out vss 2p

* OPERATING POINT CHECK
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save out inn inn_sf mx v(check)

* OPEN LOOP AT 0.4 V
op
let valid_open = v(check) gt 0.999
print valid_open
ac dec 40 1 1g
let loop = -v(inn_sf) / v(inn)
let f = real(frequency)
let gain_db = db(loop)
let open_loop_db = gain_db[0]
let below = abs(loop) lt 1
let gbw_mhz = vecmin(f + 1e12 * (1 - below)) / 1e6
print open_loop_db gbw_mhz

* COMMON-MODE ERROR
* The follower's offset at 0.1 and 0.7 V, finite open-loop gain included.
* Each op opens a plot of its own, so each value is printed where it is made.
alterparam vin=0.1
reset
op
let valid_low = v(check) gt 0.999
let offset_low_uv = (v(out) - v(mx)) * 1e6
print valid_low offset_low_uv
alterparam vin=0.7
reset
op
let valid_high = v(check) gt 0.999
let offset_high_uv = (v(out) - v(mx)) * 1e6
print valid_high offset_high_uv

* SLEW RATE
* 0.1 to 0.7 V and back into 2 pF, the faster-moving part of each edge.
alterparam vin=0.1
alterparam vstep=0.6
reset
tran 1n 12u
let rate = deriv(v(out)) / 1e6
let rise_v_per_us = vecmax(rate)
let fall_v_per_us = -vecmin(rate)
let slew_v_per_us = rise_v_per_us
if fall_v_per_us lt slew_v_per_us
  let slew_v_per_us = fall_v_per_us
end
print rise_v_per_us fall_v_per_us slew_v_per_us
.endc
.end
