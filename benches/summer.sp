Summer tracking and clearing with full-scale states
* The summer runs alone on ideal phases: a 46 ns track and a 42 ns clear, the shortest that the
* phase generator leaves. The states are at full scale (u 0.8 V, x1 0.4 V, x2 0.8 V differential),
* positive for the first track and negative after it.

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50

* states, positive until 95 ns and negative after
vinp inp0 0 pwl(0 1.3 95n 1.3 96n 0.5)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.5 95n 0.5 96n 1.3)
rinn inn0 inn 100
vx1p x1p 0 pwl(0 1.1 95n 1.1 96n 0.7)
vx1n x1n 0 pwl(0 0.7 95n 0.7 96n 1.1)
vx2p x2p 0 pwl(0 1.3 95n 1.3 96n 0.5)
vx2n x2n 0 pwl(0 0.5 95n 0.5 96n 1.3)

* running phases: clear, then tracks ending at 90.5, 190.5 and 290.5 ns with a clear after each
vp1 p1 0 pwl(0 0 45n 0 45.5n {vdd} 90.5n {vdd} 91n 0 145n 0 145.5n {vdd} 190.5n {vdd} 191n 0
+ 245n 0 245.5n {vdd} 290.5n {vdd} 291n 0)
bp1b p1b 0 v={vdd}-v(p1)
vp2d p2d 0 pwl(0 {vdd} 39.5n {vdd} 40n 0 95n 0 95.5n {vdd} 137.5n {vdd} 138n 0 195n 0 195.5n {vdd}
+ 237.5n {vdd} 238n 0)
bp2db p2db 0 v={vdd}-v(p2d)

* reference copy: the first track held until the end
vp1held p1held 0 pwl(0 0 45n 0 45.5n {vdd})
bp1heldb p1heldb 0 v={vdd}-v(p1held)
vp2dheld p2dheld 0 pwl(0 {vdd} 39.5n {vdd} 40n 0)
bp2dheldb p2dheldb 0 v={vdd}-v(p2dheld)
vinpheld inpheld0 0 1.3
rinpheld inpheld0 inpheld 100
vinnheld innheld0 0 0.5
rinnheld innheld0 innheld 100
vx1pheld x1pheld 0 1.1
vx1nheld x1nheld 0 0.7
vx2pheld x2pheld 0 1.3
vx2nheld x2nheld 0 0.5

xdut inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db hip hin lop lon vdd 0 sdm_summer
xheld inpheld innheld x1pheld x1nheld x2pheld x2nheld vcm vrefp vrefn p1held p1heldb p2dheld p2dheldb
+ heldhip heldhin heldlop heldlon vdd 0 sdm_summer

* comparator inputs
chip hip 0 20f
chin hin 0 20f
clop lop 0 20f
clon lon 0 20f
cheldhip heldhip 0 20f
cheldhin heldhin 0 20f
cheldlop heldlop 0 20f
cheldlon heldlon 0 20f

.save v(hip) v(hin) v(lop) v(lon) v(heldhip) v(heldhin) v(heldlop) v(heldlon)
.tran 0.05n 1u 0 0.05n
.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
run
let upper = v(hip) - v(hin)
let lower = v(lop) - v(lon)
let heldupper = v(heldhip) - v(heldhin)
let heldlower = v(heldlop) - v(heldlon)

* tracking: the end of the first track against the held copy
meas tran upper1 find upper at=90.4n
meas tran lower1 find lower at=90.4n
meas tran upperheld find heldupper at=990n
meas tran lowerheld find heldlower at=990n
let trackupper = abs(upper1 - upperheld) * 1e6
let tracklower = abs(lower1 - lowerheld) * 1e6
let track_error_uv = trackupper
if tracklower > trackupper
  let track_error_uv = tracklower
end

* clearing: equal negative tracks after a positive and after a negative state
meas tran upper2 find upper at=190.4n
meas tran lower2 find lower at=190.4n
meas tran upper3 find upper at=290.4n
meas tran lower3 find lower at=290.4n
let memoryupper = abs(upper3 - upper2) * 1e6
let memorylower = abs(lower3 - lower2) * 1e6
let memory_uv = memoryupper
if memorylower > memoryupper
  let memory_uv = memorylower
end

print upper1 lower1 upper2 lower2
print track_error_uv memory_uv
.endc
.end
