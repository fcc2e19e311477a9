bamchanmux buffer as a follower over 0.05 to 0.75 V, static error and trim at codes 0, 32 and 63

.include cells/bamchanmux.spice

.csparam supply={vdd}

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
vsource3 source3 0 0.4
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

* TRIM CODE
* Held as the logic's output cells would hold it, and set by the control
* block with alter.
vt0 d_t0 0 0
vt1 d_t1 0 0
vt2 d_t2 0 0
vt3 d_t3 0 0
vt4 d_t4 0 0
vt5 d_t5 0 {vdd}

* DEVICE
* Normal operation: channel 3 on, SP, cal, eq and bypass low.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss vss vdd vss vss vss vss
+ vss vss vss vss
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5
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
* Code 32 at 0.05, 0.1, 0.4, 0.7 and 0.75 V, then codes 0 and 63 at 0.1,
* 0.4 and 0.7 V, set with alter, so the circuit is read in once. At ss,
* 105 C and 1.62 V Newton did not settle to 1 nV and 1 fA at 0.05, 0.1 and
* 0.75 V and fell back to a transient operating point, so the tolerances are
* 10 nV and 0.1 pA with 500 iterations. At the CI corners both settings give
* the same figures.
option reltol=1e-6 vntol=1e-8 abstol=1e-13 itl1=500
set codes = ( 32 32 32 32 32 0 0 0 63 63 63 )
set levels = ( 0.05 0.1 0.4 0.7 0.75 0.1 0.4 0.7 0.1 0.4 0.7 )
set opplots = ( )
foreach point 1 2 3 4 5 6 7 8 9 10 11
  let rest = $codes[$point]
  foreach bit 0 1 2 3 4 5
    let half = floor(rest / 2)
    let level = supply * (rest - 2 * half)
    alter vt$bit dc=$&level
    let rest = half
  end
  alter vsource3 dc=$levels[$point]
  op
  let follow = v(out) - v(in3)
  let valid = v(check) gt 0.999
  set opplots = ( $opplots $curplot )
end

let difference = vector(11) * 0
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
if invalid < 0.5 and run > 10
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

* Trim window at 0.4 V: the offsets at codes 0 and 63 must lie on either
* side of zero, and the nearer one to zero sets the window.
  let code0_mv = difference[6] * 1e3
  let code63_mv = difference[9] * 1e3
  let high_mv = code0_mv
  let low_mv = code63_mv
  if code63_mv gt code0_mv
    let high_mv = code63_mv
    let low_mv = code0_mv
  end
  let window_mv = high_mv
  if -low_mv lt window_mv
    let window_mv = -low_mv
  end
  print code0_mv code63_mv window_mv

* Trim tracking: the shift of each half of the code range at 0.1 and
* 0.7 V against its shift at 0.4 V. A pair offset of 2.9 mV (three sigma)
* trimmed at 0.4 V leaves that ratio's error at the range ends.
  let down_010 = difference[1] - difference[5]
  let down_040 = difference[2] - difference[6]
  let down_070 = difference[3] - difference[7]
  let up_010 = difference[8] - difference[1]
  let up_040 = difference[9] - difference[2]
  let up_070 = difference[10] - difference[3]
  let track_down_010_uv = 2900 * (down_010 / down_040 - 1)
  let track_down_070_uv = 2900 * (down_070 / down_040 - 1)
  let track_up_010_uv = 2900 * (up_010 / up_040 - 1)
  let track_up_070_uv = 2900 * (up_070 / up_040 - 1)
  print track_down_010_uv track_down_070_uv track_up_010_uv track_up_070_uv
  let track_uv = abs(track_down_010_uv)
  if abs(track_down_070_uv) gt track_uv
    let track_uv = abs(track_down_070_uv)
  end
  if abs(track_up_010_uv) gt track_uv
    let track_uv = abs(track_up_010_uv)
  end
  if abs(track_up_070_uv) gt track_uv
    let track_uv = abs(track_up_070_uv)
  end
  print track_uv
else
  echo "follower: an operating point did not converge, no figure"
end
.endc
.end
