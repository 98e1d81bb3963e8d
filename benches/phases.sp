sdm_phases clock phase bench

* supply, clock and power-down
* pd falls once with clk low and once with clk high, and rises once during phase 2.
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 50
vpd pd 0 pwl(0 {vdd} 222n {vdd} 223n 0 1930n 0 1931n {vdd} 2170n {vdd} 2171n 0)
vosr osr32 0 {vdd}

* walk the held decisions through +1, 0 (neither), 0 (both), 0, +1, -1
vqhi qhi 0 pulse(0 {vdd} 102.3n 0.2n 0.2n 99.8n 200n)
vqlo qlo 0 pulse({vdd} 0 302.3n 0.2n 0.2n 99.8n 300n)

* raise done 1.5 ns after lat, drop it with lat, and skip donelo in one cycle
blatcopy latcopy 0 v = v(lat)
rlatdelay latcopy latdelay 2.164k $ RC ln2 = 1.5 ns
clatdelay latdelay 0 1p
vskip keeplo 0 pwl(0 {vdd} 1560n {vdd} 1561n 0 1670n 0 1671n {vdd})
bdonehi donehiraw 0 v = {vdd} * u(v(latdelay) - {vdd/2}) * u(v(lat) - {vdd/2})
bdonelo doneloraw 0 v = {vdd} * u(v(latdelay) - {vdd/2}) * u(v(lat) - {vdd/2}) * u(v(keeplo) - {vdd/2})
rdonehi donehiraw donehi 1k
cdonehi donehi 0 50f
rdonelo doneloraw donelo 1k
cdonelo donelo 0 50f

xdut clk pd osr32 qhi qlo donehi donelo p1 p1b p1d p1db p2 p2b p2d p2db lat dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd 0 sdm_phases

* load the lines with their switch gates, as estimated from the gate areas in the modulator
cp1 p1 0 0.3p
cp1b p1b 0 0.6p
cp1d p1d 0 0.3p
cp1db p1db 0 0.35p
cp2 p2 0 0.3p
cp2b p2b 0 1.2p
cp2d p2d 0 0.3p
cp2db p2db 0 0.3p
cdhi dhi 0 0.2p
cdhib dhib 0 0.2p
cdlo dlo 0 0.2p
cdlob dlob 0 0.2p
cdmid dmid 0 0.2p
cdmidb dmidb 0 0.35p
clat lat 0 50f
cpwrdn sleep 0 0.3p
cpwrup awake 0 0.3p
cboost boost 0 50f
creset reset 0 0.15p
cresetb resetb 0 0.45p
cp1g p1g 0 30f
cp1gb p1gb 0 30f
cp2g p2g 0 30f
cp2gb p2gb 0 30f

* flag p1d with p2, the two resonator phases, or any two DAC selects, above vdd/2 together
boverlap overlap 0 v = u(v(p1d) - {vdd/2}) * u(v(p2) - {vdd/2})
+ + u(v(p1g) - {vdd/2}) * u(v(p2g) - {vdd/2})
+ + u(v(dhi) - {vdd/2}) * u(v(dlo) - {vdd/2})
+ + u(v(dhi) - {vdd/2}) * u(v(dmid) - {vdd/2})
+ + u(v(dlo) - {vdd/2}) * u(v(dmid) - {vdd/2})

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
echo "running 3.6 us transient"
tran 0.2n 3600n
let failed = 0
let vsup = v(vdd)[0]
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* list the running cycles, 8 after the first reset window and 5 after the second
let starts = vector(13)
let k = 0
while k < 13
  let starts[k] = 1050.5e-9 + k * 100e-9
  if k > 7
    let starts[k] = 3050.5e-9 + (k - 8) * 100e-9
  end
  let k = k + 1
end

* measure gaps and delays cycle by cycle
echo "checking 13 running cycles"
let gapmin = 1
let gapmax = -1
let delaymin = 1
let lagmin = 1
let lagmax = -1
let timeout = -1
let k = 0
while k < 13
  let t0 = starts[k]
  let th = t0 + 40e-9
  let tp1fall = -1
  let tp1dfall = -1
  let tp2rise = -1
  let tp2drise = -1
  let tp2dfall = -1
  let tp1rise = -1
  let tp1drise = -1
  meas tran tp1fall when v(p1)=$&vh fall=1 from=$&t0
  meas tran tp1dfall when v(p1d)=$&vh fall=1 from=$&t0
  meas tran tp2rise when v(p2)=$&vh rise=1 from=$&t0
  meas tran tp2drise when v(p2d)=$&vh rise=1 from=$&t0
  meas tran tp2dfall when v(p2d)=$&vh fall=1 from=$&th
  meas tran tp1rise when v(p1)=$&vh rise=1 from=$&th
  meas tran tp1drise when v(p1d)=$&vh rise=1 from=$&th
  if (tp1fall < 0) | (tp1dfall < 0) | (tp2rise < 0) | (tp2drise < 0) | (tp2dfall < 0) | (tp1rise < 0) | (tp1drise < 0)
    echo "ERROR: missing phase edge in running cycle $&k"
    let failed = failed + 1
  end
  let gaps = vector(3)
  let gaps[0] = tp2rise - tp1dfall
  let gaps[1] = tp1rise - tp2dfall
  let gaps[2] = gapmin
  let gapmin = vecmin(gaps)
  let gaps[2] = gapmax
  let gapmax = vecmax(gaps)
  let lags = vector(3)
  let lags[0] = tp1dfall - tp1fall
  let lags[1] = tp1drise - tp1rise
  let lags[2] = lagmin
  let lagmin = vecmin(lags)
  let lags[2] = lagmax
  let lagmax = vecmax(lags)
  let delay = tp2drise - tp1fall
  if delay < delaymin
    let delaymin = delay
  end
  if k = 5
    let timeout = delay
  end
  let k = k + 1
end

* count the 100 ns windows with an overlap, power-down entries and releases included
echo "checking overlaps"
let overlaps = 0
let k = 0
while k < 35
  let t0 = 50e-9 + k * 100e-9
  let tend = t0 + 100e-9
  let ovmax = -1
  meas tran ovmax max v(overlap) from=$&t0 to=$&tend
  if ovmax < 0
    echo "ERROR: no overlap flag in window $&k"
    let failed = failed + 1
  end
  if ovmax > 0.5
    let overlaps = overlaps + 1
  end
  let k = k + 1
end

* check that each release ends the reset on a rising edge, starts with a whole phase 1, and
* counts eight rising edges from the first one after pd falls
* boost_periods counts the rising edges up to the fall of boost, and keeps the release farther
* from eight.
echo "checking releases"
let releaseok = 1
let boostperiods = 8
let releases = vector(2)
let releases[0] = 222e-9
let releases[1] = 2170e-9
let edges = vector(2)
let edges[0] = 250.5e-9
let edges[1] = 2250.5e-9
let k = 0
while k < 2
  let tr = releases[k]
  let te = edges[k]
  let tresetfall = -1
  let tfirstp1 = -1
  let tfirstp2 = -1
  let tfirstp2d = -1
  let tboostfall = -1
  meas tran tresetfall when v(reset)=$&vh fall=1 from=$&tr
  meas tran tfirstp1 when v(p1)=$&vh fall=1 from=$&tr
  meas tran tfirstp2 when v(p2)=$&vh rise=1 from=$&tr
  meas tran tfirstp2d when v(p2d)=$&vh rise=1 from=$&tr
  meas tran tboostfall when v(boost)=$&vh fall=1 from=$&tr
  if (tresetfall < 0) | (tfirstp1 < 0) | (tfirstp2 < 0) | (tfirstp2d < 0) | (tboostfall < 0)
    echo "ERROR: missing edge after release $&k"
    let failed = failed + 1
  end
  if (tresetfall < te + 700e-9) | (tresetfall > te + 703e-9)
    let releaseok = 0
  end
  if tfirstp1 - tresetfall < 45e-9
    let releaseok = 0
  end
  if (tfirstp2 < tfirstp1) | (tfirstp2d < tfirstp1)
    let releaseok = 0
  end
  let periods = floor((tboostfall - te) / 100e-9) + 1
  if abs(periods - 8) > abs(boostperiods - 8)
    let boostperiods = periods
  end
  let k = k + 1
end

* check the held state inside the second power-down and the reset window after it
let stateok = 1
meas tran p1low min v(p1) from=1950n to=2940n
meas tran p1dlow min v(p1d) from=1950n to=2940n
meas tran p2high max v(p2) from=1950n to=2940n
meas tran p2dhigh max v(p2d) from=1950n to=2940n
meas tran lathigh max v(lat) from=1950n to=2940n
meas tran dhihigh max v(dhi) from=1950n to=2940n
meas tran dlohigh max v(dlo) from=1950n to=2940n
meas tran dmidhigh max v(dmid) from=1950n to=2940n
meas tran boosthigh max v(boost) from=1950n to=2160n
meas tran resetlow min v(reset) from=1950n to=2940n
if (p1low < vhi) | (p1dlow < vhi) | (p2high > vlo) | (p2dhigh > vlo) | (lathigh > vlo)
  let stateok = 0
end
if (dhihigh > vlo) | (dlohigh > vlo) | (dmidhigh > vlo) | (boosthigh > vlo) | (resetlow < vhi)
  let stateok = 0
end

* find the slowest 10-90 edge of every loaded output
echo "measuring edges"
let edgemax = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db dhi dhib dlo dlob dmid dmidb lat p1g p1gb p2g p2gb sleep awake boost reset resetb
  let trise = -1
  let tfall = -1
  meas tran trise trig v($line) val=$&vlo rise=1 from=240n targ v($line) val=$&vhi rise=1 from=240n
  meas tran tfall trig v($line) val=$&vhi fall=1 from=240n targ v($line) val=$&vlo fall=1 from=240n
  if (trise < 0) | (tfall < 0)
    echo "ERROR: no edge on $line"
    let failed = failed + 1
  end
  let edgeset = vector(3)
  let edgeset[0] = trise
  let edgeset[1] = tfall
  let edgeset[2] = edgemax
  let edgemax = vecmax(edgeset)
end

* average the supply current over four whole cycles after the reset window
meas tran isupply avg i(vsup) from=1350.5n to=1750.5n

if failed > 0
  echo "ERROR: $&failed measurements could not be made"
  quit 1
end
let gap_min_ns = gapmin * 1e9
let gap_max_ns = gapmax * 1e9
let p2d_delay_min_ns = delaymin * 1e9
let timeout_ns = timeout * 1e9
let p1d_lag_min_ns = lagmin * 1e9
let p1d_lag_max_ns = lagmax * 1e9
let edge_max_ns = edgemax * 1e9
let phases_current_ua = -isupply * 1e6
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p2d_delay_min_ns = $&p2d_delay_min_ns"
echo "overlap_count = $&overlaps"
echo "release_ok = $&releaseok"
echo "phases_current_ua = $&phases_current_ua"
echo "timeout_ns = $&timeout_ns"
echo "p1d_lag_min_ns = $&p1d_lag_min_ns"
echo "p1d_lag_max_ns = $&p1d_lag_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "boost_periods = $&boostperiods"
echo "powerdown_state_ok = $&stateok"
.endc

.end
