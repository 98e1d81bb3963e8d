Bias generator release bench

* apply supplies and bench current
* The loads draw from their own supply vload, which leaves vdd with the generator's current alone.
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias vdd ibias 10u

* drive power-down and boost
* The first release starts from the operating point in power-down.
* Releases come at 1.0 us and 16.1 us, and power-down rises at 6.05 us. Boost then lasts until
* the eighth rising clock edge, 0.75 us later, when the integrators leave reset.
* The .control section indexes these instants in ns and must be kept in step.
vpwrdn pwrdn 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6.05u 0 6.051u {vdd} 16.1u {vdd} 16.101u 0)
vpwrup pwrup 0 pwl(0 0 1u 0 1.001u {vdd} 6.05u {vdd} 6.051u 0 16.1u 0 16.101u {vdd})
vboost boost 0 pwl(0 0 1u 0 1.001u {vdd} 1.75u {vdd} 1.751u 0 16.1u 0 16.101u {vdd} 16.85u {vdd} 16.851u 0)

xdut ibias pwrup pwrdn boost nbias pbias ncas pcas vdd 0 sdm_bias

* load nbias
xnstack nx nbias 0 0 sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28 $ 30 NMOS source units under the cascodes
xnunit nunit nbias 0 0 sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48 $ the other 10 NMOS source units
vnunit nunit 0 0.35

* load ncas
xncas nout ncas nx 0 sky130_fd_pr__nfet_01v8 w=420 l=1 nf=42 ad=60.9 as=63.8 pd=12.18 ps=32.76 $ the OTA cascodes, 420 um2 of gate
vnout nout 0 0.9

* load pbias
xpstack px pbias vload vload sky130_fd_pr__pfet_01v8_lvt w=780 l=4 nf=39 ad=116.0 as=116.0 pd=31.6 ps=31.6 $ 39 PMOS source units over the cascodes
xpunit punit pbias vload vload sky130_fd_pr__pfet_01v8_lvt w=780 l=4 nf=39 ad=116.0 as=116.0 pd=31.6 ps=31.6 $ the other 39 PMOS source units
vpunit punit 0 {vdd-0.35}

* load pcas
xpcas pout pcas px vload sky130_fd_pr__pfet_01v8_lvt w=840 l=1 nf=42 ad=121.8 as=127.6 pd=12.18 ps=52.76 $ the OTA cascodes, 840 um2 of gate
vpout pout 0 0.9

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
* run both releases
* Gear integration keeps the supply current free of trapezoidal ringing.
option method=gear
tran 1n 21.1u 0 2n
linearize
let points = 0
let points = length(time)
if points < 21101
  echo "error: transient stopped early"
  quit 1
end

* take unit and supply currents
let unitn = -i(vnunit)/10
let unitp = i(vpunit)/39
let supply = -i(vdd)

* check each release
* A cascode gate counts 1 mV of error as 1 %, the same weight as 1 % of unit current.
let starts = vector(2)
let starts[0] = 1000
let starts[1] = 16100
let steps = vector(5001)
let settle = 0
let worst = 0
let release = 0
let number = 1
while release < 2
  let first = starts[release]
  let final = first + 5000
  let finaln = mean(unitn[final-50,final])
  let finalp = mean(unitp[final-50,final])
  let finalc = mean(v(ncas)[final-50,final])
  let finalpc = mean(v(pcas)[final-50,final])
  if finaln < 5u or finalp < 5u
    echo "error: a load does not carry its current"
    quit 1
  end

  let errn = abs(unitn[first,final]/finaln - 1)*100
  let errp = abs(unitp[first,final]/finalp - 1)*100
  let errc = abs(v(ncas)[first,final] - finalc)/1m
  let errpc = abs(v(pcas)[first,final] - finalpc)/1m
  let outside = ((errn gt 1) + (errp gt 1) + (errc gt 1) + (errpc gt 1)) gt 0

  let last = -1
  let last = vecmax(outside*steps) + 1
  let errors = vector(4)
  let errors[0] = errn[750]
  let errors[1] = errp[750]
  let errors[2] = errc[750]
  let errors[3] = errpc[750]
  let error = -1
  let error = vecmax(errors)
  if last < 0 or error < 0
    echo "error: release $&number could not be measured"
    quit 1
  end
  let atn = errors[0]
  let atp = errors[1]
  let atc = errors[2]
  let atpc = errors[3]
  echo "release $&number: within 1 % after $&last ns, at 0.75 us nbias $&atn %, pbias $&atp %, ncas $&atc mV, pcas $&atpc mV"

  let settle = (settle + last + abs(settle - last))/2
  let worst = (worst + error + abs(worst - error))/2
  let release = release + 1
  let number = number + 1
end

* measure the final state and supply current
let vds = -1
let vsd = -1
let running = -1
let powerdown = -1e9
let vds = mean(v(nx)[20900,21100])*1000
let vsd = mean(v(vload)[20900,21100] - v(px)[20900,21100])*1000
let running = mean(supply[20900,21100])*1e6
let powerdown = mean(supply[15700,16100])*1e6 - 10
if vds < 0 or vsd < 0 or running < 0 or powerdown < -1e8
  echo "error: final state could not be measured"
  quit 1
end

* print figures
echo "bias_settle_ns = $&settle"
echo "bias_error_pct = $&worst"
echo "ncas_vds_mv = $&vds"
echo "pcas_vsd_mv = $&vsd"
echo "bias_current_ua = $&running"
echo "pd_current_ua = $&powerdown"
.endc

.end
