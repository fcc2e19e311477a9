bamchanmux output noise of the buffer as a follower, 10 Hz to 1 GHz

.include cells/bamchanmux.spice

.param sourcenoise=0

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 3 is selected at mid-range. Its source resistor belongs to the chip,
* so it is noiseless unless sourcenoise is set.
vsource0 source0 0 0.1
vsource1 source1 0 0.7
vsource2 source2 0 0.1
vsource3 source3 0 dc 0.4 ac 1
vsource4 source4 0 0.7
vsource5 source5 0 0.1
vsource6 source6 0 0.7
vsource7 source7 0 0.1
rin0 source0 in0 10k
rin1 source1 in1 10k
rin2 source2 in2 10k
rin3 source3 in3 10k noisy={sourcenoise}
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
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
op
let invalid = v(check) lt 0.999
set operating_point = $curplot
noise v(out) vsource3 dec 20 10 1g 1
set integrated = $curplot
print all > noise_parts.txt

* SPECTRUM
* Twenty points a decade from 10 Hz put 100 kHz at index 80.
setplot previous
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* A failed operating point falls back to a short transient without an
* error, so the figures are printed only when the check RC reads 1 V.
let out_uv = {$integrated}.onoise_total * 1e6
let in_nv = inoise_spectrum[80] * 1e9
let failed = {$operating_point}.invalid
if failed lt 0.5
  print out_uv
  print in_nv
else
  echo "noise: the operating point did not converge, no figure"
end
.endc
.end
