Two-pole loop with loaded break point
* forward: gm stage into r1 c1, buffer gain 10, output resistance rout; return: divider into the
* break point, which sees rin to ground on the forward side
.param vinj=0 iinj=0
g1 0 a f 0 1m
r1 a 0 10k
c1 a 0 1.59155n
e2 b 0 a 0 -10
rout b r 1k
rin f 0 3k
c2 f 0 212.2p
vsource f r dc 0 ac {vinj}
isource 0 f dc 0 ac {iinj}
.control
alterparam vinj=1
alterparam iinj=0
reset
ac dec 100 10 10g
wrdata voltage_run.txt v(f) v(r)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 100 10 10g
wrdata current_run.txt i(vsource)
.endc
.end
