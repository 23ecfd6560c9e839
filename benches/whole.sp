* bulrail with its decoder under test
.include $ROOT/cells/amp.spice
.include $ROOT/cells/bulrail.spice

* code pins: static straps at {vdd}, so the decoder sees no input edge during a supply ramp
* (d_cosim cannot step back in time when ngspice rejects a step after an event)
VRNG1 RNG1 0 {vdd*floor(rng/2)}
VRNG0 RNG0 0 {vdd*(rng - 2*floor(rng/2))}
VTRIM3 TRIM3 0 {vdd*floor(trim/8)}
VTRIM2 TRIM2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
VTRIM1 TRIM1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
VTRIM0 TRIM0 0 {vdd*(trim - 2*floor(trim/2))}
VTEST TEST 0 0
XDUT VDD 0 INP INN OUT IBIAS TEST RNG1 RNG0 TRIM3 TRIM2 TRIM1 TRIM0 bulrail

* load 10 pF parallel 50 kOhm to VDD/2; each deck feeds IBIAS
RLOAD OUT MID 50k
CLOAD OUT 0 10p
