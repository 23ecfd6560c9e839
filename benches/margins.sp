* margins: the design review's operating-point margins at 200 uA/V, trim 15, at both common-mode ends
.include $ROOT/benches/dut.sp
.param rng=2 trim=15

* unity follower; the input is moved in .control
VIN SOURCE 0 {vdd/2}
RINP SOURCE INP 1k
VFB OUT INN 0

* probe copies of MN01, MP01 and the comparator, terminals copied from the drawn cells' nodes
* (devices inside drawn cells are renumbered when extracted, so they give no @m probes)
ENDRAIN NDRAIN 0 xdut.pdn1 0 1
ENSOURCE NSOURCE 0 xdut.sn 0 1
EPDRAIN PDRAIN 0 xdut.pdp1 0 1
EPSOURCE PSOURCE 0 xdut.sp 0 1
EGATE GATE 0 INP 0 1
XPROBEN NDRAIN GATE NSOURCE NSOURCE sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24
* MP01's n-well at VDD
XPROBEP PDRAIN GATE PSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=48
EO1 CO1 0 xdut.o1 0 1
EO2 CO2 0 xdut.o2 0 1
EGP1 CGP1 0 xdut.gp1 0 1
EGM1 CGM1 0 xdut.gm1 0 1
EA CA 0 xdut.a 0 1
EB CB 0 xdut.b 0 1
EC CC 0 xdut.c 0 1
ED CD 0 xdut.d 0 1
XPROBE26 CO1 CGP1 CA CA sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20
XPROBE27 CO2 CGM1 CB CB sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20
XPROBE28 CO1 CGM1 CC CC sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20
XPROBE29 CO2 CGP1 CD CD sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20

.control
set num_threads=1
op
set supply_volts = $&v(vdd)
let cascode_nominal = abs(@m.xdut.xfold.xmpcascode2.msky130_fd_pr__pfet_01v8[id])
set cascode_nominal_amps = $&cascode_nominal
destroy
let supply = $supply_volts
let msv = vector(4)
let replica = vector(8)
let cascode = vector(16)
let current = vector(16)
let pair = vector(2)
let stage = vector(2)
let headroom = vector(16)
let comparator = vector(16)
let fold = vector(16)
let ends = vector(4)
let ends[0] = 0.05
let ends[1] = 0.1
let ends[2] = supply - 0.1
let ends[3] = supply - 0.05
let index = 0
while index < 4
  let level = ends[index]
  alter VIN dc = level
  op
  * F1: MS1, MS2 against MS3 (Ib)
  let ms1 = @m.xdut.xdyn.xms1.msky130_fd_pr__pfet_01v8_lvt[id]
  let ms2 = @m.xdut.xdyn.xms2.msky130_fd_pr__pfet_01v8_lvt[id]
  let ms = 100*ms1/@m.xdut.xcbias.xms3.msky130_fd_pr__pfet_01v8_lvt[id]
  if ms2 < ms1
    let ms = 100*ms2/@m.xdut.xcbias.xms3.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  set value = $&ms
  * F6: replica tails
  let rn = 1000*(abs(@m.xdut.xsense.xmn18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsense.xmn18.msky130_fd_pr__nfet_01v8[vdsat]))
  let rp = 1000*(abs(@m.xdut.xsense.xmp18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsense.xmp18.msky130_fd_pr__pfet_01v8[vdsat]))
  * F7: pairs at the common-mode ends where they carry gmT alone, cascodes everywhere
  let pn = 1000*(v(xdut.pdn1) - v(xdut.sn) - abs(@m.xproben.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let pp = 1000*(v(xdut.sp) - v(xdut.pdp1) - abs(@m.xprobep.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let c1 = 1000*(abs(@m.xdut.xfold.xmpcascode1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfold.xmpcascode1.msky130_fd_pr__pfet_01v8[vdsat]))
  let c2 = 1000*(abs(@m.xdut.xfold.xmpcascode2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfold.xmpcascode2.msky130_fd_pr__pfet_01v8[vdsat]))
  let c3 = 1000*(abs(@m.xdut.xfold.xmncascode1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xmncascode1.msky130_fd_pr__nfet_01v8[vdsat]))
  let c4 = 1000*(abs(@m.xdut.xfold.xmncascode2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xmncascode2.msky130_fd_pr__nfet_01v8[vdsat]))
  let i1 = abs(@m.xdut.xfold.xmpcascode1.msky130_fd_pr__pfet_01v8[id])
  let i2 = abs(@m.xdut.xfold.xmpcascode2.msky130_fd_pr__pfet_01v8[id])
  let i3 = abs(@m.xdut.xfold.xmncascode1.msky130_fd_pr__nfet_01v8[id])
  let i4 = abs(@m.xdut.xfold.xmncascode2.msky130_fd_pr__nfet_01v8[id])
  * R9: comparator Vsd, and Vsd - Vsdsat from the probe copies
  let h26 = 1000*(v(xdut.a) - v(xdut.o1))
  let h27 = 1000*(v(xdut.b) - v(xdut.o2))
  let h28 = 1000*(v(xdut.c) - v(xdut.o1))
  let h29 = 1000*(v(xdut.d) - v(xdut.o2))
  let k26 = h26 - 1000*abs(@m.xprobe26.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let k27 = h27 - 1000*abs(@m.xprobe27.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let k28 = h28 - 1000*abs(@m.xprobe28.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let k29 = h29 - 1000*abs(@m.xprobe29.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  * R9: fold mirror and PMOS sources
  let f1 = 1000*(abs(@m.xdut.xfold.xmnmirror1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xmnmirror1.msky130_fd_pr__nfet_01v8[vdsat]))
  let f2 = 1000*(abs(@m.xdut.xfold.xmnmirror2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xmnmirror2.msky130_fd_pr__nfet_01v8[vdsat]))
  let f3 = 1000*(abs(@m.xdut.xfold.xmpsource1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmpsource1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let f4 = 1000*(abs(@m.xdut.xfold.xmpsource2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmpsource2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  * F8: second-stage gain, GP and GN moving together through the class-AB control
  let gm2 = @m.xdut.xoutput.xmpout.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xoutput.xmnout.msky130_fd_pr__nfet_01v8_lvt[gm]
  let go2 = @m.xdut.xoutput.xmpout.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xoutput.xmnout.msky130_fd_pr__nfet_01v8_lvt[gds] + 1/50k
  let a2 = gm2/go2
  set rn_value = $&rn
  set rp_value = $&rp
  set pn_value = $&pn
  set pp_value = $&pp
  set cmin_value = $&c1
  set c2_value = $&c2
  set c3_value = $&c3
  set c4_value = $&c4
  set i1_value = $&i1
  set i2_value = $&i2
  set i3_value = $&i3
  set i4_value = $&i4
  set a2_value = $&a2
  set h_values = ( $&h26 $&h27 $&h28 $&h29 )
  set k_values = ( $&k26 $&k27 $&k28 $&k29 )
  set f_values = ( $&f1 $&f2 $&f3 $&f4 )
  echo margins at $&level V: ms $value % replica $rn_value $rp_value mV pairs $pn_value $pp_value mV cascodes $cmin_value $c2_value $c3_value $c4_value mV a2 $a2_value
  echo margins at $&level V: comparator Vsd $h_values mV, less Vsdsat $k_values mV, fold mirror and sources $f_values mV
  destroy
  let msv[index] = $value
  let headroom[4*index] = $h_values[1]
  let headroom[4*index + 1] = $h_values[2]
  let headroom[4*index + 2] = $h_values[3]
  let headroom[4*index + 3] = $h_values[4]
  let comparator[4*index] = $k_values[1]
  let comparator[4*index + 1] = $k_values[2]
  let comparator[4*index + 2] = $k_values[3]
  let comparator[4*index + 3] = $k_values[4]
  let fold[4*index] = $f_values[1]
  let fold[4*index + 1] = $f_values[2]
  let fold[4*index + 2] = $f_values[3]
  let fold[4*index + 3] = $f_values[4]
  let replica[2*index] = $rn_value
  let replica[2*index + 1] = $rp_value
  let cascode[4*index] = $cmin_value
  let cascode[4*index + 1] = $c2_value
  let cascode[4*index + 2] = $c3_value
  let cascode[4*index + 3] = $c4_value
  let current[4*index] = 100*$i1_value/$cascode_nominal_amps
  let current[4*index + 1] = 100*$i2_value/$cascode_nominal_amps
  let current[4*index + 2] = 100*$i3_value/$cascode_nominal_amps
  let current[4*index + 3] = 100*$i4_value/$cascode_nominal_amps
  if index = 0
    let pair[0] = $pp_value
  end
  if index = 3
    let pair[1] = $pn_value
  end
  if index = 1
    let stage[0] = $a2_value
  end
  if index = 2
    let stage[1] = $a2_value
  end
  let index = index + 1
end
let ms_min_pct = vecmin(msv)
let replica_margin_mv = vecmin(replica)
let pair_margin_mv = vecmin(pair)
let cascode_margin_mv = vecmin(cascode)
let cascode_min_pct = vecmin(current)
let a2_min = vecmin(stage)
let comp_headroom_mv = vecmin(headroom)
let comp_margin_mv = vecmin(comparator)
let fold_margin_mv = vecmin(fold)
print ms_min_pct replica_margin_mv pair_margin_mv cascode_margin_mv cascode_min_pct a2_min comp_headroom_mv comp_margin_mv fold_margin_mv
.endc
.end
