bamchanmux leakage shift against the selected source resistance

.include cells/bamchanmux.spice

.param vselected=0.1 vother=0.7 rselected=1m leak_gmin=1e-15
.csparam leak_gmin={leak_gmin}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 3 is selected and its source resistance is stepped with alter. The
* off channels keep their 10 kohm.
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
* A transient fallback in place of a failed operating point leaves this RC
* near 0 V, so every point carries the check.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(out) v(check)

* TOLERANCES
* A reset drops every option set in this block, so they are set again after
* each reset. alter keeps them.
set leak_options = ( reltol=1e-6 vntol=1e-9 abstol=1e-15 )
echo "leakgmin $&leak_gmin"

* SWEEPS
* Each end starts from the stiff source. Each line gives the selected level,
* the source resistance, the shift from the stiff source and the check. An end
* stops once its shift passes 10 mV, far beyond the crossing of half an LSB,
* because larger sources pull the input to where the operating point fails.
set leakplots = ( )
foreach vselected 0.1 0.7
  alterparam vselected=$vselected
  if $vselected lt 0.4
    alterparam vother=0.7
  else
    alterparam vother=0.1
  end
  reset
  option $leak_options
  option gmin=$&leak_gmin
  alter rin3 = 1m
  op
  let vout = v(out)
  set stiffplot = $curplot
  foreach resistance 10k 100k 1meg 10meg 100meg 1g 10g 100g
    alter rin3 = $resistance
    op
    let shift_uv = (v(out) - {$stiffplot}.vout) * 1e6
    let valid = (v(check) gt 0.999) * ({$stiffplot}.v(check) gt 0.999)
    echo "leakpoint $vselected $resistance $&shift_uv $&valid"
    set leakplots = ( $leakplots $curplot )
    let far = abs(shift_uv) gt 1e4
    if far
      break
    end
  end
end

* COUNTS
let points = 0
let invalid = 0
foreach leakplot $leakplots
  let points = points + 1
  let invalid = invalid + 1 - {$leakplot}.valid
end
print points invalid
.endc
.end
