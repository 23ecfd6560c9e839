* model_loop: the pairs' gm at their drains, the tail, converter and comparator bias currents, the sense mirrors' gm/Id and the pairs' drain and source levels over common mode, the loop cut at the tails' control
.include $ROOT/benches/codes.sp
.param rng=1 trim=8 cmstep=0.08 margin=0.05 va=0.7
.param ictl1=0.6u ictl2=1.2u ictl3=2.4u ictl4=4.8u ictl5=9.6u
.csparam ictl1={ictl1}
.csparam ictl2={ictl2}
.csparam ictl3={ictl3}
.csparam ictl4={ictl4}
.csparam ictl5={ictl5}
VSTEP STEP 0 {cmstep}
VMARGIN MARGIN 0 {margin}

* supply, and 10 uA into IBIAS from its own bench supply
VDD VDD 0 {vdd}
VBIAS BIASSUPPLY 0 {vdd}
IBIAS BIASSUPPLY IBIAS 10u

* input pairs and tails, 0 V probes on the tail, sense and converter currents
XPAIRS INP INN PDN1 PDN2 PDP1 PDP2 PSN PSP SNS DNS SPS DPS A B PSNR PSPR VDD 0 pairs
XTAILS TSN TSP SNS SPS VBN VBP VDD 0 tails
VSN PSN TSN 0
VSP TSP PSP 0
VPN1 DN1 PDN1 0
VPN2 DN2 PDN2 0
VPP1 PDP1 DP1 0
VPP2 PDP2 DP2 0

* sense mirrors and dynamic bias, with A and B held at the comparator's level in place of MP26 and MP27
XSENSE DNS DPS GSNR GSPR DYN VDD 0 gm_sense
VSNR PSNR GSNR 0
VSPR GSPR PSPR 0
XDYN A B DYN BDYN REN0 REN1 VDD 0 dyn_bias
VA A 0 {va}
VB B 0 {va}

* summing stage with its tail control held off, so the tails follow ICTL alone
XSUM O1 O2 VDD VDD VBN VBP BSUM REN0 REN1 VDD 0 comp_sum
ICTL VDD VBN {ictl1}

* signal path and bias, test mode off and bias present (TESTH and CUTH low, TESTB and CUTB high)
XFOLD DN1 DN2 DP1 DP2 GP GN BFOLD 0 VDD MS1 MS2 RB0 RB1 RB2 RB3 VDD 0 fold
XCLASSAB GP GN BAB VDD 0 classab
XOUTPUT GP GN OUT DN1 DP1 0 VDD 0 VDD VDD 0 output
XRET VBN VBP DN1 DN2 DP1 DP2 INP INN VDD 0 returns
XFRES MS1 MS2 RB0 RB1 RB2 RB3 0 fold_res
XBIAS IBIAS BFOLDB BAB VDD 0 bias
VFOLD BFOLDB BFOLD 0
XIB BSUM BDYN BCOMP 0 VDD 0 ib_ptat
VCOMP VDD BCOMP 0

* load, and a servo into GP holding OUT at VDD/2 as in the gm bench
VMID MID 0 {vdd/2}
RLOAD OUT MID 50k
CLOAD OUT 0 10p
GSERVO 0 SERVO OUT MID 1m
VSERVO SERVO GP 0

* inputs through 1 kOhm around the common mode, differential 1 V in the small-signal run
VCM COMMON 0 0.9
VHALF HALF 0 0 ac 0.5
BINP INPS 0 V = V(COMMON) + V(HALF)
BINN INNS 0 V = V(COMMON) - V(HALF)
RINP INPS INP 1k
RINN INNS INN 1k

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15
* keepopinfo: ac's own operating point is read, so no op runs beside it
.options noopiter gminfactor=2 keepopinfo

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
let controls = vector(5)
let controls[0] = ictl1
let controls[1] = ictl2
let controls[2] = ictl3
let controls[3] = ictl4
let controls[4] = ictl5

* sweep the common mode as the gm bench does, each point at every control current
let points = floor((supply - 2*first)/step + 0.5) + 1
let rows = 5*points
let cm = vector(rows)
let ictl = vector(rows)
let vid = vector(rows)
let in = vector(rows)
let ip = vector(rows)
let tailn = vector(rows)
let tailp = vector(rows)
let convn = vector(rows)
let convp = vector(rows)
let biasa = vector(rows)
let biasb = vector(rows)
let fold = vector(rows)
let dn = vector(rows)
let dp = vector(rows)
let sn = vector(rows)
let sp = vector(rows)
let gidp12 = vector(rows)
let gidn14 = vector(rows)
let gidn12 = vector(rows)
let gidp14 = vector(rows)
let row = 0
let index = 0
while index < points
  let common_mode = first + (supply - 2*first)*index/(points - 1)
  alter VCM dc = common_mode
  let level = 0
  while level < 5
    let control = controls[level]
    alter ICTL dc = control
    * read each pair's gm from the 1 Hz small-signal response
    ac lin 1 1 1
    let vid[row] = real(v(inp) - v(inn))
    let in[row] = real(i(vpn1) - i(vpn2))
    let ip[row] = real(i(vpp1) - i(vpp2))
    * gm/Id of the sense mirrors' diodes, N side then P side
    let gidp12[row] = @m.xsense.xmp12.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xsense.xmp12.msky130_fd_pr__pfet_01v8_lvt[id])
    let gidn14[row] = @m.xsense.xmn14.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xsense.xmn14.msky130_fd_pr__nfet_01v8[id])
    let gidn12[row] = @m.xsense.xmn12.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xsense.xmn12.msky130_fd_pr__nfet_01v8_lvt[id])
    let gidp14[row] = @m.xsense.xmp14.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xsense.xmp14.msky130_fd_pr__pfet_01v8[id])
    destroy
    * read the bias currents at the operating point that ac solved first, kept by keepopinfo
    setplot op1
    let cm[row] = common_mode
    let ictl[row] = control
    let tailn[row] = i(vsn)
    let tailp[row] = i(vsp)
    let convn[row] = i(vsnr)
    let convp[row] = i(vspr)
    let biasa[row] = i(va)
    let biasb[row] = i(vb)
    let fold[row] = i(vfold)
    let dn[row] = v(dn1)
    let dp[row] = v(dp1)
    let sn[row] = v(psn)
    let sp[row] = v(psp)
    destroy
    let row = row + 1
    let level = level + 1
  end
  let index = index + 1
end

* write the table
setplot const
setscale cm
wrdata loop.dat ictl vid in ip tailn tailp convn convp biasa biasb fold dn dp sn sp gidp12 gidn14 gidn12 gidp14
.endc
.end
