Common mode of both OTAs after power-down release
* The modulator converts a quarter-scale DC input. Power-down is released at 0.95 us from the
* initial state, set again at 4 us and released after 10 us, at 13.95 us. Each release is
* followed by 2 us and then measured at the end of that phase 2 (1 ns before the rising edge).
* The outputs up and dn must stay low through both power-down periods.
.include cells/sdm_modulator.spice

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50
ib vdd ibias 10u
vinp inp0 0 1.0
rinp inp0 inp 100
vinn inn0 0 0.8
rinn inn0 inn 100
vclk clk0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk0 clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0 4u 0 4.001u {vdd} 13.95u {vdd} 13.951u 0)
vosr osr32 0 0

xdut inp inn vrefp vrefn vcm ibias clk pd osr32 up dn vdd 0 sdm_modulator
cup up 0 20f
cdn dn 0 20f

* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
.options klu
.tran 0.5n 16.1u 0 0.5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(up) v(dn)
.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
run

* Fail a short run, because a max over a window past its end reads the last point
let stop = time[length(time) - 1]
if stop < 15.95u
  echo "transient ended early"
  quit 1
end

* Start every figure unset, because a failed measure keeps the old value
let first1 = 1e9
let first2 = 1e9
let second1 = 1e9
let second2 = 1e9
let upstart = -1
let dnstart = -1
let upsleep = -1
let dnsleep = -1

* Read the common mode at the end of phase 2, 2 us after each release
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
meas tran first1 find cm1 at=2.949u
meas tran first2 find cm2 at=2.949u
meas tran second1 find cm1 at=15.949u
meas tran second2 find cm2 at=15.949u

* Find the largest output while pd is high
* The second window opens 10 ns after pd rises, because a decision started on that clock edge
* may still reach the outputs before power-down clears the latches.
let upmagnitude = abs(v(up))
let dnmagnitude = abs(v(dn))
meas tran upstart max upmagnitude from=0 to=0.95u
meas tran dnstart max dnmagnitude from=0 to=0.95u
meas tran upsleep max upmagnitude from=4.01u to=13.95u
meas tran dnsleep max dnmagnitude from=4.01u to=13.95u

* Stop on any measure that was not made
let unset = (abs(first1) ge 1e9) + (abs(first2) ge 1e9) + (abs(second1) ge 1e9) + (abs(second2) ge 1e9)
let unset = unset + (upstart lt 0) + (dnstart lt 0) + (upsleep lt 0) + (dnsleep lt 0)
if unset > 0
  echo "a wake measure failed"
  quit 1
end

* Take the larger magnitude of the two releases
let worst1 = 500*(abs(first1) + abs(second1) + abs(abs(first1) - abs(second1)))
let worst2 = 500*(abs(first2) + abs(second2) + abs(abs(first2) - abs(second2)))
let pdoutput = max(max(upstart, dnstart), max(upsleep, dnsleep))
echo "cm1_error_mv = $&worst1"
echo "cm2_error_mv = $&worst2"
echo "pd_output_max_v = $&pdoutput"
.endc
.end
