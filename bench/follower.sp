bamchanmux buffer as a follower over 0.05 to 0.75 V, static error against 0.4 V

.include cells/bamchanmux.spice

.param vselected=0.4

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 3 is selected and swept. The off channels sit at 0.4 V.
vsource0 source0 0 0.4
vsource1 source1 0 0.4
vsource2 source2 0 0.4
vsource3 source3 0 {vselected}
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

* DEVICE
* Normal operation: channel 3 on, SP, cal and eq low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss vss vdd vss vss vss vss
+ vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_core

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V, so the figures are printed only when it reads 1 V.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(out) v(in3) v(check)

* SWEEP
* Levels in this order: 0.05, 0.1, 0.4, 0.7, 0.75 V. The options follow each
* reset, which drops those set in this block.
set opplots = ( )
foreach level 0.05 0.1 0.4 0.7 0.75
  alterparam vselected=$level
  reset
  option reltol=1e-6 vntol=1e-9 abstol=1e-15
  op
  let follow = v(out) - v(in3)
  let valid = v(check) gt 0.999
  set opplots = ( $opplots $curplot )
end

let difference = vector(5) * 0
let invalid = 0
let run = 0
foreach opplot $opplots
  let invalid = invalid + 1 - {$opplot}.valid
  let difference_now = {$opplot}.follow
  let difference[run] = difference_now
  let run = run + 1
end

* FIGURES
* Signed errors at each level for the record, magnitudes for the rows.
if invalid < 0.5 and run > 4
  let error_005_uv = (difference[0] - difference[2]) * 1e6
  let error_010_uv = (difference[1] - difference[2]) * 1e6
  let error_070_uv = (difference[3] - difference[2]) * 1e6
  let error_075_uv = (difference[4] - difference[2]) * 1e6
  let error_uv = abs(error_005_uv)
  if abs(error_075_uv) gt error_uv
    let error_uv = abs(error_075_uv)
  end
  let static_uv = abs(error_010_uv)
  if abs(error_070_uv) gt static_uv
    let static_uv = abs(error_070_uv)
  end
  let offset_040_uv = difference[2] * 1e6
  print error_005_uv error_010_uv error_070_uv error_075_uv offset_040_uv
  print error_uv static_uv
else
  echo "follower: an operating point did not converge, no figure"
end
.endc
.end
