bamchanmux input capacitance of an off pin, a selected pin and mx

.include datasheet/core.spice

* Each run drives one node from an ideal source with unit AC and reads the
* current it delivers. probe 0 is off channel 0 while channel 3 follows
* 0.4 V on 10 kohm, probe 1 is the selected channel 3 itself, and probe 2
* is mx with every channel off. The driven node sits at level.
.param probe=0 level=0.4

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vsource0 source0 0 dc {probe == 0 ? level : 0.4} ac {probe == 0 ? 1 : 0}
vsource1 source1 0 0.4
vsource2 source2 0 0.4
vsource3 source3 0 dc {probe == 1 ? level : 0.4} ac {probe == 1 ? 1 : 0}
vsource4 source4 0 0.4
vsource5 source5 0 0.4
vsource6 source6 0 0.4
vsource7 source7 0 0.4
rin0 source0 in0 {probe == 0 ? 1m : 10k}
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 {probe == 1 ? 1m : 10k}
rin4 source4 in4 10k
rin5 source5 in5 10k
rin6 source6 in6 10k
rin7 source7 in7 10k

* MX DRIVE
* Open in probes 0 and 1: 1e18 ohm to the level carries less than an aA.
vmx mx_source 0 dc {level} ac {probe == 2 ? 1 : 0}
rmx mx_source mx {probe == 2 ? 1m : 1e18}

* DEVICE
* Follower operation: SP, cal, eq and bypass low, trim code 32, channel 3
* on except in probe 2.
von3 d_on3 0 {probe == 2 ? 0 : vdd}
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

* PROBES AND LEVELS
* The capacitance is the imaginary part of the current that the source
* delivers over 2 pi f, written against frequency with one line each.
set acplots = ( )
foreach probe 0 1 2
  foreach level 0.1 0.4 0.7
    alterparam probe=$probe
    alterparam level=$level
    reset
    op
    let valid = v(check) gt 0.999
    set opplot = $curplot
    ac dec 10 1k 100meg
    if $probe eq 0
      let current = -i(vsource0)
    end
    if $probe eq 1
      let current = -i(vsource3)
    end
    if $probe eq 2
      let current = -i(vmx)
    end
    let cap_ff = imag(current) / (2 * pi * real(frequency)) * 1e15
    wrdata cap_{$probe}_{$level}.txt cap_ff
    let valid = {$opplot}.valid
    echo "pincap $probe $level $&valid cap_{$probe}_{$level}.txt"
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
