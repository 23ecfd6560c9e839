* gm: gmT = gm_n + gm_p over common mode at range code rng, each pair read at its own drains, and the output transconductance behind the fold, or at OUT in test mode
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cmstep=0.04 margin=0.05 delta=0.1m
.param span={vdd - 2*margin} grid={cmstep}
.param points={floor(span/grid + 0.5) + 1}
.param second=1 sweep={(points - 1)*second}

* common mode swept up with Vid = +2 delta and back down with -2 delta, a grid point a second
* The sweep is a transient because sign-off's HSPICE mode solves every .dc point from scratch; a
* second a point is DC for this circuit, and each point starts from the one before.
VCM COMMON 0 PWL(0 {margin} {sweep} {vdd-margin} {sweep+second} {vdd-margin} {2*sweep+second} {margin})
VHALF HALF 0 PWL(0 {delta} {sweep} {delta} {sweep+second} {-delta})
VGRID GRID 0 PWL(0 0 {second} 1) r=0
RGRID GRID 0 1k

* inputs through 1 kOhm around the common mode
BINP INPS 0 V = V(COMMON) + V(HALF)
BINN INNS 0 V = V(COMMON) - V(HALF)
RINP INPS INP 1k
RINN INNS INN 1k

* servo current into the fold's output holds OUT, and so the folding nodes, at their quiescent point
* a servo through INN would let OUT follow the input, and the pairs' gds would read as gm
* its current per volt of Vid is the transconductance that reaches the output branch
GSERVO 0 SERVO OUT MID {1m*(1 - test)}
VSERVO SERVO XDUT.GP 0

* in test mode (test=1) the servo is off and OUT is held at VDD/2 through 1 Ohm, as a tester would
RTESTER OUT TESTER {1/(test + 1e-12)}
VTESTER TESTER MID 0

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15
* start with gmin stepping, in steps of 2: the direct solve from zero never converges on this circuit
.options noopiter gminfactor=2 noinit
.csparam points={points}
.csparam second={second}
.csparam stop={2*sweep+second}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep, with a solution on every grid point
tran $&second $&stop 0 $&second
linearize v(common) v(inp) v(inn) i(v.xdut.vpn1) i(v.xdut.vpn2) i(v.xdut.vpp1) i(v.xdut.vpp2) i(vservo) i(vtester)

* pair each point going up with the same point coming down; gmx checks that their common modes agree
let cm = vector(points)
let cmdown = vector(points)
let vid = vector(points)
let in = vector(points)
let ip = vector(points)
let iout = vector(points)
let index = 0
while index < points
  let down = 2*points - 1 - index
  let cm[index] = v(common)[index]
  let cmdown[index] = v(common)[down]
  let vid[index] = v(inp)[index] - v(inn)[index] - v(inp)[down] + v(inn)[down]
  let in[index] = i(v.xdut.vpn1)[index] - i(v.xdut.vpn2)[index] - i(v.xdut.vpn1)[down] + i(v.xdut.vpn2)[down]
  let ip[index] = i(v.xdut.vpp1)[index] - i(v.xdut.vpp2)[index] - i(v.xdut.vpp1)[down] + i(v.xdut.vpp2)[down]
  let iout[index] = i(vservo)[index] - i(vservo)[down] - i(vtester)[index] + i(vtester)[down]
  let index = index + 1
end

* write the table with cm as its scale
setscale cm
wrdata gm.dat cmdown vid in ip iout
.endc
.end
