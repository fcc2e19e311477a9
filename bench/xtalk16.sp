bamchanmux16 crosstalk from an off stiff channel into a selected high channel, 1 kHz to 100 MHz

.include cells/bamchanmux16.spice

* Channel 13 (high) is selected. The control block makes each stiff channel
* in turn the aggressor, driven from 50 ohm with unit AC, with alter, so the
* circuit is read in once. The others sit at 0.4 V on their own class's
* source.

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
vsource3 source3 0 dc 0.4 ac 0
vsource4 source4 0 dc 0.4 ac 0
vsource5 source5 0 dc 0.4 ac 0
vsource6 source6 0 dc 0.4 ac 0
vsource7 source7 0 dc 0.4 ac 0
vsource8 source8 0 dc 0.4 ac 0
vsource9 source9 0 dc 0.4 ac 0
vsource10 source10 0 dc 0.4 ac 0
vsource11 source11 0 dc 0.4 ac 0
vsource12 source12 0 dc 0.4 ac 0
vsource13 source13 0 dc 0.1 ac 0
vsource14 source14 0 dc 0.4 ac 0
vsource15 source15 0 dc 0.4 ac 0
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
* pad, ESD and route of the high class
cin12 in12 0 1p
cin13 in13 0 1p
cin14 in14 0 1p
cin15 in15 0 1p

* DEVICE
* Normal operation: channel 13 on, SP, cal, eq and bypass low, trim code 32.
xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux16_core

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
* The worst case is the peak of the sweep: below a few MHz the buffer still
* passes what reaches mx, above it the coupling grows.
set acplots = ( )
foreach level 0.1 0.4 0.7
  alter vsource13 dc=$level
  foreach index 0 1 2 3
    alter vsource$index ac=1
    alter rin$index 50
    op
    let valid = v(check) gt 0.999
    set opplot = $curplot
    ac dec 10 1k 100meg
    let mag_db = db(v(out))
    let gain_db = vecmax(mag_db)
    let peak_hz = vecmax(real(frequency) * (mag_db ge gain_db))
    let valid = {$opplot}.valid
    set acplots = ( $acplots $curplot )
    alter vsource$index ac=0
    alter rin$index 1k
  end
end

* WORST CASE
let worst = -1000
let worst_hz = 0
let invalid = 0
let runs = 0
foreach acplot $acplots
  let invalid = invalid + 1 - {$acplot}.valid
  let gain_now = {$acplot}.gain_db
  let hz_now = {$acplot}.peak_hz
  if gain_now > worst
    let worst = gain_now
    let worst_hz = hz_now
  end
  let runs = runs + 1
end

if invalid < 0.5 and runs > 11.5
  let db = worst
  let peak_mhz = worst_hz / 1e6
  print db peak_mhz
else
  echo "xtalk16: an operating point did not converge, no figure"
end
.endc
.end
