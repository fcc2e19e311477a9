bamchanmux16 leakage, output shift between a stiff and its own class's source on one channel of each class

.include cells/bamchanmux16.spice

* The control block selects channel 1, 6 or 13 in turn and sets the levels
* and the selected channel's source with alter, so the circuit is read in
* once. The fifteen off channels sit behind their own class's resistance.
.csparam supply={vdd}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vsource0 source0 0 0.7
vsource1 source1 0 0.7
vsource2 source2 0 0.7
vsource3 source3 0 0.7
vsource4 source4 0 0.7
vsource5 source5 0 0.7
vsource6 source6 0 0.7
vsource7 source7 0 0.7
vsource8 source8 0 0.7
vsource9 source9 0 0.7
vsource10 source10 0 0.7
vsource11 source11 0 0.7
vsource12 source12 0 0.7
vsource13 source13 0 0.7
vsource14 source14 0 0.7
vsource15 source15 0 0.7
rin0 source0 in0 1k
rin1 source1 in1 1k
rin2 source2 in2 1k
rin3 source3 in3 1k
rin4 source4 in4 10k
rin5 source5 in5 10k
rin6 source6 in6 10k
rin7 source7 in7 10k
rin8 source8 in8 10k
rin9 source9 in9 10k
rin10 source10 in10 10k
rin11 source11 in11 10k
rin12 source12 in12 100k
rin13 source13 in13 100k
rin14 source14 in14 100k
rin15 source15 in15 100k

* CHANNEL REGISTER
von0 d_on0 0 0
von1 d_on1 0 0
von2 d_on2 0 0
von3 d_on3 0 0
von4 d_on4 0 0
von5 d_on5 0 0
von6 d_on6 0 0
von7 d_on7 0 0
von8 d_on8 0 0
von9 d_on9 0 0
von10 d_on10 0 0
von11 d_on11 0 0
von12 d_on12 0 0
von13 d_on13 0 0
von14 d_on14 0 0
von15 d_on15 0 0

* DEVICE
* Normal operation: SP, cal, eq and bypass low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux16_core

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* When Newton, gmin and source stepping all fail, ngspice quietly takes the
* end of a short transient as the operating point. This RC would then still
* sit near 0 V, so the figure is printed only when it reads 1 V.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(out) v(check)

* TOLERANCES
* gmin is 1e-15 S, because the default 1e-12 S across each junction adds as
* much current as the leakage. At ss, 105 C and 1.62 V one operating point or
* another falls through to a transient, which the check RC rejects, so a
* failed point is solved again at 1e-14 S with more Newton iterations.
set leak_options = ( reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15 itl1=500 )
set retry_options = ( reltol=1e-6 vntol=1e-9 abstol=1e-14 gmin=1e-14 itl1=1000 )
option $leak_options

* EACH CLASS, EACH END OF THE RANGE, STIFF AND OWN SOURCE
* The operating points come in pairs, stiff then own source, in the order
* stiff low, stiff high, standard low, standard high, high low, high high.
set opplots = ( )
foreach channel 1 6 13
  set source = 1k
  if $channel = 6
    set source = 10k
  end
  if $channel = 13
    set source = 100k
  end
  alter von$channel dc=$&supply
  foreach level 0.1 0.7
    set other = 0.7
    if $level > 0.4
      set other = 0.1
    end
    foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vsource$index dc=$other
    end
    alter vsource$channel dc=$level
    foreach resistance 1m $source
      alter rin$channel $resistance
      op
      if v(check) < 0.999
        option $retry_options
        op
        option $leak_options
      end
      let vout = v(out)
      let valid = v(check) gt 0.999
      set opplots = ( $opplots $curplot )
    end
  end
  alter von$channel dc=0
end

* SHIFTS
let shifts = vector(6)
let invalid = 0
let count = 0
foreach plot $opplots
  let invalid = invalid + 1 - {$plot}.valid
  if count - 2 * floor(count / 2) < 0.5
    let vstiff = {$plot}.vout
  else
    let shifts[floor(count / 2)] = abs({$plot}.vout - vstiff) * 1e6
  end
  let count = count + 1
end

* FIGURES
if invalid < 0.5 and count > 11.5
  let stiff_uv = shifts[0]
  if shifts[1] > stiff_uv
    let stiff_uv = shifts[1]
  end
  let standard_uv = shifts[2]
  if shifts[3] > standard_uv
    let standard_uv = shifts[3]
  end
  let high_uv = shifts[4]
  if shifts[5] > high_uv
    let high_uv = shifts[5]
  end
  let shift_uv = stiff_uv
  if standard_uv > shift_uv
    let shift_uv = standard_uv
  end
  if high_uv > shift_uv
    let shift_uv = high_uv
  end
  print stiff_uv standard_uv high_uv shift_uv
else
  echo "leak16: an operating point did not converge, no figure"
end
.endc
.end
