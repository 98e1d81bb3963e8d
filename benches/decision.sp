Comparator decision time and supply current

.param period=100n
.param step=1.05m
.param tpd=600n
.csparam half={vdd/2}

* Supply the comparator on its own source
vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
vcm cm 0 0.9

* Bias it from a master diode
ibias vdd nbias 10u
xmaster nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nbias unit

* Build phase 1 and hold it high in power-down
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n {period})
vpwrup pwrup 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
bphase1 phase1 0 v = max(v(clock), v(vdd) - v(pwrup))
xlatch phase1 0 0 vdd vdd lat sky130_fd_sc_hd__inv_1 $ smallest kit inverter

* Release the top plates in phase 1 and reset them after the decision
vreset reset 0 pulse(0 {vdd} 55n 1n 1n 38n {period})
xresetp inp reset cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ summer switch
xresetn inn reset cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ summer switch

* Step the top plates by -1 mV, +1 mV, -1 mV and so on
* The bottom-plate step is 5% above 1 mV, so that the input stays above 1 mV once the comparator
* input and the switch have taken their share.
vwindow window 0 pulse(0 1 2n 1n 1n 50n {period})
vsign sign 0 pulse({-step} {step} {period} 1n 1n {period - 1n} {2*period})
bbottomp bottomp 0 v = 0.9 + 0.5*v(sign)*v(window)
bbottomn bottomn 0 v = 0.9 - 0.5*v(sign)*v(window)
rsourcep bottomp platep 100 $ summer source impedance
rsourcen bottomn platen 100 $ summer source impedance
xarrayp inp platep sky130_fd_pr__cap_mim_m3_1 w=19.18 l=19.18 $ 750 fF, the summer array side
xarrayn inn platen sky130_fd_pr__cap_mim_m3_1 w=19.18 l=19.18 $ 750 fF, the summer array side

* Start the floating top plates at vcm
.ic v(inp)=0.9 v(inn)=0.9

xdut inp inn lat pwrup nbias q qb done vddc 0 sdm_comparator

* Load the outputs like the quantizer logic and the pin
xloadq q 0 0 vdd vdd qbuffer sky130_fd_sc_hd__inv_1 $ one logic input
xloadqb qb 0 0 vdd vdd qbbuffer sky130_fd_sc_hd__inv_1 $ one logic input
xloaddone done 0 0 vdd vdd donebuffer sky130_fd_sc_hd__inv_1 $ one logic input
cpinq q 0 25f $ pin and routing
cpinqb qb 0 25f $ pin and routing

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
tran 20p 900n
let differential = v(inp) - v(inn)

* Time the rising and the falling decision after two warm-up cycles
meas tran latrise when v(lat)=half rise=4 > /dev/null
meas tran qrise when v(q)=half rise=1 from=350n > /dev/null
meas tran donerise when v(done)=half rise=4 > /dev/null
meas tran latfall when v(lat)=half rise=5 > /dev/null
meas tran qfall when v(q)=half fall=1 from=450n > /dev/null
meas tran donefall when v(done)=half rise=5 > /dev/null
meas tran inputp find differential at=latrise > /dev/null
meas tran inputn find differential at=latfall > /dev/null
let decision_rise_ns = (qrise - latrise)*1e9
let decision_fall_ns = (qfall - latfall)*1e9
let done_rise_ns = (donerise - latrise)*1e9
let done_fall_ns = (donefall - latfall)*1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
let done_ns = max(done_rise_ns, done_fall_ns)
let input_positive_mv = inputp*1e3
let input_negative_mv = inputn*1e3

* Average the supply current over four whole cycles
meas tran charge integ i(vcomparator) from=100n to=500n > /dev/null
let comparator_current_ua = -charge/400n*1e6

* Check the forced state in power-down
* The last decision before tpd is high, so q must fall when pwrup falls.
meas tran pdq max v(q) from=650n to=900n > /dev/null
meas tran pdqb min v(qb) from=650n to=900n > /dev/null
let pd_q_v = pdq
let pd_qb_v = pdqb

* Read the power-down current once it has settled
meas tran pdcharge integ i(vcomparator) from=800n to=900n > /dev/null
let pd_current_ua = -pdcharge/100n*1e6

echo "input_positive_mv = $&input_positive_mv"
echo "input_negative_mv = $&input_negative_mv"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
echo "done_rise_ns = $&done_rise_ns"
echo "done_fall_ns = $&done_fall_ns"
echo "done_ns = $&done_ns"
echo "comparator_current_ua = $&comparator_current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_q_v = $&pd_q_v"
echo "pd_qb_v = $&pd_qb_v"
.endc

.end
