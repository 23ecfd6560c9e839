* noise: input-referred noise density of the unity follower at 10 kHz, from .noise, and its largest contributors
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm={vdd/2}

* follower at common mode cm; the 1 kOhm source adds 4 nV/rtHz
VIN SOURCE 0 {cm} ac 1
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
let vn_nv = 0
noise v(out) VIN lin 1 10k 10k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv

* contributors: share of the output noise power
let noise_top1_pct = 0
let noise_top2_pct = 0
let noise_top3_pct = 0
set top1 = none
set top2 = none
set top3 = none
* every vector at full precision in one print, since a lookup by name costs 4 ms among the
* plot's 8800 vectors; then the device totals, without their generators (id, 1overf, rd and
* so on), by magnitude, the first of equals first (setcs keeps case; set drops blanks at =)
set noglob
set digits = $numdgt
set numdgt = 17
print all > vectors.txt
set numdgt = $digits
setcs largest = "grep '^onoise[._]' vectors.txt | sed 's/ [=] -*/: /' | grep -v -e [.]1overf: -e [.]id: -e [.]ig[bds]: -e [.]rb[dps][bds]: -e [.]r[dgs]: -e _thermal -e _1overf -e spectrum | LC_ALL=C sort -s -g -r -k2,2 | head -3 | cut -d: -f1"
set top = ( `$largest` )
set top1 = $top[1]
set top2 = $top[2]
set top3 = $top[3]
let noise_top1_pct = 100*($top1/onoise_spectrum)^2
let noise_top2_pct = 100*($top2/onoise_spectrum)^2
let noise_top3_pct = 100*($top3/onoise_spectrum)^2
echo noise contributor 1: $top1
echo noise contributor 2: $top2
echo noise contributor 3: $top3
print noise_top1_pct noise_top2_pct noise_top3_pct
.endc
.end
