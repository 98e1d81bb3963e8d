Comparator input offset by a slow ramp

.param period=100n
.param span=25m
.param cycles=200
.param tstart=200n
.csparam period={period}
.csparam cycles={cycles}
.csparam tstart={tstart}
.csparam half={vdd/2}

* Supply and bias the comparator
vsupply vdd 0 {vdd}
vcm cm 0 0.9
ibias vdd nbias 10u
xmaster nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nbias unit

* Clock the latch through a kit inverter
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n {period})
xlatch clock 0 0 vdd vdd lat sky130_fd_sc_hd__inv_1 $ smallest kit inverter

* Release the top plates in phase 1 and reset them after the decision
vreset reset 0 pulse(0 {vdd} 55n 1n 1n 38n {period})
xresetp inp reset cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ summer switch
xresetn inn reset cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ summer switch

* Ramp the bottom-plate step by 0.25 mV per cycle
vwindow window 0 pulse(0 1 2n 1n 1n 50n {period})
vramp ramp 0 pwl(0 {-span} {tstart} {-span} {tstart + cycles*period} {cycles*0.25m - span})
bbottomp bottomp 0 v = 0.9 + 0.5*v(ramp)*v(window)
bbottomn bottomn 0 v = 0.9 - 0.5*v(ramp)*v(window)
rsourcep bottomp platep 100 $ summer source impedance
rsourcen bottomn platen 100 $ summer source impedance
xarrayp inp platep sky130_fd_pr__cap_mim_m3_1 w=19.18 l=19.18 $ 750 fF, the summer array side
xarrayn inn platen sky130_fd_pr__cap_mim_m3_1 w=19.18 l=19.18 $ 750 fF, the summer array side

* Start the floating top plates at vcm
.ic v(inp)=0.9 v(inn)=0.9

xdut inp inn lat vdd nbias q qb done vdd 0 sdm_comparator

* Load the outputs like the quantizer logic and the pin
xloadq q 0 0 vdd vdd qbuffer sky130_fd_sc_hd__inv_1 $ one logic input
xloadqb qb 0 0 vdd vdd qbbuffer sky130_fd_sc_hd__inv_1 $ one logic input
xloaddone done 0 0 vdd vdd donebuffer sky130_fd_sc_hd__inv_1 $ one logic input
cpinq q 0 25f $ pin and routing
cpinqb qb 0 25f $ pin and routing

* Tighten the tolerance, because with the default the steps at ff_cold jump over the
* latch decision and return the wrong sign.
.options reltol=1e-4

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
let stop = tstart + cycles*period
tran 0.5n $&stop
let differential = v(inp) - v(inn)

* Require a low decision at the bottom of the ramp
meas tran first when v(lat)=half rise=3 > /dev/null
let check = first + 40n
meas tran qstart find v(q) at=$&check > /dev/null
if qstart > half
  echo "offset below the ramp"
  quit 1
end

* Require a high decision at the top of the ramp
let flip = 0
meas tran flip when v(q)=half rise=1 from=$&check > /dev/null
if flip = 0
  echo "offset above the ramp"
  quit 1
end

* Average the last low and the first high decision
meas tran high when v(lat)=half rise=last to=$&flip > /dev/null
let low = high - period
meas tran inhigh find differential at=$&high > /dev/null
meas tran inlow find differential at=$&low > /dev/null
let offset_mv = (inhigh + inlow)/2*1e3
let ramp_step_mv = (inhigh - inlow)*1e3
echo "offset_mv = $&offset_mv"
echo "ramp_step_mv = $&ramp_step_mv"
.endc

.end
