* model_replicas: chord current of each kind of converter replica against V_AB, at five tail currents from ilow to ihigh
.param va=0.7 ilow=1u ihigh=4u vab=35m
.csparam ilow={ilow}
.csparam ihigh={ihigh}
.csparam vab={vab}
.csparam va={va}

* supply
VDD VDD 0 {vdd}

* converter replicas between A and B around the comparator's level; input pairs idle at mid-rail
XPAIRS MID MID VDD VDD 0 0 SN SP SNS VDD SPS 0 A B SNR SPR VDD 0 pairs
VMID MID 0 {vdd/2}
ISN SN 0 1u
ISP VDD SP 1u
ISNS SNS 0 1u
ISPS VDD SPS 1u
VA A 0 {va}
VB B 0 {va}

* replica tails: the kind under test at its current, the other kind idling at 1 nA
ISNR SNR 0 {ilow}
ISPR VDD SPR 1n

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
set num_threads=1
set wr_vecnames

* five tail currents a constant ratio apart, V_AB of 1 mV for the slope and the balance level and 1.5 times it for the shape
let currents = 5
let ratio = (ihigh/ilow)^(1/(currents - 1))
let volts = vector(3)
let volts[0] = 1e-3
let volts[1] = vab
let volts[2] = 1.5*vab
let rows = 2*currents*3
let kind = vector(rows)
let tail = vector(rows)
let vdiff = vector(rows)
let chord = vector(rows)
let row = 0
let which = 0
while which < 2
  let level = 0
  while level < currents
    let current = ilow*ratio^level
    let current_n = 1e-9 + (current - 1e-9)*(which = 0)
    let current_p = 1e-9 + (current - 1e-9)*(which = 1)
    alter ISNR dc = $&current_n
    alter ISPR dc = $&current_p
    let point = 0
    while point < 3
      let half = volts[point]/2
      let level_a = va + half
      let level_b = va - half
      alter VA dc = $&level_a
      alter VB dc = $&level_b
      op
      let kind[row] = which
      let tail[row] = current
      let vdiff[row] = v(a) - v(b)
      let chord[row] = i(vb) - i(va)
      destroy
      let row = row + 1
      let point = point + 1
    end
    let level = level + 1
  end
  let which = which + 1
end

* write the table
setplot const
setscale kind
wrdata replicas.dat tail vdiff chord
.endc
.end
