bamchanmux16 power-up, calibration and one dwell on each of sixteen channels

.include cells/bamchanmux16.spice
.model bamchanmux_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bamchanmux_ctrl16.vvp"]

* TIMING
* Edges fall at 0.5 us + k us. Reset is released at 3.2 us, so SP opens and
* channel 0 closes on the 66th edge after it, at 68.5 us. Each dwell is four
* cycles, and sel moves half a cycle before the edge that takes it.
.param trelease=3.2u tfirst=68.5u dwell=4u
.csparam trelease={trelease}
.csparam tfirst={tfirst}
.csparam dwell={dwell}

* LEVELS
* sel counts up from channel 0. Neighbours alternate between the low and the
* high half, and every change into and out of the high class is 0.6 V.
.param level0=0.1
.param level1=0.7
.param level2=0.15
.param level3=0.65
.param level4=0.2
.param level5=0.6
.param level6=0.25
.param level7=0.55
.param level8=0.3
.param level9=0.5
.param level10=0.35
.param level11=0.7
.param level12=0.1
.param level13=0.7
.param level14=0.1
.param level15=0.7
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}
.csparam level7={level7}
.csparam level8={level8}
.csparam level9={level9}
.csparam level10={level10}
.csparam level11={level11}
.csparam level12={level12}
.csparam level13={level13}
.csparam level14={level14}
.csparam level15={level15}

* SOURCES OF EACH CLASS
* The high class's 1 pF stands for its pad, ESD and route.
.param rstiff=1k rstandard=10k rhigh=100k chigh=1p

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
vlevel8 source8 0 {level8}
vlevel9 source9 0 {level9}
vlevel10 source10 0 {level10}
vlevel11 source11 0 {level11}
vlevel12 source12 0 {level12}
vlevel13 source13 0 {level13}
vlevel14 source14 0 {level14}
vlevel15 source15 0 {level15}
rin0 source0 in0 {rstiff}
rin1 source1 in1 {rstiff}
rin2 source2 in2 {rstiff}
rin3 source3 in3 {rstiff}
rin4 source4 in4 {rstandard}
rin5 source5 in5 {rstandard}
rin6 source6 in6 {rstandard}
rin7 source7 in7 {rstandard}
rin8 source8 in8 {rstandard}
rin9 source9 in9 {rstandard}
rin10 source10 in10 {rstandard}
rin11 source11 in11 {rstandard}
rin12 source12 in12 {rhigh}
rin13 source13 in13 {rhigh}
rin14 source14 in14 {rhigh}
rin15 source15 in15 {rhigh}
cin12 in12 0 {chigh}
cin13 in13 0 {chigh}
cin14 in14 0 {chigh}
cin15 in15 0 {chigh}

* CONTROL
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
vsel0 sel0 0 pulse(0 {vdd} {tfirst+dwell-0.5u} 2n 2n {dwell-2n} {2*dwell})
vsel1 sel1 0 pulse(0 {vdd} {tfirst+2*dwell-0.5u} 2n 2n {2*dwell-2n} {4*dwell})
vsel2 sel2 0 pulse(0 {vdd} {tfirst+4*dwell-0.5u} 2n 2n {4*dwell-2n} {8*dwell})
vsel3 sel3 0 pulse(0 {vdd} {tfirst+8*dwell-0.5u} 2n 2n {8*dwell-2n} {16*dwell})
ven en 0 {vdd}

xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vref out
+ clk rst_n sel0 sel1 sel2 sel3 en done bamchanmux16

* sampler
cload out 0 2p

.control
set num_threads=1
save v(out) i(vsupply) v(done)
* steps of up to 100 ns, read on the 10 ns grid of linearize
tran 10n 132.5u 0 100n
linearize v(out) i(vsupply) v(done)

let levels = vector(16)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let levels[5] = level5
let levels[6] = level6
let levels[7] = level7
let levels[8] = level8
let levels[9] = level9
let levels[10] = level10
let levels[11] = level11
let levels[12] = level12
let levels[13] = level13
let levels[14] = level14
let levels[15] = level15

* settled error at the end of each dwell
let worst = 0
let channel = 0
while channel < 16
  let tend = tfirst + dwell * (channel + 1) - 50e-9
  let window = (time ge tend - 200e-9) * (time le tend)
  let settled = mean(v(out) * window) / mean(window)
  let error = abs(settled - levels[channel])
  if error > worst
    let worst = error
  end
  let channel = channel + 1
end

* supply current over the dwells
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
