bamchanmux buffer first stage saturation margins at 0.1, 0.4 and 0.7 V, bias line filter poles at 0.4 V

.include cells/bamchanmux.spice

.param vselected=0.4

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vss vss 0 0
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 10p

* CHANNEL SOURCES
* Channel 5 is selected; the others sit at mid-range.
vsel sel_source 0 {vselected}
voth other_source 0 0.4
rin0 other_source in0 10k
rin1 other_source in1 10k
rin2 other_source in2 10k
rin3 other_source in3 10k
rin4 other_source in4 10k
rin5 sel_source in5 10k
rin6 other_source in6 10k
rin7 other_source in7 10k

* CORE, NORMAL OPERATION, TRIM CODE 32
* One line a group of logic inputs: on0 to on7, then sp, cal, eq and bypass,
* then t0 to t5.
xcore vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vref out
+ vss vss vss vss vss vdd vss vss
+ vss vss vss vss
+ vss vss vss vss vss vdd
+ cmp bamchanmux_core

* sampler
cload out 0 2p

* BIAS LINE PROBE
* A small current into the buffer's bias pin. Each filter's pole is read
* from the ratio of its filtered line to its diode-side node, so the
* impedance that drives the filter drops out.
iprobe 0 xcore.ibop dc 0 ac 1n

* OPERATING POINT CHECK
* A failed operating point falls back to a short transient without an
* error. This RC then still sits near 0 V, and no figure of that point is
* printed.
vcheck check_source 0 1
rcheck check_source check 1meg
ccheck check 0 1

.control
set num_threads=1
save v(check) xcore.ibop xcore.xbuffer.pgate xcore.xbuffer.vbn xcore.xbuffer.vbnf
+ xcore.xbuffer.psd xcore.xbuffer.sgate

* SATURATION MARGINS
* The kit's models give vds and vdsat of a PMOS as positive magnitudes
* (read at xtail, whose drain sits 0.82 V below its source at tt), and
* magnitudes are taken for both types. 0.4 V comes last, so that the AC run
* below shares its operating point. Each reset drops the options, which are
* set again.
set levels = ( 0.1 0.7 0.4 )
set tags = ( "010" "070" "040" )
set pmos = ( xtail xinp xinn xloadn xloadp xpcasn xpcasp )
set nmos = ( xsinkp xsinkn xcasp xcasn )
foreach point 1 2 3
  set tag = "$tags[$point]"
  alterparam vselected=$levels[$point]
  reset
  option reltol=1e-5
  op
  let valid = v(check) gt 0.999
  let valid_{$tag} = valid
  print valid_{$tag}
  if valid gt 0.5
    foreach device $pmos
      let vds = abs(@m.xcore.xbuffer.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xcore.xbuffer.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let margin_{$tag}_{$device}_mv = (vds - vdsat) * 1e3
      print margin_{$tag}_{$device}_mv
    end
    foreach device $nmos
      let vds = abs(@m.xcore.xbuffer.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xcore.xbuffer.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let margin_{$tag}_{$device}_mv = (vds - vdsat) * 1e3
      print margin_{$tag}_{$device}_mv
    end
  else
    echo "headroom: the operating point at $levels[$point] V did not converge, no margins"
  end
end
set midplot = $curplot

* FILTER POLES AT 0.4 V
ac dec 40 10 10meg
let pgate_ratio = abs(v(xcore.xbuffer.pgate) / v(xcore.ibop))
let vbnf_ratio = abs(v(xcore.xbuffer.vbnf) / v(xcore.xbuffer.vbn))
let sgate_ratio = abs(v(xcore.xbuffer.sgate) / v(xcore.xbuffer.psd))
let pgate_target = pgate_ratio[0] / sqrt(2)
let vbnf_target = vbnf_ratio[0] / sqrt(2)
let sgate_target = sgate_ratio[0] / sqrt(2)
meas ac pgate_hz when pgate_ratio=pgate_target fall=1
meas ac vbnf_hz when vbnf_ratio=vbnf_target fall=1
meas ac sgate_hz when sgate_ratio=sgate_target fall=1
let valid = {$midplot}.valid
if valid gt 0.5
  let pole_pgate_khz = pgate_hz / 1e3
  let pole_vbnf_khz = vbnf_hz / 1e3
  let pole_sgate_khz = sgate_hz / 1e3
  print pole_pgate_khz pole_vbnf_khz pole_sgate_khz
else
  echo "headroom: the operating point at 0.4 V did not converge, no poles"
end
.endc
.end
