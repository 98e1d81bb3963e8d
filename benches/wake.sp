Common mode of both OTAs after power-down release
* The modulator converts a quarter-scale DC input. Power-down is released at 0.95 us from the
* initial state, set again at 4 us and released after 10 us, at 13.95 us. Each release is
* followed by 2 us and then measured at the end of that phase 2 (1 ns before the rising edge).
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
.control
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
meas tran first1 find cm1 at=2.949u
meas tran first2 find cm2 at=2.949u
meas tran second1 find cm1 at=15.949u
meas tran second2 find cm2 at=15.949u
* take the larger magnitude of the two releases
let worst1 = 500*(abs(first1) + abs(second1) + abs(abs(first1) - abs(second1)))
let worst2 = 500*(abs(first2) + abs(second2) + abs(abs(first2) - abs(second2)))
echo "cm1_error_mv = $&worst1"
echo "cm2_error_mv = $&worst2"
.endc
.end
