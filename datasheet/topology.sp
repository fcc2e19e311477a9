bamchanmux leakage of the T channel beside a single series switch against temperature

* Both arrays are read with a stiff selected source, so the current in that
* source is every leakage current that lands on it. The shift on a source of
* resistance R is that current times R.

.param vselected=0.1 vother=0.7 leak_gmin=1e-15
.csparam leak_gmin={leak_gmin}

* SINGLE SERIES SWITCH ARRAY
* The same transmission gate as S1 of tarray, one a channel, no shunt.
.subckt single_array vdd vss mx in0 in1 in2 in3 in4 in5 in6 in7
xs0n in0 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0p in0 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n in1 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1p in1 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n in2 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2p in2 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n in3 vdd mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3p in3 vss mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n in4 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs4p in4 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5n in5 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs5p in5 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n in6 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs6p in6 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n in7 vss mx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs7p in7 vdd mx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends single_array

* SUPPLY
vsupply vdd 0 {vdd}
vss vss 0 0

* T CHANNEL ARRAY
* Channel 3 selected through the array's own drivers.
vtsel tsource3 0 {vselected}
vtoth tother 0 {vother}
rt0 tother tin0 10k
rt1 tother tin1 10k
rt2 tother tin2 10k
rt4 tother tin4 10k
rt5 tother tin5 10k
rt6 tother tin6 10k
rt7 tother tin7 10k
xtee vdd vss tmx tin0 tin1 tin2 tsource3 tin4 tin5 tin6 tin7
+ vss vss vss vdd vss vss vss vss tarray

* SINGLE SWITCH ARRAY
vssel ssource3 0 {vselected}
vsoth sother 0 {vother}
rs0 sother sin0 10k
rs1 sother sin1 10k
rs2 sother sin2 10k
rs4 sother sin4 10k
rs5 sother sin5 10k
rs6 sother sin6 10k
rs7 sother sin7 10k
xsingle vdd vss smx sin0 sin1 sin2 ssource3 sin4 sin5 sin6 sin7 single_array

* OPERATING POINT CHECK
* Reads 1 V only in a true DC solution.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
set wr_singlescale
save i(vtsel) i(vssel) v(check)

* TOLERANCES
* A reset drops every option set in this block, so they are set again.
set leak_options = ( reltol=1e-6 abstol=1e-15 )

* BOTH ENDS OF THE RANGE
* The sweep starts hot, where the first operating point converges, and each
* colder point starts from the last. It stops at -30 C, because the extracted
* array loses its operating point at gmin 1e-15 below that. Each file holds
* temperature, the two source currents in amperes and the check.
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
  dc temp 125 -30 -5
  let tee_a = i(vtsel)
  let single_a = i(vssel)
  wrdata topology_{$vselected}.txt tee_a single_a v(check)
  echo "topologysweep $vselected topology_{$vselected}.txt"
  let points = length(tee_a)
  let invalid = mean(v(check) lt 0.999) * points
  print points invalid
end
.endc
.end
