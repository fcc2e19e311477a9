tarray series resistance from a selected input to mx

* Channel 3 is selected. The selected input is held at the level, and mx is
* held 10 mV below it, so the current through S1 and S2 gives their series
* resistance. The off channels sit at 0.4 V behind 10 kohm.
.param level=0.1

* SUPPLY AND SELECTS
* on[k] comes from a register of the logic, so it is tied to a rail.
vsupply vdd 0 {vdd}
vss vss 0 0

* CHANNEL SOURCES
vselected in3 0 {level}
vprobe mx probe 0
vmx probe 0 {level - 0.01}
voff off 0 0.4
rin0 off in0 10k
rin1 off in1 10k
rin2 off in2 10k
rin4 off in4 10k
rin5 off in5 10k
rin6 off in6 10k
rin7 off in7 10k

* DEVICE
xdut vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7
+ vss vss vss vdd vss vss vss vss tarray

* OPERATING POINT CHECK
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V, so the figure is printed only when it reads 1 V.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save i(vprobe) v(check)

* THREE LEVELS
alterparam level=0.1
reset
op
let ron = 0.01 / i(vprobe) / 1000
let valid = v(check) gt 0.999
set low = $curplot

alterparam level=0.4
reset
op
let ron = 0.01 / i(vprobe) / 1000
let valid = v(check) gt 0.999
set middle = $curplot

alterparam level=0.7
reset
op
let ron = 0.01 / i(vprobe) / 1000
let valid = v(check) gt 0.999
set high = $curplot

* FIGURES
let converged = {$low}.valid * {$middle}.valid * {$high}.valid
if converged > 0.5
  let kohm_low = {$low}.ron
  let kohm_middle = {$middle}.ron
  let kohm_high = {$high}.ron
  let kohm = kohm_low
  if kohm_middle > kohm
    let kohm = kohm_middle
  end
  if kohm_high > kohm
    let kohm = kohm_high
  end
  print kohm_low kohm_middle kohm_high kohm
else
  echo "ron: an operating point did not converge, no figure"
end
.endc
.end
