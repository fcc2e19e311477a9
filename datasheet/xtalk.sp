bamchanmux crosstalk from an off channel against frequency

.include datasheet/core.spice

* Channel 3 is selected. The aggressor is the off channel whose index is
* given, driven from 50 ohm with unit AC. The others sit at 0.4 V on 10 kohm.
.param vselected=0.1 aggressor=0

* The array's vss and substrate reach the ideal ground through rsubstrate,
* which stands for the resistance of the local substrate and its ties.
.param rsubstrate=1m
rsub vsub vss {rsubstrate}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vsource0 source0 0 dc 0.4 ac {aggressor == 0 ? 1 : 0}
vsource1 source1 0 dc 0.4 ac {aggressor == 1 ? 1 : 0}
vsource2 source2 0 dc 0.4 ac {aggressor == 2 ? 1 : 0}
vsource3 source3 0 dc {vselected} ac 0
vsource4 source4 0 dc 0.4 ac {aggressor == 4 ? 1 : 0}
vsource5 source5 0 dc 0.4 ac {aggressor == 5 ? 1 : 0}
vsource6 source6 0 dc 0.4 ac {aggressor == 6 ? 1 : 0}
vsource7 source7 0 dc 0.4 ac {aggressor == 7 ? 1 : 0}
rin0 source0 in0 {aggressor == 0 ? 50 : 10k}
rin1 source1 in1 {aggressor == 1 ? 50 : 10k}
rin2 source2 in2 {aggressor == 2 ? 50 : 10k}
rin3 source3 in3 10k
rin4 source4 in4 {aggressor == 4 ? 50 : 10k}
rin5 source5 in5 {aggressor == 5 ? 50 : 10k}
rin6 source6 in6 {aggressor == 6 ? 50 : 10k}
rin7 source7 in7 {aggressor == 7 ? 50 : 10k}

* DEVICE
* Normal operation: channel 3 on, SP, cal, eq and bypass low, trim code 32.
xdut vdd vss vsub in0 in1 in2 in3 in4 in5 in6 in7 vref out mx
+ vss vss vss vdd vss vss vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_split

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* A transient fallback in place of a failed operating point would leave this
* RC near 0 V, so each AC run follows its own operating point.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
set wr_singlescale
save v(out) v(check)

* SELECTED LEVELS AND AGGRESSORS
* Each run writes its gain in dB against frequency to its own file, and a
* line with the level, the aggressor, the check and the file.
set acplots = ( )
foreach level 0.1 0.4 0.7
  alterparam vselected=$level
  foreach index 0 1 2 4 5 6 7
    alterparam aggressor=$index
    reset
    op
    let valid = v(check) gt 0.999
    set opplot = $curplot
    ac dec 10 1k 100meg
    let gain_db = db(v(out))
    wrdata xtalk_{$level}_{$index}.txt gain_db
    let valid = {$opplot}.valid
    echo "xtalkcurve $level $index $&valid xtalk_{$level}_{$index}.txt"
    set acplots = ( $acplots $curplot )
  end
end

* COUNTS
let curves = 0
let invalid = 0
foreach acplot $acplots
  let curves = curves + 1
  let invalid = invalid + 1 - {$acplot}.valid
end
print curves invalid
.endc
.end
