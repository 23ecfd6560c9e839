* gm_ac: the gm bench's figures by an operating point and a 1 Hz small-signal solution at each common mode, the reference for its transient sweep
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cmstep=0.04 margin=0.05
VSTEP STEP 0 {cmstep}
VMARGIN MARGIN 0 {margin}

* inputs through 1 kOhm around the common mode, differential 1 V in the small-signal run
VCM COMMON 0 0.9
VHALF HALF 0 0 ac 0.5
BINP INPS 0 V = V(COMMON) + V(HALF)
BINN INNS 0 V = V(COMMON) - V(HALF)
RINP INPS INP 1k
RINN INNS INN 1k

* servo current into the fold's output holds OUT, and so the folding nodes, at their quiescent point
* a servo through INN would let OUT follow the input, and the pairs' gds would read as gm
* its current per volt of Vid is the transconductance that reaches the output branch
GSERVO 0 SERVO OUT MID 1m
VSERVO SERVO XDUT.GP 0

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15
* start each solution with gmin stepping, in steps of 2: the direct solve from zero never converges
* on this circuit, and the two save a third of the time with the same figures (2e-9 apart)
.options noopiter gminfactor=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the supply, step and margin
op
set supply_volts = $&v(vdd)
set step_volts = $&v(step)
set margin_volts = $&v(margin)
destroy
let supply = $supply_volts
let step = $step_volts
let first = $margin_volts

* sweep from first to VDD - first, both ends on the grid
let points = floor((supply - 2*first)/step + 0.5) + 1
let cm = vector(points)
let cmdown = vector(points)
let vid = vector(points)
let in = vector(points)
let ip = vector(points)
let iout = vector(points)
let index = 0
while index < points
  let common_mode = first + (supply - 2*first)*index/(points - 1)
  let cm[index] = common_mode
  let cmdown[index] = common_mode
  alter VCM dc = common_mode

  * solve the operating point and the 1 Hz small-signal response
  ac lin 1 1 1
  let vid[index] = real(v(inp) - v(inn))
  let in[index] = real(i(v.xdut.vpn1) - i(v.xdut.vpn2))
  let ip[index] = real(i(v.xdut.vpp1) - i(v.xdut.vpp2))
  let iout[index] = real(i(vservo))
  destroy
  let index = index + 1
end

* write the table with cm as its scale; one pass, so the falling pass's cm is the rising one's
setplot const
setscale cm
wrdata gm.dat cmdown vid in ip iout
.endc
.end
