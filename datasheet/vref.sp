bamchanmux calibration against the level of vref, and the charge vref delivers

.include cells/bamchanmux.spice
.model bamchanmux_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bamchanmux_ctrl.vvp"]

* TIMING
* Reset is released at 3.2 us, the first channel closes on the 66th edge
* after it (68.5 us) and cal_done rises on the 69th (71.5 us). The buffer
* then follows channel 5 (0.4 V), channel 1 (0.1 V) and channel 2 (0.7 V)
* for 4 us each, sel moving half a cycle before the edge that takes it.
.param trelease=3.2u tsecond=76.5u tthird=80.5u tstop=84.5u
.csparam trelease={trelease}
.csparam tsecond={tsecond}
.csparam tthird={tthird}
.csparam tstop={tstop}
.param vrefin=0.4 rsource=10k

* SUPPLY AND REFERENCE
* vpin carries what the vref pin draws, its 10 pF included.
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 {vrefin}
rvref vref_source vref_bench 1k
cvref vref_bench 0 10p
vpin vref_bench vref 0

* CHANNEL SOURCES
vlow low_source 0 0.1
vmid mid_source 0 0.4
vhigh high_source 0 0.7
voth other_source 0 0.2
rin0 other_source in0 {rsource}
rin1 low_source in1 {rsource}
rin2 high_source in2 {rsource}
rin3 other_source in3 {rsource}
rin4 other_source in4 {rsource}
rin5 mid_source in5 {rsource}
rin6 other_source in6 {rsource}
rin7 other_source in7 {rsource}

* CONTROL
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
vsel0 sel0 0 pwl(0 {vdd} {tsecond-0.5u} {vdd} {tsecond-0.5u+2n} {vdd} {tthird-0.5u} {vdd} {tthird-0.5u+2n} 0)
vsel1 sel1 0 pwl(0 0 {tthird-0.5u} 0 {tthird-0.5u+2n} {vdd})
vsel2 sel2 0 pwl(0 {vdd} {tsecond-0.5u} {vdd} {tsecond-0.5u+2n} 0)
ven en 0 {vdd}

xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out clk rst_n sel0 sel1 sel2 en done
+ bamchanmux

* sampler
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
save v(out) v(xdut.xcore.mx) v(done) i(vpin)
* steps of up to 25 ns, read on the 10 ns grid of linearize
tran 10n {$&tstop} 0 25n

* CHARGE INTO VREF
* Integrated on the simulator's own steps, so that the short pulses at the
* switch edges count in full, then written on the grid.
let charge = integ(i(vpin))
linearize v(out) v(xdut.xcore.mx) v(done) charge
wrdata vref.txt charge v(done)
echo "vreftrace vref.txt $&trelease"

* OFFSET AT 0.4 V
let error = v(out) - v(xdut.xcore.mx)
let tdone = vecmin(time + (v(done) lt 0.8))
let window = (time ge tdone + 3e-6) * (time le tdone + 5e-6)
let offset_after = mean(error * window) / mean(window)

* SETTLED ERROR AT EACH LEVEL
* As in the scan, the mean of 200 ns that end 50 ns before each dwell ends
let window = (time ge tsecond - 250e-9) * (time le tsecond - 50e-9)
let error_mid = mean(v(out) * window) / mean(window) - 0.4
let window = (time ge tthird - 250e-9) * (time le tthird - 50e-9)
let error_low = mean(v(out) * window) / mean(window) - 0.1
let window = (time ge tstop - 250e-9) * (time le tstop - 50e-9)
let error_high = mean(v(out) * window) / mean(window) - 0.7

let done_us = (tdone - trelease) * 1e6
let offset_mv = abs(offset_after) * 1e3
let error_mid_uv = error_mid * 1e6
let error_low_uv = error_low * 1e6
let error_high_uv = error_high * 1e6
let error_mv = abs(error_mid) * 1e3
if abs(error_low) * 1e3 > error_mv
  let error_mv = abs(error_low) * 1e3
end
if abs(error_high) * 1e3 > error_mv
  let error_mv = abs(error_high) * 1e3
end
print done_us offset_mv error_mv
print error_mid_uv error_low_uv error_high_uv
.endc
.end
