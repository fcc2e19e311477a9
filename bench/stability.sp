bamchanmux buffer loop gain into 2 pF, loop broken at SF

* The core is built here block by block, as in the top, so that a series
* source can sit between SF and the inverting input.

.param vin=0.4 rsource=10k
.csparam vin={vin}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 5 is selected; the others sit at mid-range.
vsel sel_source 0 {vin}
voth other_source 0 0.4
rin0 other_source in0 10k
rin1 other_source in1 10k
rin2 other_source in2 10k
rin3 other_source in3 10k
rin4 other_source in4 10k
rin5 sel_source in5 {rsource}
rin6 other_source in6 10k
rin7 other_source in7 10k

* CORE, NORMAL OPERATION, TRIM CODE 32
xarray vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7 vss vss vss vss vss vdd vss vss tarray
xbias vdd vss ibop ibdac bias
xbuffer vdd vss mx inn out fp fn ibop vss vss vref vss opamp
xtrim vdd vss ibdac fp fn vss vss vss vss vss vdd vss trimdac
xswitch vdd vss mx inn_sf out vref vss vss calsw
xcmp out vss vss vss vdd vdd cmp sky130_fd_sc_hd__nand2_1
cwout out vss 20f
cwinn inn vss 10f

* LOOP BREAK
* Voltage injection between SF and the gate: SF drives it from about a
* kilohm into a high-impedance gate, so the loop gain is -v(inn_sf)/v(inn).
* Far above the crossing the gate's capacitance loads SF and the reading
* rises again, so the margin is taken at the first unity crossing.
vinject inn inn_sf dc 0 ac 1

* sampler
cload out vss 2p

* OPERATING POINT CHECK
* A failed operating point falls back to a short transient without an
* error. This RC then still sits near 0 V, so no figure is printed. Each AC
* run follows its own operating point, so that the check can be read.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save inn inn_sf v(check)
let worst = 180
let invalid = 0
foreach level 0.1 0.4 0.7
  foreach source 10k 1m
    alter vsel dc=$level
    alter rin5 $source
    op
    let invalid = invalid + (v(check) lt 0.999)
    ac dec 40 10k 1g
    let loop = -v(inn_sf) / v(inn)
    let f = real(frequency)
    let below = abs(loop) lt 1
    let crossing = vecmin(f + 1e12 * (1 - below))
    let pick = f eq crossing
    let phase_deg = cph(loop) * 180 / pi
    let margin = 180 + vecmax(phase_deg * pick - 1e9 * (1 - pick))
    echo "level $level V, source $source"
    print crossing margin
    if margin lt worst
      let worst = margin
    end
  end
end
if invalid lt 0.5
  let pm_deg = worst
  print pm_deg
else
  echo "stability: an operating point did not converge, no figure"
end
.endc
.end
