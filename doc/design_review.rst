Design review
=============

The plan was reviewed before any circuit existed (findings F1 to F8), a second reading of the plan raised
three more cases (C1 to C3), the first landing of the whole circuit was reviewed by reading every cell
and bench and by benches written apart from the project's own (R1 to R9), and a third review added R10 to
R14, of which R11 (the test-mode reading) has its fix in the circuit and R10, R12, R13 and R14 are still
open. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its figure now.

Figures come from the clean-clone run of ``bash .ci/run`` on commit 345bb7c (17 min 43 s on 8 cores), its
signoff/bulrail.toml part for the amplifier and signoff/pairs.toml, comparator.toml and rref.toml for the
drawn leaves. The amplifier's rows simulate pairs, comparator and rref from their extracted views (Magic's
netlist with each device's fingers merged, all its capacitance kept) and the other leaves as schematics with
estimated wire loads; the R3 figures are on Magic's own netlist of each leaf.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - figure now
   * - F1
     - MS1/MS2 = Ib + In/4 - Ip/4 clips at 200 uA/V with the P pair alone, and comp_sum can starve at power-up
     - high
     - Ib switched with the range (5, 7.5, 10 uA); Ib comes from ib_ptat, so Ib and the pair currents scale alike with temperature and resistor corner; MS1, MS2 one large device each; clamped tail control
     - row review_f1_dynamic_bias (margins bench, limit 40 %); row startup at 0.05 V, VDD/2, VDD-0.05 V
     - 64.7 % at ss_cold_reslow (limit 40 %); startup met, 26.3 us at ss_cold 0.05
   * - F2
     - the converter sets a chord, not gm; the code means drift apart
     - high
     - pairs and replicas in weak inversion; Ib by range keeps V_AB the same at every code; dV PTAT from lvt diodes; Ib PTAT over res_high_po, so x = V_AB/(2 n Ut) holds over temperature
     - trim bench: trimmed_100_pct, trimmed_150_pct, trimmed_200_pct after the 150 trim (row trim_err)
     - trimmed codes within 4.19 % at ss_cold_reslow sample 14 (row trim_err, met)
   * - F3
     - quarter-scale replicas make the mismatch budget fail
     - high
     - P pairs 960 um2, replicas 240 um2, comparator 800 um2 a device; range switched at the references
     - row trim_err (20 samples, five corners); the trim bench prints untrimmed_pct and trim_code of each sample
     - trim_err 4.19 % at ss_cold_reslow sample 14; untrimmed sigma 2.7 to 3.6 % a corner in the draws of this netlist (2.1 to 2.9 % in those of commit b8afd82)
   * - F4
     - the input offset budget matched no stated size
     - medium
     - pair sizes of F3; fold sources and mirror of large area
     - row offset_sigma (30 samples, seven common modes, three corners)
     - 1.71 mV at ss_cold 0.05, sigma of 30 samples; all 630 runs converge at default tolerances
   * - F5
     - the overlap figure could read half of gmT from a pair that is off
     - medium
     - gm_n and gm_p read at the pairs' own drains through 0 V probes in amp
     - tests/cases/tail_off.sp in tests/test_gmx.py must give overlap 0 (swept as the gm bench sweeps)
     - passes
   * - F6
     - the converter's headroom closes at the rails at 1.62 V, ss_cold
     - high
     - weak inversion, low-Vdsat replica tails, A and B centred by comp_bias
     - row review_f6_replica_tails (margins bench, limit 50 mV)
     - 160 mV at ss_cold_reslow
   * - F7
     - the fold was sized for 150 uA/V and starves at 200
     - medium
     - 22.6 uA a fold branch against at most 12 uA a pair device; fold levels from self-cascodes with no resistor, so DP and VDD - DN follow the devices' Vdsat and not the resistor corner; the class-AB replicas at 1/24 for MPOUT's Vsg at the bottom rail
     - rows review_f7_pairs, review_f7_cascodes, review_f7_cascode_current (margins bench)
     - cascode current 75.8 % at ss_cold_reslow; pairs 56.3 mV at ff_hot_reshigh; cascodes 54.3 mV at ff_hot
   * - F8
     - the output stage is in triode at the rail common modes
     - high
     - output devices with low Vdsat, Iq near 60 uA
     - rows ugf and pm at 0.1 V and VDD-0.1 V; row review_f8_second_stage (limit 10)
     - second-stage gain 5.05 at ff_hot (pending; four attempts in the design failures document, out of reach with an lvt pfet at 0.1 V of Vsd); with Cc 3.2 pF a gate, PM 61.2 deg at ff_hot vdd/2 and UGF 2.16 MHz at ff_hot_reshigh vdd-0.1, both met
   * - C1
     - the production trim needs gmT, and no pin gives it; a trim by UGF rests on Cc
     - high
     - pin TEST: the output devices cut, GP and GN to OUT, the fold's levels raised; a tester holding OUT at VDD/2 reads gmT as dIout/dVid over one common-mode sweep, and the trim picks the code against 150 uA/V times the characterised reading ratio (README, Production trim)
     - trim bench: the code comes from the test-mode reading (row trim_err); reading_err_pct and row review_r11_reading_spread (R11)
     - trim_err 4.19 % at ss_cold_reslow sample 14, met; the reading is 1.35 to 2.48 % under gmT at the drains
   * - C2
     - the follower's phase margin was budgeted at 150 uA/V only
     - medium
     - the output stage and Rz are checked at every range code
     - the follower bench prints pm_deg at 100, 150 and 200 uA/V for each common mode, all judged by row pm
     - 61.2 deg at ff_hot vdd/2, worst over the three codes
   * - C3
     - current-source mismatch in comp_sum, MS1 to MS4 was outside the gmT budget and changed with the range code
     - high
     - comp_sum takes REN0/REN1; every range switch sits on a reference diode; each matched source is one large device; the O1/O2 sinks at 96/16 um and the mirror load at 16/8 um (R7)
     - row trim_err, trimmed codes 100 and 200
     - see F3
   * - R1
     - gmT flatness was judged without mismatch
     - high
     - the N/P converter-factor term (R1's largest nominal share) was removed by the N sense ratio 1.05/4; the sense diodes (gm_sense XMP12/13, XMN12/13) at L = 6 and four times the area, Cgm 12.8 pF for the gm loop's margin (a redraw of the samples had read 8.28 %)
     - row review_r1_trimmed_flatness: flatness of every sample after its own trim, every code, five corners, 20 samples (80 mV steps)
     - 6.36 % at ss_cold sample 15, 100 samples
   * - R2
     - the transconductance reaching the output is 4 to 9 % below gmT at the drains, and moves with common mode
     - high
     - not fixed: nine regulated-cascode attempts, the best unstable, and four fold-level attempts (design failures document); a weak-inversion mirror at Vds = DP loses about n exp(-DP/Ut), so 2 % needs DP near 130 mV at 85 C where the P pair at 0.05 V allows 97 mV
     - gm bench prints gout_min_us, gout_max_us and loss_pct; row review_r2_fold_loss (limit 2 %)
     - loss 9.69 % at ss_cold_reslow 200 uA/V (pending)
   * - R3
     - the core could not be drawn with matched devices sharing a well
     - high
     - one well a body net; pairs interdigitated ABBA in their own wells, the N wells isolated over deep n-well; the comparator as A B B A / C D D C halves in wells of their own source; Rref strings of both sides interleaved R1 R2 R2 R1 with dummies
     - signoff/pairs.toml, comparator.toml, rref.toml: DRC, LVS and one row each on Magic's netlist; the amplifier's rows run on each leaf's merged extracted view (layout/merge.py, `make extracted`)
     - pairs, comparator and rref: DRC clean in KLayout and Magic, LVS match; comparator offset 0.705 mV sigma (limit 0.707), pairs offset 0.349 mV (limit 0.5), tap ratio 0.0163 % (limit 0.05, Rs 85.8 kOhm)
   * - R4
     - the P pair runs out of Vds at the bottom rail at ff with res high; MOS and resistor corners were paired one way
     - high
     - corners ss_cold_reslow and ff_hot_reshigh added to every row; the fold's DP level from a self-cascode with no resistor, so it follows the mirror's Vdsat and not the resistor corner (F7)
     - every row at five corners; the gm sweep judged from 0.05 V
     - gmt_flat 7.17 % at ff_hot_reshigh 100 uA/V (5.76 % before the sense diodes went to L = 6, R1); P pair 56.3 mV at ff_hot_reshigh
   * - R5
     - gmT drifted with temperature twice as much as Rref does
     - high
     - the comparator's Ib from ib_ptat (n Ut ln 4 over a res_high_po of the Rref kind), so G = gmf Rref and x hold over temperature; the P converter replicas' n-well at VDD, so they stay in saturation hot on the ff process, and the P sense tail at 0.9/4 to level gmT between the rails again
     - drift bench: trim at 27 C and 1.8 V, every code at -20 C and 85 C, five corners; row review_r5_trimmed_drift (+/-5 %)
     - 6.26 % at ff_hot_reshigh (pending; 14.1 % before the replicas' well moved to VDD): Rref 3.2 %, sense mirrors 1.2 %, P replicas' slope factor 1 % (design failures document, three attempts)
   * - R6
     - input noise was judged at VDD/2 only; 1/f noise of the fold mirror dominates
     - medium
     - not fixed with the fold (R2); the bench now covers the common-mode ends
     - noise bench at 0.05 V, VDD/2, VDD-0.05 V printing its three largest contributors; stretch row review_r6_noise
     - 130 nV/rtHz at ff_hot_reshigh 0.05 (stretch); xfold.xmnmirror1/2 give the largest shares
   * - R7
     - the trim margin rested on comp_sum's sinks
     - medium
     - the sensitivity bench (`make sensitivity`) put comp_sum's O1/O2 sinks and mirror load first, about 2 % of gmT sigma each: both at four times the area (same W/L), predicted sigma 5.0 % (runs by hand on the old sizes) to 3.47 % (`make sensitivity` on commit db7f2c4); Rs 82.3 kOhm centres the crossed corners
     - row trim_err (design aim 4 %)
     - trim_err 4.19 % at ss_cold_reslow sample 14, over the 4 % design aim; the model's error budget (model bench, budget_*_pct) carries comp_sum and the sense mirrors
   * - R8
     - large steps into a one-pair region slew slowly; settling moves with common mode
     - medium
     - not fixed (F8, fold); floors set from today's figures
     - step bench at 0.1 V, VDD/2, VDD-0.1 V: rows review_r8_settling (<= 1250 ns), review_r8_slew_up (>= 0.5 V/us) and review_r8_slew_down (>= 0.45 V/us), floors from the run of commit ef1af5f
     - settling 1007 ns at ff_hot vdd-0.1 (876 ns before Cgm went to 12.8 pF), slew up 0.689 V/us at ss_cold vdd-0.1 and down 0.746 V/us at ss_cold 0.1 at worst
   * - R9
     - bench gaps: sweep ends, start-up judged against itself, comparator headroom not printed
     - medium
     - gm sweep from 0.05 V to VDD-0.05 V; start-up compared with a reference copy at its operating point; margins from node voltages with the comparator's headroom and the fold's sink and mirror margins
     - rows review_r9_start_state, review_r9_start_out, review_r9_comparator; margins prints fold_margin_mv
     - start-state error 0.0126 % at tt 0.05, OUT within 0.0005 mV at ff_hot_reshigh vdd-0.05; comparator headroom 243 mV at ff_hot
   * - R11
     - a trim from the test-mode reading at OUT lands two codes high, since the fold loses 6 % of gmT
     - high
     - in test mode the self-cascodes' low devices switch to narrower ones in their sources (DP 0.18 V, VDD-DN 0.23 V at tt, 27 C); the tester aims at 150 uA/V times reading_ratio, the mean over the five corners' nominal parts (benches/test_target.toml, `make test-target`); the fold mirror's mismatch still reaches the reading (design failures document)
     - trim bench, five corners, 20 samples: row review_r11_reading_spread (limit 0.3 %), row trim_err with the code from OUT
     - nominal parts within 0.094 % of the ratio; 0.753 % at ff_hot sample 16, 18 of 100 samples over 0.3 % (pending)
   * - R10
     - the follower's UGF falls 13 to 20 % at VDD-0.1 V against mid-rail at every corner; the Miller capacitors on the output gates lose to the gates' capacitance where the second stage's gain collapses
     - high
     - not built yet: capacitors into the output branch's cascode sources (DN1, DP1) with their res_high_po, and gain at the top rail (signoff/pending review_r10_spread)
     - follower at 0.1, 0.3, VDD/2, VDD-0.3 and VDD-0.1 V: UGF and closed-loop bandwidth spread within 8 % of their mean, five corners (not built)
     - from the review's runs on the extracted core: UGF 2.56 to 3.33 MHz at tt (row ugf met, 2.16 MHz at worst in the run named above)
   * - R12
     - a 10 mV step at VDD-0.1 V takes 2.5 times as long to settle to 0.1 % as at mid-rail: the gm loop's tail moves reach OUT where the P pair turns off
     - high
     - not built yet (signoff/pending review_r12_settling)
     - step bench at the five common modes: 0.1 % settling within 450 ns, five corners (not built)
     - review_r8_settling 1007 ns at ff_hot vdd-0.1 (floor 1250 ns), slower than the review's 872 ns since Cgm went to 12.8 pF (R1)
   * - R13
     - with IBIAS absent the amplifier draws 0.2 to 2.5 mA with both output devices on; there is no off state
     - high
     - not built yet: a bias-present detector that reuses the test mode's gate pulls (signoff/pending review_r13_off_state)
     - supply current with IBIAS at 0 within 2 uA, OUT leakage within 1 uA, IBIAS 50 us late settling within 100 us, five corners (not built)
     - from the review's runs: 1.01 mA at tt, 2.46 mA at ff_hot_reshigh
   * - R14
     - the buffer's input noise over 0.5 to 150 Hz is 9 to 13 uVrms, nearly all the fold mirror's 1/f noise
     - high
     - not built yet: the P pair's well to VDD for headroom, then a degenerated fold mirror (signoff/pending review_r14_lf_noise); the same headroom serves R2 and R11
     - noise bench from 0.1 Hz to 100 kHz at VDD/2 and the common-mode ends: at most 4 uVrms, five corners (not built)
     - from the review's runs: 10.5 uVrms at tt, VDD/2; review_r6_noise 130 nV/rtHz at 10 kHz, ff_hot_reshigh 0.05, in the run named above
