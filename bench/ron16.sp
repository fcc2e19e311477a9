tarray16 series resistance from a selected input to mx, one channel of each class

* The first channel of each class (0 stiff, 4 standard, 12 high) is selected
* in turn. The selected input is held at the level and mx 10 mV below it, so
* the current through S1 and S2 gives their series resistance. Every other
* input sits at 0.4 V behind 10 kohm.
.param level=0.1 selected=0

* SUPPLY AND SELECTS
* on[k] comes from a register of the logic, so it is tied to a rail.
vsupply vdd 0 {vdd}
vss vss 0 0
von0 on0 0 {vdd * (selected == 0)}
von4 on4 0 {vdd * (selected == 4)}
von12 on12 0 {vdd * (selected == 12)}

* CHANNEL SOURCES
* A channel under test is driven straight from its level while selected. The
* 1 mohm in its path then drops about 1 nV.
vprobe mx probe 0
vmx probe 0 {level - 0.01}
voff off 0 0.4
vsource0 source0 0 {(selected == 0) * level + (selected != 0) * 0.4}
vsource4 source4 0 {(selected == 4) * level + (selected != 4) * 0.4}
vsource12 source12 0 {(selected == 12) * level + (selected != 12) * 0.4}
rin0 source0 in0 {(selected == 0) * 1m + (selected != 0) * 10k}
rin4 source4 in4 {(selected == 4) * 1m + (selected != 4) * 10k}
rin12 source12 in12 {(selected == 12) * 1m + (selected != 12) * 10k}
rin1 off in1 10k
rin2 off in2 10k
rin3 off in3 10k
rin5 off in5 10k
rin6 off in6 10k
rin7 off in7 10k
rin8 off in8 10k
rin9 off in9 10k
rin10 off in10 10k
rin11 off in11 10k
rin13 off in13 10k
rin14 off in14 10k
rin15 off in15 10k

* DEVICE
xdut vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ on0 vss vss vss on4 vss vss vss vss vss vss vss on12 vss vss vss tarray16

* OPERATING POINT CHECK
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V, so the figures are printed only when it reads 1 V.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save i(vprobe) v(check)

* EACH CLASS AT THREE LEVELS
* Each operating point opens its own plot, so the worst values are kept in
* the const plot.
let converged = 1
let kohm = 0
foreach channel 0 4 12
  let worst = 0
  foreach level 0.1 0.4 0.7
    alterparam selected = $channel
    alterparam level = $level
    reset
    op
    let ron = 0.01 / i(vprobe) / 1000
    let valid = v(check) gt 0.999
    set run = $curplot
    setplot const
    let worst = max(worst, {$run}.ron)
    let converged = min(converged, {$run}.valid)
  end
  let kohm_$channel = worst
  let kohm = max(kohm, worst)
end

* FIGURES
if converged > 0.5
  print kohm_0 kohm_4 kohm_12 kohm
else
  echo "ron16: an operating point did not converge, no figure"
end
.endc
.end
