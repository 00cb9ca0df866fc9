* two-pole loop with a known gain, for the loop probe of the loops bench
vp vp 0 0
g1 0 out vp vn 1m
r1 out 0 100k
c1 out 0 1p
e2 o2 0 out 0 1
r2 o2 vo 1k
c2 vo 0 0.2n
* probe: + at the amplifier input, - at the loop output, current into the + side
vt vn vo dc 0 ac 0
it 0 vn dc 0 ac 0
.control
TIAN_DEFINE
alter vt acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(vn)
let iv = i(vt)
alter vt acmag=0
alter it acmag=1
ac dec 20 100 1g
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(vn), i(vt))
wrdata OUTPUT loop
.endc
.end
