* rref_block: tap ratios of every string, R(C or D to tap k) against R(to tap 8), each string's far end grounded

* the trim law: R(to tap k)/R(to tap 8) = (1 + 0.025 (k - 8))^(-1/track), track as in cells/rref.py
.csparam track=0.93

* drive both sides from VDD/2; tap 0 ends every string, so each string carries its own current
VC C 0 {vdd/2}
VD D 0 {vdd/2}
VR1S1 r1_string1_tap0 0 0
VR1S2 r1_string2_tap0 0 0
VR1S3 r1_string3_tap0 0 0
VR1S4 r1_string4_tap0 0 0
VR2S1 r2_string1_tap0 0 0
VR2S2 r2_string2_tap0 0 0
VR2S3 r2_string3_tap0 0 0
VR2S4 r2_string4_tap0 0 0

XDUT C D 0
+ r1_string1_tap0 r1_string1_tap1 r1_string1_tap2 r1_string1_tap3 r1_string1_tap4 r1_string1_tap5 r1_string1_tap6 r1_string1_tap7 r1_string1_tap8 r1_string1_tap9 r1_string1_tap10 r1_string1_tap11 r1_string1_tap12 r1_string1_tap13 r1_string1_tap14 r1_string1_tap15
+ r1_string2_tap0 r1_string2_tap1 r1_string2_tap2 r1_string2_tap3 r1_string2_tap4 r1_string2_tap5 r1_string2_tap6 r1_string2_tap7 r1_string2_tap8 r1_string2_tap9 r1_string2_tap10 r1_string2_tap11 r1_string2_tap12 r1_string2_tap13 r1_string2_tap14 r1_string2_tap15
+ r1_string3_tap0 r1_string3_tap1 r1_string3_tap2 r1_string3_tap3 r1_string3_tap4 r1_string3_tap5 r1_string3_tap6 r1_string3_tap7 r1_string3_tap8 r1_string3_tap9 r1_string3_tap10 r1_string3_tap11 r1_string3_tap12 r1_string3_tap13 r1_string3_tap14 r1_string3_tap15
+ r1_string4_tap0 r1_string4_tap1 r1_string4_tap2 r1_string4_tap3 r1_string4_tap4 r1_string4_tap5 r1_string4_tap6 r1_string4_tap7 r1_string4_tap8 r1_string4_tap9 r1_string4_tap10 r1_string4_tap11 r1_string4_tap12 r1_string4_tap13 r1_string4_tap14 r1_string4_tap15
+ r2_string1_tap0 r2_string1_tap1 r2_string1_tap2 r2_string1_tap3 r2_string1_tap4 r2_string1_tap5 r2_string1_tap6 r2_string1_tap7 r2_string1_tap8 r2_string1_tap9 r2_string1_tap10 r2_string1_tap11 r2_string1_tap12 r2_string1_tap13 r2_string1_tap14 r2_string1_tap15
+ r2_string2_tap0 r2_string2_tap1 r2_string2_tap2 r2_string2_tap3 r2_string2_tap4 r2_string2_tap5 r2_string2_tap6 r2_string2_tap7 r2_string2_tap8 r2_string2_tap9 r2_string2_tap10 r2_string2_tap11 r2_string2_tap12 r2_string2_tap13 r2_string2_tap14 r2_string2_tap15
+ r2_string3_tap0 r2_string3_tap1 r2_string3_tap2 r2_string3_tap3 r2_string3_tap4 r2_string3_tap5 r2_string3_tap6 r2_string3_tap7 r2_string3_tap8 r2_string3_tap9 r2_string3_tap10 r2_string3_tap11 r2_string3_tap12 r2_string3_tap13 r2_string3_tap14 r2_string3_tap15
+ r2_string4_tap0 r2_string4_tap1 r2_string4_tap2 r2_string4_tap3 r2_string4_tap4 r2_string4_tap5 r2_string4_tap6 r2_string4_tap7 r2_string4_tap8 r2_string4_tap9 r2_string4_tap10 r2_string4_tap11 r2_string4_tap12 r2_string4_tap13 r2_string4_tap14 r2_string4_tap15
+ rref

.control
set num_threads=1
op
* find the worst tap of the eight strings
let worst = 0
* side 1 hangs from C, side 2 from D
foreach side 1 2
  let top = (2 - $side)*v(c) + ($side - 1)*v(d)
  foreach s 1 2 3 4
    let drop8 = top - v(r{$side}_string{$s}_tap8)
    foreach k 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
      let err = abs((top - v(r{$side}_string{$s}_tap{$k}))/drop8 - (1 + 0.025*($k - 8))^(-1/track))
      if err > worst
        let worst = err
      end
    end
  end
end
let tap_err_pct = 100*worst
print tap_err_pct
.endc
.end
