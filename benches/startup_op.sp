* startup_op: follower at common mode cm, its operating point at the final supply, the end state that the start-up must reach
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm=0.9

* follower as at the end of the start-up, its code from the decoder's truth table (codes.sp)
VIN SOURCE 0 {cm}
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
let tails_op = 0
let out_op = 0
op
* tail currents through the four drain probes, and OUT, at full precision
let tails_op = i(v.xdut.vpn1) + i(v.xdut.vpn2) + i(v.xdut.vpp1) + i(v.xdut.vpp2)
let out_op = v(out)
set numdgt = 17
print tails_op out_op
.endc
.end
