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
* ngspice cannot list vectors: names come from display, in chunks (backquote output is bounded)
display > vectors.txt
set noglob
* device totals, without their generators (id, 1overf, rd and so on)
set devices = "grep -o 'onoise[._][^:]*:' vectors.txt | grep -v -e [.]1overf: -e [.]id: -e [.]ig[bds]: -e [.]rb[dps][bds]: -e [.]r[dgs]: -e _thermal -e _1overf -e spectrum | tr -d :[:blank:]"
set count = `$devices | grep -c .`
let top = 0*vector(3)
set top1 = none
set top2 = none
set top3 = none
let first = 1
while first <= $count
  let last = first + 199
  set lines = "$&first,$&last"p
  set chunk = ( `$devices | sed -n $lines` )
  foreach name $chunk
    let share = 100*($name/onoise_spectrum)^2
    if share > top[2]
      if share > top[1]
        set top3 = $top2
        let top[2] = top[1]
        if share > top[0]
          set top2 = $top1
          let top[1] = top[0]
          set top1 = $name
          let top[0] = share
        else
          set top2 = $name
          let top[1] = share
        end
      else
        set top3 = $name
        let top[2] = share
      end
    end
  end
  let first = first + 200
end
let noise_top1_pct = top[0]
let noise_top2_pct = top[1]
let noise_top3_pct = top[2]
echo noise contributor 1: $top1
echo noise contributor 2: $top2
echo noise contributor 3: $top3
print noise_top1_pct noise_top2_pct noise_top3_pct
.endc
.end
