Common mode of both OTAs after power-up and the first release
* The supply, the references, the inputs and ibias ramp together from 50 ns to 150 ns, with pd
* following the supply. pd falls a wait after the ramp ends, on a rising clock edge, and the
* common mode is read at the end of the phase 2 nearest 2 us later (1 ns before a rising edge).
* The wait must be a whole number of 100 ns clock periods.
.include cells/sdm_modulator.spice

.param wait = 1.5u
.param release = {150n + wait}
.csparam tread = {release + 2u - 1n}
.csparam tstop = {release + 2.05u}

* ramp supply, references, inputs and bench current
vdd vdd 0 pwl(0 0 50n 0 150n {vdd})
vcm vcm0 0 pwl(0 0 50n 0 150n 0.9)
rcm vcm0 vcm 50
vrp vrefp0 0 pwl(0 0 50n 0 150n 1.3)
rrp vrefp0 vrefp 50
vrn vrefn0 0 pwl(0 0 50n 0 150n 0.5)
rrn vrefn0 vrefn 50
ib vdd ibias pwl(0 0 50n 0 150n 10u)
* pad and wiring that a bench current source brings to the pin
cib ibias 0 2p
vinp inp0 0 pwl(0 0 50n 0 150n 1.0)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0 50n 0 150n 0.8)
rinn inn0 inn 100

* start the clock once the supply is up, and release pd after the wait
vclk clk0 0 pulse(0 {vdd} 250n 1n 1n 49n 100n)
rclk clk0 clk 50
vpd pd 0 pwl(0 0 50n 0 150n {vdd} {release} {vdd} {release + 1n} 0)
vosr osr32 0 0

xdut inp inn vrefp vrefn vcm ibias clk pd osr32 up dn vdd 0 sdm_modulator
cup up 0 20f
cdn dn 0 20f

* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
.options klu
.tran 0.5n {release + 2.05u} 0 0.5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
run

* Fail a short run, because a find past its end reads the last point
let stop = time[length(time) - 1]
if stop < tstop - 10n
  echo "transient ended early"
  quit 1
end

* Read the common mode at the end of phase 2, 2 us after the release
let first1 = 1e9
let first2 = 1e9
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
meas tran first1 find cm1 at=$&tread
meas tran first2 find cm2 at=$&tread
if (abs(first1) ge 1e9) or (abs(first2) ge 1e9)
  echo "a power-up measure failed"
  quit 1
end

let error1 = 1000*abs(first1)
let error2 = 1000*abs(first2)
echo "cm1_error_mv = $&error1"
echo "cm2_error_mv = $&error2"
.endc
.end
