bamchanmux supply rejection at the output, 100 kHz

.include cells/bamchanmux.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd} ac 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 5 at mid-range is selected.
vsel sel_source 0 0.4
voth other_source 0 0.2
rin0 other_source in0 10k
rin1 other_source in1 10k
rin2 other_source in2 10k
rin3 other_source in3 10k
rin4 other_source in4 10k
rin5 sel_source in5 10k
rin6 other_source in6 10k
rin7 other_source in7 10k

* CORE, NORMAL OPERATION, TRIM CODE 32
* Logic levels ride on the supply, as the logic's outputs would.
xcore vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss vss vss vss vdd vss vss vss vss vss vss
+ vss vss vss vss vss vdd cmp bamchanmux_core

* sampler
cload out 0 2p

* OPERATING POINT CHECK
* A failed operating point falls back to a short transient without an
* error. This RC then still sits near 0 V, so no figure is printed. The AC
* run follows its own operating point, so that the check can be read.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save out v(check)
let invalid = 0
op
let invalid = invalid + (v(check) lt 0.999)
ac lin 1 100k 100k
let db = -db(v(out))
if invalid lt 0.5
  print db
else
  echo "psrr: the operating point did not converge, no figure"
end
.endc
.end
