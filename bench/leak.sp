bamchanmux leakage, output shift between a stiff and a 10 kohm selected source

.include cells/bamchanmux.spice

.param vselected=0.1 vother=0.7 rselected=10k

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 3 is selected. The off channels keep their 10 kohm in every case.
vsource0 source0 0 {vother}
vsource1 source1 0 {vother}
vsource2 source2 0 {vother}
vsource3 source3 0 {vselected}
vsource4 source4 0 {vother}
vsource5 source5 0 {vother}
vsource6 source6 0 {vother}
vsource7 source7 0 {vother}
rin0 source0 in0 10k
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 {rselected}
rin4 source4 in4 10k
rin5 source5 in5 10k
rin6 source6 in6 10k
rin7 source7 in7 10k

* DEVICE
* Normal operation: channel 3 on, SP, cal, eq and bypass low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss vss vdd vss vss vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_core

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* When Newton, gmin and source stepping all fail, ngspice quietly takes the
* end of a 10 us transient as the operating point. This RC would then still
* sit near 0 V, so the figure is printed only when it reads 1 V.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(out) v(check)

* TOLERANCES
* A reset re-reads the deck and drops every option set in this block, so the
* options are set again after each reset. The default gmin of 1e-12 S across
* each junction adds 15 to 25 pA to the selected channel, as much as the
* leakage itself below 85 C. Newton gets 500 iterations, because at ss,
* 105 C and 1.62 V the default 100 fell through gmin and source stepping to
* a transient operating point.
set leak_options = ( reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15 itl1=500 )

* SELECTED CHANNEL LOW, OTHERS HIGH
alterparam vselected=0.1
alterparam vother=0.7
alterparam rselected=1m
reset
option $leak_options
op
let vout = v(out)
let valid = v(check) gt 0.999
set low_stiff = $curplot

alterparam rselected=10k
reset
option $leak_options
op
let vout = v(out)
let valid = v(check) gt 0.999
set low_source = $curplot

* SELECTED CHANNEL HIGH, OTHERS LOW
alterparam vselected=0.7
alterparam vother=0.1
alterparam rselected=1m
reset
option $leak_options
op
let vout = v(out)
let valid = v(check) gt 0.999
set high_stiff = $curplot

alterparam rselected=10k
reset
option $leak_options
op
let vout = v(out)
let valid = v(check) gt 0.999
set high_source = $curplot

* FIGURES
let converged = {$low_stiff}.valid * {$low_source}.valid * {$high_stiff}.valid * {$high_source}.valid
if converged > 0.5
  let shift_low_uv = abs({$low_source}.vout - {$low_stiff}.vout) * 1e6
  let shift_high_uv = abs({$high_source}.vout - {$high_stiff}.vout) * 1e6
  let shift_uv = shift_low_uv
  if shift_high_uv > shift_low_uv
    let shift_uv = shift_high_uv
  end
  print shift_low_uv shift_high_uv shift_uv
else
  echo "leak: an operating point did not converge, no figure"
end
.endc
.end
