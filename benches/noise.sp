* noise: input-referred noise of the unity follower from one .noise sweep, 0.1 Hz to 100 kHz: the density at 10 kHz
* and at 10 Hz with the three largest contributors at each, the rms over 0.5 to 150 Hz and the spectrum (noise.dat)
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm={vdd/2}

* follower at common mode cm; the 1 kOhm source adds 4 nV/rtHz
VIN SOURCE 0 {cm} ac 1
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
let vn_nv = 0
let vn10_nv = 0
let lf_uvrms = 0

* one sweep with every point's contributors, so one operating point for all; at 3 points a decade lf_uvrms
* is within 0.1 % of the same sweep at 100 points (0.6 % at 1), at tt at each common mode
let ppd = 3
noise v(out) VIN dec $&ppd 0.1 100k 1
setplot noise1
let i10 = 2*ppd
let i10k = 5*ppd
let vn_nv = inoise_spectrum[i10k]*1e9
print vn_nv
let vn10_nv = inoise_spectrum[i10]*1e9
print vn10_nv

* rms over 0.5 to 150 Hz: trapezoids over ln f of S f, which is flat for 1/f noise, the band edges
* interpolated between their neighbours
let s_f = inoise_spectrum^2*frequency
let lnf = ln(frequency)
let lo = floor(ppd*log10(0.5/0.1))
let hi = floor(ppd*log10(150/0.1))
let s_f_lo = s_f[lo] + (s_f[lo+1] - s_f[lo])*(ln(0.5) - lnf[lo])/(lnf[lo+1] - lnf[lo])
let s_f_hi = s_f[hi] + (s_f[hi+1] - s_f[hi])*(ln(150) - lnf[hi])/(lnf[hi+1] - lnf[hi])
let inner = (s_f[lo+1,hi-1] + s_f[lo+2,hi])*(lnf[lo+2,hi] - lnf[lo+1,hi-1])/2
let edges = (s_f_lo + s_f[lo+1])*(lnf[lo+1] - ln(0.5))/2 + (s_f[hi] + s_f_hi)*(ln(150) - lnf[hi])/2
let lf_uvrms = 1e6*sqrt(mean(inner)*length(inner) + edges)
print lf_uvrms

* input noise density for the datasheet
let density_nv = inoise_spectrum*1e9
set wr_vecnames
set wr_singlescale
wrdata noise.dat density_nv

* contributors: share of the output noise power
let noise_top1_pct = 0
let noise_top2_pct = 0
let noise_top3_pct = 0
let lf_top1_pct = 0
let lf_top2_pct = 0
let lf_top3_pct = 0
set top1 = none
set top2 = none
set top3 = none
* every vector at full precision, one a line, in one print, since a lookup by name costs 4 ms among the
* plot's 8800 vectors; then the device totals, without their generators (id, 1overf, rd and so on), at one
* point by magnitude, the first of equals first (setcs keeps case; set drops blanks at =)
set noglob
set digits = $numdgt
set numdgt = 17
set width = 1000000
print line all > vectors.txt
set numdgt = $digits
unset width
setcs totals = "grep '^onoise[._]' vectors.txt | sed 's/ [=] ( */: /' | grep -v -e [.]1overf: -e [.]id: -e [.]ig[bds]: -e [.]rb[dps][bds]: -e [.]r[dgs]: -e _thermal -e _1overf -e spectrum"

* 10 kHz: tab field i + 1 holds point i
let field = i10k + 1
setcs largest = "$totals | cut -f 1,$&field --output-delimiter=' ' | LC_ALL=C sort -s -g -r -k3,3 | head -3 | cut -d: -f1"
set top = ( `$largest` )
set top1 = $top[1]
set top2 = $top[2]
set top3 = $top[3]
let share = 100*($top1/onoise_spectrum)^2
let noise_top1_pct = share[i10k]
let share = 100*($top2/onoise_spectrum)^2
let noise_top2_pct = share[i10k]
let share = 100*($top3/onoise_spectrum)^2
let noise_top3_pct = share[i10k]
echo noise contributor 1: $top1
echo noise contributor 2: $top2
echo noise contributor 3: $top3
print noise_top1_pct noise_top2_pct noise_top3_pct

* 10 Hz
let field = i10 + 1
setcs largest = "$totals | cut -f 1,$&field --output-delimiter=' ' | LC_ALL=C sort -s -g -r -k3,3 | head -3 | cut -d: -f1"
set top = ( `$largest` )
set top1 = $top[1]
set top2 = $top[2]
set top3 = $top[3]
let share = 100*($top1/onoise_spectrum)^2
let lf_top1_pct = share[i10]
let share = 100*($top2/onoise_spectrum)^2
let lf_top2_pct = share[i10]
let share = 100*($top3/onoise_spectrum)^2
let lf_top3_pct = share[i10]
echo noise contributor 1 at 10 Hz: $top1
echo noise contributor 2 at 10 Hz: $top2
echo noise contributor 3 at 10 Hz: $top3
print lf_top1_pct lf_top2_pct lf_top3_pct
.endc
.end
