Integrators and summer with forced codes
* tools/model_blocks.py puts the corner's models and cells in front of this deck and writes
* loop_sources.spice (clock, input, codes and the .tran line) for each run. The comparators are
* replaced by the decisions that the script forces, and their done flags follow the latch clock.
.include loop_sources.spice

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50
ib vdd ibias 10u
rinp inp0 inp 100
rinn inn0 inn 100
rclk clk0 clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)

* forced decisions through the comparators' output drive
rqhi qhi0 qhi 1k
rqlo qlo0 qlo 1k
cqhi qhi 0 5f
cqlo qlo 0 5f
xdone lat 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xbias ibias awake sleep boost nbias pbias ncas pcas vdd 0 sdm_bias
xphases clk pd osr32 qhi qlo done done p1 p1b p1d p1db p2 p2b p2d p2db lat
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd 0 sdm_phases
xinteg1 inp inn x2p x2n x1p x1n vcm vrefp vrefn p1 p1b p1d p1db p2 p2b
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb reset resetb awake nbias pbias ncas pcas vdd 0 sdm_integ1
xinteg2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db reset resetb awake
+ nbias pbias ncas pcas vdd 0 sdm_integ2
xsummer inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db hp hn lp ln vdd 0 sdm_summer

* comparator inputs
chp hp 0 20f
chn hn 0 20f
clp lp 0 20f
cln ln 0 20f

.save v(clk) v(p2d) v(p2) v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n) v(hp) v(hn) v(lp) v(ln) v(vcm)
* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
* tools/model_blocks.py sets a 2 ns maximum step. At that step the plain trapezoidal rule rang from
* point to point at the stiff source nodes (+-1.6 mV at the input) and raised the fit residual from
* 0.03 to 0.18 mV at ss_cold, so xmu = 0.4 damps it.
.options klu xmu=0.4
.control
run
let input = v(inp) - v(inn)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let upper = v(hp) - v(hn)
let lower = v(lp) - v(ln)
wrdata loop.txt v(clk) v(p2d) v(p2) input x1 x2 cm1 cm2 upper lower v(vcm)
.endc
.end
