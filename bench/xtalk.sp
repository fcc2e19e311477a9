bamchanmux crosstalk from an off channel at 10 MHz

.include cells/bamchanmux.spice

* Channel 3 is selected. The control block makes each off channel in turn
* the aggressor, driven from 50 ohm with unit AC, with alter, so the circuit
* is read in once. The others sit at 0.4 V on 10 kohm.

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vsource0 source0 0 dc 0.4 ac 0
vsource1 source1 0 dc 0.4 ac 0
vsource2 source2 0 dc 0.4 ac 0
vsource3 source3 0 dc 0.1 ac 0
vsource4 source4 0 dc 0.4 ac 0
vsource5 source5 0 dc 0.4 ac 0
vsource6 source6 0 dc 0.4 ac 0
vsource7 source7 0 dc 0.4 ac 0
rin0 source0 in0 10k
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 10k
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
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V. Each AC run is preceded by the same operating point on its own,
* so that the check can be read.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(out) v(check)

* SELECTED LEVELS AND AGGRESSORS
set acplots = ( )
foreach level 0.1 0.4 0.7
  alter vsource3 dc=$level
  foreach index 0 1 2 4 5 6 7
    alter vsource$index ac=1
    alter rin$index 50
    op
    let valid = v(check) gt 0.999
    set opplot = $curplot
    ac lin 1 10meg 10meg
    let gain_db = db(v(out))
    let valid = {$opplot}.valid
    set acplots = ( $acplots $curplot )
    alter vsource$index ac=0
    alter rin$index 10k
  end
end

* WORST CASE
* Runs come in groups of seven aggressors for each selected level.
let worst = -1000
let worst_level = vector(3) * 0 - 1000
let invalid = 0
let run = 0
foreach acplot $acplots
  let level_index = floor(run / 7)
  let invalid = invalid + 1 - {$acplot}.valid
  let gain_now = {$acplot}.gain_db
  if gain_now > worst
    let worst = gain_now
  end
  if gain_now > worst_level[level_index]
    let worst_level[level_index] = gain_now
  end
  let run = run + 1
end

if invalid < 0.5 and run > 20
  let db_low = worst_level[0]
  let db_mid = worst_level[1]
  let db_high = worst_level[2]
  let db = worst
  print db_low db_mid db_high db
else
  echo "xtalk: an operating point did not converge, no figure"
end
.endc
.end
