# bulrail

bulrail is a 1.8 V rail-to-rail input and output operational amplifier for SKY130 whose input
transconductance gmT is set by a reference resistor and held flat over the whole common-mode range.
It buffers electrode signals whose common mode wanders across the supply and drives an ADC's sampling
capacitor, so its bandwidth and phase margin stay put as the common mode moves. gmT is programmable to
100, 150 or 200 uA/V by a 2-bit range code and trimmed in 2.5 % steps by a 4-bit trim code.

The input stage is a pair of complementary lvt pairs, the P pair in an n-well at VDD so that the fold's
NMOS mirror below it has room for its degeneration, which keeps the in-band input noise low (row
review_r14_lf_noise, below). Their gmT is held by the improved transconductance
feedback loop (Dai et al., "1-V Low-Power Programmable Rail-to-Rail Operational Amplifier With Improved
Transconductance Feedback Technique", Section III): quarter-scale diode-connected replicas of both pairs
form a gmT-to-R converter between nodes A and B, a resistive comparator checks it against the reference
resistor Rref between C and D, and its summing stage sets both tail currents. At balance
gmT = 4/Rref divided by tanh(x)/x, x = V_AB/(2 n Ut), which the reference strings absorb.

```
 INP,INN -+-> pairs (MN01/02, MP01/02) --DN,DP--> fold --GP,GN--> classab / output --> OUT
          |     ^ tails (VBN, VBP)                  (0 V probes at DN1, DN2, DP1, DP2)
          |       returns: the tails' currents, through replicas of the pairs, back into DN and DP
          |       output: OUT to DN1, DP1 (cascoded Miller); fold_res: the mirror's degeneration
          +-> sense replicas --> gm_sense --> converter replicas MN19/20, MP19/20 (A-B), dyn_bias
                                             comparator MP26..29 <-- comp_bias (Ib, PTAT dV), rref (C-D)
                                             comp_sum (dominant node P, clamp) --> VBN, VBP
 RNG, TRIM --> rtl/rref_decoder.sv (d_cosim in transient benches) --> SEL[47:0], REN[1:0] --> rref_taps
 IBIAS (10 uA in) --> bias --> fold, classab
 IBIAS --> biasdet (a bias unit against a weak pull-up) --> output (cut), tails (VBN), ib_ptat
 TEST --> testmode --> fold (level switches), output (GP and GN to OUT); biasdet (cut)
 ib_ptat (n Ut ln 4 over a res_high_po) --> comp_sum, dyn_bias, comp_bias
```

## Pins

| pin | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |
| INP, INN | analog in | 0 V to VDD; INP is the non-inverting input |
| OUT | analog out | 0.1 V to VDD-0.1 V into 10 pF parallel 50 kOhm |
| IBIAS | analog in | 10 uA (8 to 12 uA) sourced into the pin, which sits about 0.75 V above VSS; no current turns the amplifier off (OUT high-impedance, supply current leakage); a full-range falling step leaves OUT within 0.0588, 0.0632 and 0.0719 mV at 8, 10 and 12 uA (ss_cold) peak-to-peak 2 to 2.5 us after its edge, the worst range code each (row review_l2_ring_ibias) |
| RNG[1:0] | static | 00 = 100, 01 = 150, 10 = 200 uA/V; 11 decodes as 150 |
| TRIM[3:0] | static | code k multiplies gmT by 1 + 0.025 (k - 8) |
| TEST | static | low in use (a weak keeper holds an open pin low); high for the production trim: output devices off, the fold's output current to OUT |

The IBIAS row's step figures are written by doc/datasheet.py from the run that the results below name.

## Production trim

A tester reaches gmT through the test mode. With TEST high the output devices are held off, GP and GN
are joined to OUT, and the fold's level shifters move DP and VDD-DN up (DP from 0.24 to 0.28 V, VDD-DN from
0.11 to 0.23 V, in an operating point run by hand at tt, 27 C, 150 uA/V, on the cells of commit bef537a) so
that the fold loses less of the signal current. The tester holds OUT at VDD/2, sweeps the common
mode from 0.05 V to VDD-0.05 V in 0.17 V steps at 150 uA/V and code 8, reads dIout/dVid at each point
from a 0.4 mV differential step, and takes the mean. It then picks the code nearest to 150 uA/V times
reading_ratio, the mean ratio of that reading to gmT at the pairs' drains on nominal parts at the five
corners. benches/test_target.toml holds the ratio; `make test-target` regenerates it. benches/trim.py is
the procedure, and the trim bench prints the reading's error against gmT at the drains of every
mismatch sample (trim.reading_err_pct).

## Power-down

Removing IBIAS turns bulrail off. A detector (cells/biasdet.spice) compares one unit of the bias mirror
with a weak pull-up; below its trip level, about 0.85 to 3 uA of IBIAS over the five corners, it cuts the
output devices through the test mode's gate pulls (MPOUT's gate to VDD, MNOUT's to VSS) and holds the
input tails and the gm loop's bias currents off. OUT is then high-impedance, so several bulrail outputs
may share one ADC input with only one of them biased, and the supply current is leakage. The amplifier
turns on by itself when IBIAS returns, also when the reference comes up after the supply. The offstate
bench judges it at the five corners (rows review_r13_idd_off, review_r13_out_leak,
review_r13_late_bias_us and review_r13_detector; figures in the results below).

## Decoder codes

rtl/rref_decoder.sv is combinational: RNG[1:0] and TRIM[3:0] give SEL[47:0], which close taps of the
Rref strings, and REN[1:0], which add comparator Ib units (Ib = 5, 7.5, 10 uA). Each side of Rref has four
identical strings; sel[k] closes tap k of strings 1 and 2, sel[16+k] of string 3 and sel[32+k] of string 4.
Every code closes tap k = TRIM of each connected string and opens every other select line.

| RNG | gmT | strings connected | SEL lines closed for TRIM = k | REN[1:0] |
|---|---|---|---|---|
| 00 | 100 uA/V | 1, 2 | sel[k] | 00 |
| 01 | 150 uA/V | 1, 2, 3 | sel[k], sel[16+k] | 01 |
| 10 | 200 uA/V | 1, 2, 3, 4 | sel[k], sel[16+k], sel[32+k] | 11 |
| 11 | 150 uA/V (reserved) | 1, 2, 3 | sel[k], sel[16+k] | 01 |

Tap k (0 to 15) sits at R_s (1 + 0.025 (k - 8))^(-1/0.93) of its string, since gmT follows Rref to the
power -0.93, so TRIM = k multiplies gmT by 1 + 0.025 (k - 8). ren[0] adds the third Ib unit (150 and 200 uA/V), ren[1] the fourth (200 uA/V). Once
RNG and TRIM are driven, no output is X or Z, whatever state the pins came up in. The reference model in
benches/decoder.py is this table; `signoff sim signoff/bulrail.toml decoder` compares every output bit of
the RTL and of its d_cosim wrapper with it at all 64 codes (decoder.failures), and settles every code from
unknown and from floating pins in Icarus (decoder.unknown_outputs).

## Results

<!-- begin results-run: generated by doc/datasheet.py (make datasheet) from the run it names; edit the script, not this part -->

The worst value over the five corners comes from the clean-clone run of commit 56aecd3 (17 min 46 s on
8 cores), whose verdict was SIGNOFF OPEN; its table is build/signoff/bulrail/spec/table.md. The corners are tt
(tt, 27 C, 1.8 V); ss_cold (ss, -20 C, 1.62 V, passives high); ff_hot (ff, 85 C, 1.98 V, passives low);
ss_cold_reslow (ss, -20 C, 1.62 V, passives low); ff_hot_reshigh (ff, 85 C, 1.98 V, passives high).

<!-- end results-run -->

The drawn leaves (pairs, comparator and rref) are simulated from their extracted views, Magic's netlist
with each device's fingers merged and only the devices whose terminals are all one net dropped, so every
junction between two nets and every capacitance that Magic extracted is kept; the other leaves are schematics with
estimated wire loads, which is why signoff labels each figure "on the schematic". The drawn leaves also
pass DRC, LVS and a row of their own on Magic's netlist (signoff/pairs.toml, comparator.toml, rref.toml).

<!-- begin results-rows: generated by doc/datasheet.py (make datasheet) from the run it names; edit the script, not this part -->

| row | limit | worst | where | status |
|---|---|---|---|---|
| gmT flatness over 0.05 V to VDD-0.05 V, each range code (gmt_flat) | <= 8 % | 3.16 % | ss_cold_reslow 100 uA/V | met |
| mean gmT error after the one trim, 20 samples a corner (trim_err) | <= 5 % | 3.63 % | ss_cold_reslow sample 20 | met |
| follower unity-gain frequency, 150 uA/V (ugf) | >= 2 MHz | 2.39 MHz | ff_hot_reshigh VDD-0.1 V | met |
| follower phase margin, every range code (pm) | >= 55 deg | 59.4 deg | ff_hot VDD-0.1 V | met |
| gm-control loop phase margin, every range code (gm_loop_pm) | >= 45 deg | 56.9 deg | ff_hot VDD/2 | met |
| input offset sigma, untrimmed, 30 samples (offset_sigma) | <= 4 mV | 1.6 mV | ss_cold VDD-0.05 V, sigma of 30 samples | met |
| supply current, 150 uA/V (idd) | <= 320 uA | 282 uA | tt | met |
| common-mode overlap of the two pairs (overlap) | >= 50 mV | 846 mV | ss_cold_reslow 200 uA/V | met |
| output-pair transconductance (gm_out) | >= 0.8 mS | 2.19 mS | ff_hot_reshigh | met |
| whole circuit tracking error as a follower (job) | <= 10 mV | 1.51 mV | ff_hot_reshigh | met |
| the same at tt alone (job_typical) | <= 10 mV | 0.873 mV | tt | met |
| start-up time (startup) | <= 100 us | 30.3 us | ss_cold 0.05 V | met |
| gmT model against the transistors, 150 uA/V (model_agree) | <= 3 % | 1.24 % | ss_cold | met |
| decoder bench failures, 64 codes (decoder_bench) | <= 0 | 0 | one run (logic) | met |
| decoder unknown outputs after power-up (decoder_reset) | <= 0 | 0 | one run (logic) | met |
| decoder flow routing and DRC violations (flow_violations) | <= 0 | 0 | one run (logic) | met |
| decoder setup slack, 5 % derate (flow_setup) | >= 0 ns | 3.48 ns | one run (logic) | met |
| decoder hold slack, 5 % derate (flow_hold) | >= 0 ns | 0.379 ns | one run (logic) | met |
| open-loop gain into 50 kOhm (aol) | >= 80 dB | 84.1 dB | tt | met, stretch |
| input noise at 10 kHz (noise) | <= 80 nV/rtHz | 44.3 nV/rtHz | ff_hot_reshigh | met, stretch |

<!-- end results-rows -->

<!-- begin results-review: generated by doc/datasheet.py (make datasheet) from the run it names; edit the script, not this part -->

The design review's own rows (doc/design_review.rst), from the same run; the missed ones are on
signoff/pending with their causes and attempts in the design failures document:

| row | limit | worst | where | status |
|---|---|---|---|---|
| gmT flatness of every sample after its trim (review_r1_trimmed_flatness) | <= 8 % | 4.08 % | ff_hot sample 19 | met |
| test-mode reading over gmT against the tester's ratio (review_r11_reading_spread) | <= 0.3 % | 0.224 % | ff_hot_reshigh sample 14 | met |
| gmT lost in the fold (review_r2_fold_loss) | <= 2 % | 11.5 % | ss_cold_reslow 200 uA/V | missed, pending |
| trimmed gmT drift, -20 C and 85 C (review_r5_trimmed_drift) | <= 5 % | 5 % | ss_cold_reslow | met |
| dynamic bias current against Ib (review_f1_dynamic_bias) | >= 40 % | 63.8 % | ss_cold_reslow | met |
| converter replica tails over Vdsat (review_f6_replica_tails) | >= 50 mV | 158 mV | ss_cold_reslow | met |
| lone input pair over Vdsat (review_f7_pairs) | >= 50 mV | 138 mV | ff_hot_reshigh | met |
| fold cascodes over Vdsat (review_f7_cascodes) | >= 50 mV | 54.8 mV | ff_hot_reshigh | met |
| fold cascode current at the ends (review_f7_cascode_current) | >= 50 % | 94 % | ss_cold_reslow | met |
| second-stage gain at OUT 0.1 V and VDD-0.1 V (review_f8_second_stage) | >= 10 | 5.57 | ff_hot | missed, pending |
| 0.1 % settling of a 10 mV step (review_r8_settling) | <= 1250 ns | 447 ns | ff_hot_reshigh VDD/2 | met |
| rising slew rate (review_r8_slew_up) | >= 0.5 V/us | 0.721 V/us | ss_cold VDD-0.1 V | met |
| falling slew rate (review_r8_slew_down) | >= 0.45 V/us | 0.973 V/us | ss_cold 0.1 V | met |
| input noise at 10 kHz at the common-mode ends (review_r6_noise) | <= 80 nV/rtHz | 45.1 nV/rtHz | ff_hot_reshigh VDD-0.05 V | met, stretch |
| tail current after start-up against its operating point (review_r9_start_state) | <= 2 % | 0.0165 % | tt 0.05 V | met |
| OUT after start-up against its operating point (review_r9_start_out) | <= 5 mV | 0.000343 mV | ff_hot_reshigh VDD-0.05 V | met |
| comparator headroom (review_r9_comparator) | >= 100 mV | 243 mV | ff_hot | met |
| follower UGF over five common modes against its mean (review_r10_ugf_spread) | <= 8 % | 7.42 % | tt | met |
| closed-loop bandwidth over five common modes against its mean (review_r10_bw_spread) | <= 8 % | 6.65 % | tt | met |
| 0.1 % settling of a 10 mV step at five common modes (review_r12_settling) | <= 450 ns | 413 ns | ff_hot_reshigh | met |
| supply current without IBIAS (review_r13_idd_off) | <= 2 uA | 1.47 uA | ff_hot_reshigh | met |
| current into OUT without IBIAS, OUT at 0.1 V and VDD-0.1 V (review_r13_out_leak) | <= 1 uA | 0.788 uA | ff_hot | met |
| settling with IBIAS 50 us after the supply (review_r13_late_bias_us) | <= 100 us | 66.6 us | ss_cold | met |
| IBIAS low end over the detector's trip level (review_r13_detector) | >= 2 | 2.7 | ff_hot_reshigh | met |
| input noise over 0.5 to 150 Hz at the common-mode ends (review_r14_lf_noise) | <= 4 uVrms | 3.89 uVrms | ff_hot_reshigh VDD-0.05 V | met |
| OUT's peak-to-peak after a full-range step and a forced swing (review_l2_ring) | <= 5 mV | 0.222 mV | ss_cold | met |
| OUT's peak-to-peak after a full-range step, IBIAS 8 to 12 uA, every range code (review_l2_ring_ibias) | <= 5 mV | 0.0719 mV | ss_cold | met |

<!-- end results-review -->

That run took 17 min 46 s on 8 cores and ended SIGNOFF OPEN for bulrail, on the pending rows alone, and
SIGNOFF PASS for pairs, comparator and rref. Pinned to two cores (`taskset -c 0,1 bash .ci/run`), a clean clone
of the same commit took 74 min 47 s with the same verdicts and every figure the same, over the 60 minutes
that CI allows on two cores (ci_time in signoff/pending).

The [datasheet](doc/datasheet.md) gives every row's minimum, typical and maximum figure over the five corners
with its source, the trim and drift tables and the main curves, generated from the sign-off run that it names.

![The drawn core: pairs, comparator and rref](doc/core_layout.png)

doc/core_layout.png is made by `python3 layout/plot.py` from `make layout`.

## Using it

You need the machine's sign-off tool `signoff` (a tool the project depends on, not part of it), ngspice 45
with the kit's models under PDK_ROOT (sky130A), Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME (with
its openroad and yosys), make, and Python 3 with numpy, scipy (the model), pytest, klayout (klayout.db
draws the core) and matplotlib (the datasheet's plots and their tests).
Only a last line `SIGNOFF PASS` from signoff is signed off; `SIGNOFF OPEN` means every failure is on
signoff/pending, which lists each row, part and fault not yet met or built, with its reason.

| command | what it does |
|---|---|
| `make sim` | the main job: the gm sweeps at every range code, the trim and the follower at typical, run by benches/typical.py with the project's own extractor; it prints their figures without judging them and fails if a simulation fails or a figure is missing |
| `make test` | builds the decoder from source, checks the generated netlists, draws the core, runs the decoder testbench and the project's tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws pairs, comparator and rref into build/gds (never committed) |
| `make extracted` | extracts the drawn leaves with Magic (`signoff extract`) and merges each device's fingers into the views that the amplifier's benches simulate (build/extracted/*.merged.spice) |
| `make sensitivity` | gmT's slope against 1 mV at each loop device's gate, times that device's sigma(Vt), at typical: the mismatch budget by device and block, run by hand |
| `make flow` | takes rtl/rref_decoder.sv through the kit's stock OpenROAD flow (sky130hd, slow and fast corners), as the sign-off's flow bench does |
| `make test-target` | the tester's reading ratio for the production trim: the gm bench in test mode and in normal operation at the five corners, 150 uA/V, 27 C, 1.8 V, into benches/test_target.toml (committed), run by hand after a change to the fold or the output stage |
| `make gm-methods` | the gm bench's transient sweep against the small-signal method it replaced (benches/gm_ac.sp) at typical, every point of the three range codes, run by hand |
| `make crossings` | the quickest benches at the supply, temperature and passive crossings beyond the locked corners, run by hand |
| `make recovery-corners` | the recovery_bias bench (the full-range step at IBIAS 8, 10 and 12 uA, every range code) at all five corners; CI runs it at ss_cold; run by hand |
| `make datasheet NAME="..."` | writes doc/datasheet.md and its plots from a finished sign-off run (RUN, default build/signoff/bulrail), the README's results and the design review's figure column, and names that run in each; needs matplotlib; `python3 doc/datasheet.py --tables-only --run RUN --name ...` rewrites only the README's results and the review's figures; `--bode-only` writes only doc/datasheet_bode.png, from a run of the follower bench alone |

`bash .ci/run` installs the packages it needs and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; amp.spice is the analog top, bulrail.spice adds the decoder |
| layout/ | core.py draws pairs and comparator, rref.py the reference strings (klayout.db); merge.py merges the fingers of Magic's netlists; plot.py makes doc/core_layout.png |
| rtl/, tb/ | the code decoder, its self-checking testbench and its power-up test |
| flow/ | the decoder's OpenROAD flow: the ORFS configuration, its constraints and the script that reads its reports |
| model/ | the gmT model at the loop's balance, fed by block simulations (benches/model.py) |
| benches/ | ngspice decks, the gm extractor, the trim procedure, the follower, gm-loop, recovery, decoder, model and sensitivity benches, the main job (typical.py), and the configurations of the by-hand runs (crossings, sensitivity) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | the design review table (design_review.rst), the design failures and the picture of the drawn core |
