bamchanmux charge from a channel that opens, and droop of mx with every channel off

.include datasheet/core.spice

* Channel 3 follows level on 10 kohm until en falls, and every channel is
* then off. With hold 1 an ideal source holds mx at level and takes the
* charge, with hold 0 mx is left to the buffer's input and its leakage.
.param level=0.4 hold=0
.param topen=1u tcq=3n tedge=0.5n tstop=2.5u
.csparam topen={topen+tcq}
.csparam tstop={tstop}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vsource0 source0 0 0.4
vsource1 source1 0 0.4
vsource2 source2 0 0.4
vsource3 source3 0 {level}
vsource4 source4 0 0.4
vsource5 source5 0 0.4
vsource6 source6 0 0.4
vsource7 source7 0 0.4
rin0 source0 in0 10k
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 10k
rin4 source4 in4 10k
rin5 source5 in5 10k
rin6 source6 in6 10k
rin7 source7 in7 10k

* MX HOLD
vmx mx_source 0 {level}
rmx mx_source mx {hold == 1 ? 1m : 1e18}

* CHANNEL REGISTER
* The edge that takes en low is at topen, and the register's output falls
* tcq later.
von3 d_on3 0 pwl(0 {vdd} {topen+tcq} {vdd} {topen+tcq+tedge} 0)

* DEVICE
xdut vdd vss vss in0 in1 in2 in3 in4 in5 in6 in7 vref out mx
+ vss vss vss d_on3 vss vss vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_split

* sampler
cload out 0 2p

* OPERATING POINT CHECK
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
set wr_singlescale

* LEVELS
* The charge is the integral of the holding source's current from 20 ns
* before the register's edge to 300 ns after it, less the current before the
* edge. Most of the step on mx comes within a few ns, and the rest within
* about 0.2 us while out follows mx, so the step is read at 0.3 us and the
* droop over the microsecond after that.
set floatplots = ( )
foreach level 0.1 0.4 0.7
  alterparam level=$level
  alterparam hold=1
  reset
  option reltol=1e-5
  save i(vmx) v(check)
  tran 0.1n {$&tstop} 0 0.5n
  linearize i(vmx) v(check)
  let valid_hold = v(check)[0] gt 0.999
  let before = (time ge topen - 220e-9) * (time lt topen - 20e-9)
  let baseline = mean(i(vmx) * before) / mean(before)
  let window = (time ge topen - 20e-9) * (time le topen + 300e-9)
  let charge = mean((i(vmx) - baseline) * window) / mean(window) * 320e-9
  let charge_fc = charge * 1e15
  set charge_text = "$&charge_fc"
  set hold_valid = "$&valid_hold"

  alterparam hold=0
  reset
  option reltol=1e-5
  save v(mx) v(out) v(check)
  tran 0.1n {$&tstop} 0 0.5n
  linearize v(mx) v(out) v(check)
  let valid = v(check)[0] gt 0.999
  let before = (time ge topen - 220e-9) * (time lt topen - 20e-9)
  let mx_before = mean(v(mx) * before) / mean(before)
  let early = (time ge topen + 290e-9) * (time le topen + 310e-9)
  let late = (time ge topen + 1290e-9) * (time le topen + 1310e-9)
  let mx_early = mean(v(mx) * early) / mean(early)
  let mx_late = mean(v(mx) * late) / mean(late)
  let step_mv = (mx_early - mx_before) * 1e3
  let droop_mv_per_us = (mx_late - mx_early) * 1e3
  wrdata inject_{$level}.txt v(mx) v(out)
  echo "inject $level $hold_valid $&valid $&step_mv $charge_text $&droop_mv_per_us inject_{$level}.txt"
  set floatplots = ( $floatplots $curplot )
end

* LARGEST STEP
let step_max_mv = 0
foreach floatplot $floatplots
  let step = abs({$floatplot}.step_mv)
  if step > step_max_mv
    let step_max_mv = step
  end
end
print step_max_mv
.endc
.end
