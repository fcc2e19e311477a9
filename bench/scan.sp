bamchanmux power-up, calibration and scan of eight channels

.include cells/bamchanmux.spice
.model bamchanmux_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bamchanmux_ctrl.vvp"]

* TIMING
* Edges fall at 0.5 us + k us. Reset is released at 3.2 us, so SP opens and
* the first channel closes on the 66th edge after it, at 68.5 us. Each dwell
* is four cycles, and sel moves half a cycle before the edge that takes it.
.param trelease=3.2u tfirst=68.5u dwell=4u
.csparam trelease={trelease}
.csparam tfirst={tfirst}
.csparam dwell={dwell}

* LEVELS
* The scan runs channels 1, 2, ... 7, 0 twice. Neighbours in that order sit
* far apart, so the dwells step by 0.6, 0.51, 0.43 V and so on.
.param step={0.6/7}
.param level1=0.1 level2=0.7 level3={0.1+step} level4={0.7-step}
.param level5={0.1+2*step} level6={0.7-2*step} level7={0.1+3*step} level0={0.7-3*step}
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}
.csparam level7={level7}
.param rsource=10k

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
vlevel0 source0 0 {level0}
vlevel1 source1 0 {level1}
vlevel2 source2 0 {level2}
vlevel3 source3 0 {level3}
vlevel4 source4 0 {level4}
vlevel5 source5 0 {level5}
vlevel6 source6 0 {level6}
vlevel7 source7 0 {level7}
rin0 source0 in0 {rsource}
rin1 source1 in1 {rsource}
rin2 source2 in2 {rsource}
rin3 source3 in3 {rsource}
rin4 source4 in4 {rsource}
rin5 source5 in5 {rsource}
rin6 source6 in6 {rsource}
rin7 source7 in7 {rsource}

* CONTROL
* sel counts up from channel 1, held there from reset.
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
vsel0 sel0 0 pulse({vdd} 0 {tfirst+dwell-0.5u} 2n 2n {dwell-2n} {2*dwell})
vsel1 sel1 0 pulse(0 {vdd} {tfirst+dwell-0.5u} 2n 2n {2*dwell-2n} {4*dwell})
vsel2 sel2 0 pulse(0 {vdd} {tfirst+3*dwell-0.5u} 2n 2n {4*dwell-2n} {8*dwell})
ven en 0 {vdd}

xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out clk rst_n sel0 sel1 sel2 en done
+ bamchanmux

* sampler
cload out 0 2p

.control
set num_threads=1
save v(out) i(vsupply) v(done)
* steps of up to 100 ns, read on the 10 ns grid of linearize
tran 10n 132.5u 0 100n
linearize v(out) i(vsupply) v(done)

let levels = vector(8)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let levels[5] = level5
let levels[6] = level6
let levels[7] = level7

* settled error at the end of each dwell, the first one included
let worst = 0
let dwell_index = 0
while dwell_index < 16
  let channel = dwell_index + 1 - 8 * floor((dwell_index + 1) / 8)
  let tend = tfirst + dwell * (dwell_index + 1) - 50e-9
  let window = (time ge tend - 200e-9) * (time le tend)
  let settled = mean(v(out) * window) / mean(window)
  let error = abs(settled - levels[channel])
  if error > worst
    let worst = error
  end
  let dwell_index = dwell_index + 1
end

* supply current over the scan
let window = (time ge tfirst) * (time le tfirst + 16 * dwell)
let idd = -mean(i(vsupply) * window) / mean(window)

* cal_done must be up before the first dwell ends
let tdone = vecmin(time + (v(done) lt 0.8))
if tdone > tfirst + dwell
  let worst = 1
end

let error_mv = worst * 1e3
let idd_ua = idd * 1e6
print error_mv idd_ua
.endc
.end
