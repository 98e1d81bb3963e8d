Phase generator alone with the forced-code run's clock
* tools/model_blocks.py runs this deck before each forced-code run and makes the forced codes wait
* for the release that it reads here. The clock, pd and done flags are those of benches/loop.sp.
.include loop_sources.spice

vdd vdd 0 {vdd}
rclk clk0 clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)
rqhi qhi0 qhi 1k
rqlo qlo0 qlo 1k
xdone lat 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xphases clk pd osr32 qhi qlo done done p1 p1b p1d p1db p2 p2b p2d p2db lat
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd 0 sdm_phases

* load the lines as the phases bench does
cp1 p1 0 0.3p
cp1b p1b 0 0.6p
cp1d p1d 0 0.3p
cp1db p1db 0 0.35p
cp2 p2 0 0.3p
cp2b p2b 0 1.2p
cp2d p2d 0 0.3p
cp2db p2db 0 0.3p
creset reset 0 0.15p
cresetb resetb 0 0.45p

.save v(p2)
.options klu xmu=0.4
.control
run
wrdata release.txt v(p2)
.endc
.end
