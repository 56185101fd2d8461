# Primitives

Every stage of a cell is mapped onto one of a few transistor-level primitives, after the paper's sections on primitives for simple, complex and sequential gates. Each primitive is a deck in `decks/primitives/` that drives one switching device with an input edge and measures the output. We sweep every primitive over the paper's characterisation variables and keep the figures as tables, from which the closed-form models are fitted and judged.

## Topologies

All devices are `sg13_lv_nmos` and `sg13_lv_pmos` at the kit's channel length with the kit's diffusion rule (ad = as = d w, pd = ps = 2 (w + d)). The length (130 nm) and d (0.34 um) are read from the kit netlist of sg13g2_inv_1, and a unit test finds the same rule on every single-finger device of the six cells (`NetlistKit.DeviceRuleOfTheStudyCells`).

| primitive | output | conducting path, output to rail | switching device | opposing device | lumped |
|---|---|---|---|---|---|
| InvFall | falls | NMOS WSW | WSW | PMOS WOP on the same input | nothing |
| InvRise | rises | PMOS WSW | WSW | NMOS WOP on the same input | nothing |
| PrimFallA | falls | NMOS WSW, then WEQ | WSW, next to the output | PMOS WOP | WEQ, as one NMOS |
| PrimFallB | falls | WEQ, then NMOS WSW | WSW, next to the rail | PMOS WOP | WEQ, as one NMOS |
| PrimCoFall | falls | NMOS WTOP, WSW, WBOTTOM | WSW, in the middle | PMOS WOP | nothing |
| PrimRiseA, PrimRiseB, PrimCoRise | rise | as the falling ones, in PMOS | as above | NMOS WOP | as above, in PMOS |
| SeqFallClock | falls | transmission gate onto an inverter's NMOS | the gate's NMOS | a keeper PMOS WOP on the same input | the gate's NMOS and the inverter's NMOS, as two NMOS of 2 WEQ |
| SeqRiseClock | rises | the same in PMOS | the gate's PMOS | a keeper NMOS WOP on the same input | as above, in PMOS |
| SeqFallData | falls | the inverter's NMOS WSW, then the open gate (NMOS WPASS) | WSW | the inverter's PMOS WOP | nothing |
| SeqRiseData | rises | the inverter's PMOS WSW, then the open gate (PMOS WPASS) | WSW | the inverter's NMOS WOP | nothing |

The slot WEQ of PrimFallA, PrimFallB, PrimRiseA and PrimRiseB is one device, because nearly every stack of the six cells is two high with one static device (XN8 over XN9 of sg13g2_slgcp_1, XN14 and XN15 of sg13g2_sdfbbp_1, the clocked inverters of the latches). A three-high stack maps its two static devices onto the slot by the series equivalent width, WEQ = w1 w2 / (w1 + w2). The clock-mode sequential primitives keep two devices of 2 WEQ, because there the lumped devices are the pass device and the inverter's conducting device, and the two are equal in the cells that use them (XN9 and XN8 of sg13g2_dfrbp_1, both 740 nm).

Before commit 660ad18 the slot of the four stacks was two devices of 2 WEQ in series. At a 550 nm switch, WEQ of 550 nm, a 420 nm opposing device, 15 ps and 200 ps and 2 fF and 10 fF, the former pair differed from the one device as below (`PrimitiveRuns.OneDeviceSlotAgainstTheFormerPair`, which keeps the former decks as test cases). The pair ran PrimFallA fast and moved PrimRiseA by less than 3 % either way. Both B stacks ran much slower with the pair, because the switch had to discharge two precharged internal nodes between wider devices. Tables of the four stacks swept before that commit come from the former decks and must be swept again.

| primitive | delay, pair against one device | slew, pair against one device |
|---|---|---|
| PrimFallA | -5.2 % to -1.4 % | -4.5 % to -1.0 % |
| PrimFallB | +13.5 % to +42.9 % | +2.2 % to +28.3 % |
| PrimRiseA | -2.9 % to +0.1 % | +1.0 % to +3.3 % |
| PrimRiseB | +16.6 % to +49.5 % | +9.0 % to +37.9 % |

Devices of the stack that do not switch have their gates at the rail that turns them on. In both sequential primitives the transmission gate's other device (WPARALLEL) sits beside the pass device. In clock mode its gate takes the complement of the switching edge at the same time, and the keeper holds the output at its rail until the edge turns it off. The inverter's off device has the width of its conducting one. In the cells the complement leads by one inverter delay, which these decks do not model (`plan:case:seq-clock-skew`). In data mode the gate is open throughout.

Stacks with an internal node between the output and the switching device (PrimFallB, PrimRiseB, PrimCoFall, PrimCoRise) start from the edge before: the input first swings sharply the other way, so the opposing device charges the output and the conducting device above the switch charges the internal node, and the measured edge follows 40 ns later for every point. The node keeps creeping toward the rail through the conducting devices, so one hold for every point keeps it alike. At PrimFallB's fit point 0 its node sits at 0.87 V when the edge starts, against 0.78 V 2 ns after the precharging edge and 0.98 V at the DC operating point (plain ngspice on the rendered deck of commit 660ad18). The former deck's two nodes sat at 0.85 V and 0.87 V when the edge started (commit 1999140).

The deck also holds CEQ, an explicit capacitor beside CL. A stage's Ceq (the diffusion of devices that are off and of chains that do not conduct) is electrically one load with CL, so the sweeps set it to zero and the models see CL + Ceq.

## Variables

| variable | role in the models |
|---|---|
| TR | input transition, 20 % to 80 % (derate 1) |
| CL | load |
| WSW, WEQ, WTOP, WBOTTOM, WPASS, WPARALLEL | widths on the conducting path, entering by their reciprocals |
| WOP | width of the opposing device |

Each point gives three figures: the delay (input 50 % to output 50 %), the output slew (20 % to 80 %), and the time from the start of the input edge to the output's 50 % crossing. The last is what the delay models fit, because it stays positive where the delay does not (InvFall at 4 um, 0.21 um, 0.5 fF and 2.6 ns gives -447.5 ps of delay and 1719 ps from the input's start, `PrimitiveRuns.NegativeStageDelayKeepsAPositiveTimeFromStart`).

## Range classes

| class | primitives | transition | load | widths |
|---|---|---|---|---|
| internal | all twelve | 15 to 400 ps | 0.5 to 30 fF | 0.2 to 2.5 um |
| pin | InvFall, InvRise | 15 ps to 2.6 ns | 0.5 to 330 fF | 0.21 to 4.48 um |

The pin class's widths run from half the smallest to twice the largest width of the devices that have a gate, drain or source on a signal pin of the six cells of `config/ci.toml`. In the kit netlist those are 0.42 um (the RESET_B devices of sg13g2_dfrbp_1) and 2.24 um (the two-finger output PMOS of sg13g2_dfrbp_2). A point outside its class is refused with the variable, its value and the range.

## Input waveform

Pin-class points are driven by the straight ramp with which the cells' pins are characterised, rail to rail in TR / 0.6. Internal-class points are driven by the normalised driver waveform in `decks/driver_shape.csv`, scaled in time so that its 20 % to 80 % span is TR. The shape is the output of the fourth inverter (0.74 um NMOS, 1.12 um PMOS) of a chain in which every stage carries 3.9 fF beside the next stage's gate, so it includes the push-back of a real driven gate. Each edge is cut at its last 0.1 % crossing before 20 % and its first 99.9 % crossing and kept at 25 levels of the swing, which include 20 % and 80 % exactly. In units of its own 20 % to 80 % span the rising edge runs from -0.397 to 3.608 and the falling edge from -0.462 to 3.580. `drivedelay shape` writes the file from `decks/driver_shape.sp`, and a unit test reruns the generator against the committed file. The reader takes only the generator's 25 levels of each edge in order, a first point from -3.822 to -0.160 and a last point from 1.160 to 4.822 spans (where a single-pole edge and the same edge reversed in time meet the two cuts), and a comment line whose settings are those of `[shape]` and its corner. Anything else fails with the file and line.

The shape is a compromise. An inverter driven by the shape lands 0.2 % to 3.1 % from the same inverter driven by a real inverter of the same output transition, up to 5.8 % off when that real driver itself sees a 78 ps ramp, and 9.1 % off at 43 ps and 5 fF when it sees a 100 ps ramp (`Shape.InverterDelayMatchesARealDriver`, rows `case:driver-shape/...` of `signoff/pending`). One shape cannot follow how much slower a driver's own input is than its output. The same test prints a straight ramp of the same transition at -3.2 % to -6.7 % against the driver of like speed, and at -4.6 % to +0.9 % against the driver on a 78 ps ramp, where it beats the shape at 40 ps. A shape taken from a single inverter on a 78 ps ramp, which the chain replaced, was 2.9 % to 8.8 % off against the driver on a 78 ps ramp (the same test at commit 811f879).

## Points

Each primitive and class draws 800 fit points and 300 validation points, each set a Latin hypercube in log space. The seeds are in `config/primitives.toml`, separate for every class and set. The draw uses the raw output of `std::mt19937_64`: the top 53 bits make a uniform number, and the strata are shuffled by rejection sampling on the raw output, so the points do not depend on a standard library's distributions. The 14 primitive and class pairs hold 15,400 points.

## Sweeps

```
drivedelay primitives points -o build/data/primitive-sweep/points.json
drivedelay sweep build/data/primitive-sweep/points.json -o build/data/primitive-sweep/results.json
drivedelay primitives tables build/data/primitive-sweep/points.json build/data/primitive-sweep/results.json
```

The sweep runs on the worker pool with the cache, and each worker loads a primitive and class deck once and steps the rest of its points with alterparam. Before any run the sweep refuses a primitive point outside its class, as `primitives points` would, and any point with a width, TR or CL that is not positive, a TSTART before time 0 or a TSTOP that does not follow it. Any failed run fails the sweep, and the error names the primitive, class, set and index of every point that failed. Each entry of the results file carries the label, the stepped values and the SHA-256 of the point that ran, besides its figures. `drivedelay decks` renders any point with `.meas` statements for plain `ngspice -b`.

The tables step draws the points afresh from `config/primitives.toml` and refuses a points file that differs from that draw in any value, fixed values included, and a result that belongs to another point. The error names each such point with its entry and file. Every table is made and its rows checked before any is written. The tables go into a new folder beside `build/data/primitives`, which then takes the old folder's place, so a failure leaves the old tables whole. For this reason the table folder holds the tables and nothing else, and the points and results stay in `build/data/primitive-sweep`. The tables give every figure in SI units. The checks run no simulation, and on the 15,400 points of the configured draw the step took 3.0 s, against 1.5 s at commit 4f50711 without them.

The transient window ends 400 ps after the input edge plus four times a deliberately high path resistance (10 kohm um for NMOS, 25 kohm um for PMOS) times the load and 2 fF/um of the output's own devices. A run whose output does not reach its slew thresholds inside the window fails. In the clean-clone CI run of commit d704929, with the former slot of two devices, on two cores the 15,400 runs took 273 s and 529 s of CPU, and the whole of `.ci/run` took 34 minutes, under the 45 minutes at which validation points would be cut first, so none is cut.

## Device benches

`drivedelay devices` measures each device at the corner and writes `build/data/devices/CORNER.json`. Gate capacitance is the gate charge over the swing with drain, source and bulk at the source rail, once over the full swing and once to half swing over half the swing. The fan-out figures are the gate charge to half swing over half the swing as a fan-out inverter's device sees it, with the gate starting from its rail before the input edge and the drain held where the inverter's output starts, at VDD for a rising input and at 0 for a falling one. Diffusion capacitance is the charge of a drain (or source) of a device that is off, taken over the full swing at 0.5 um and 2 um, as a line in the width. The effective resistance is the mean of V/I as the drain falls from VDD to VDD/2 with the gate on.

| model | gate, full swing | gate, half swing | fan-out, rising input | fan-out, falling input | drain | drain constant | resistance |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1.686 fF/um | 1.425 fF/um | 1.304 fF/um | 1.933 fF/um | 0.895 fF/um | 0.0168 fF | 2.352 kohm um |
| sg13_lv_pmos | 1.427 fF/um | 1.228 fF/um | 1.623 fF/um | 1.103 fF/um | 0.732 fF/um | 0.0170 fF | 4.566 kohm um |

Source figures equal the drain figures to four digits. Unit tests compare every figure with a small-signal AC capacitance integrated over the same voltage range, or with the discharge of a 1 pF capacitor through the device. The largest gap is 0.52 % on the NMOS half-swing gate figure, and the fan-out figures come within 0.41 % (Devices.CapacitanceAgainstSmallSignal). Ideal elements in place of the device come back within 0.1 %. With these figures sg13g2_inv_1's input takes 2.85 fF over the full swing, where the shipped library gives 2.87 fF.

The fan-out figures give sg13g2_inv_1 a load of 2.783 fF on a rising input and 2.666 fF on a falling one. Driven in place by a 50 ps ramp and loaded by a second sg13g2_inv_1, the inverter takes 2.679 fF and 2.610 fF to its input's 50 % crossing, so the bench is 3.9 % and 2.2 % high against an aim of 1 % (Devices.FanoutLoadOfAnInverterInPlace, listed in `signoff/pending`). With its output held at the starting rail the inverter in place takes 2.784 fF and 2.669 fF, so the gap comes from the output moving before that crossing.

## Checks

| check | test | figure |
|---|---|---|
| InvFall and InvRise at sg13g2_inv_1's widths against the kit's own subcircuit, at 30 ps, 2 fF and 600 ps, 60 fF | `PrimitiveRuns.InvertersAgainstTheKitInverter` | within 0.001 % in delay, slew and time from start |
| PrimFallA, PrimFallB, PrimRiseA and PrimRiseB against the same stack with its static device written out at WEQ, at 30 ps, 3 fF, WSW 0.55 um, WEQ 1.3 um, WOP 0.42 um and at 200 ps, 12 fF, 1.6 um, 0.35 um, 0.9 um | `PrimitiveRuns.StackSlotAgainstOneExplicitDevice` | within 0.001 % in delay and slew |
| SeqFallClock with WEQ against an explicit pass device and inverter of equal width (0.74 um) | `PrimitiveRuns.SeriesEquivalentWidthAgainstExplicitDevices` | within 0.001 % |
| the same for a pass device three times the inverter's width (1.8 um and 0.6 um) and the reverse | the same | 1.5 % and 4.5 % in delay, 4.2 % and 5.3 % in slew (printed, not judged) |
| the four stacks with the former slot of two devices of 2 WEQ against one device | `PrimitiveRuns.OneDeviceSlotAgainstTheFormerPair` | the table under Topologies |
| time from start less delay, against half the ramp and against the shape's own time to 50 % | `PrimitiveRuns.TimeFromTheInputStartByHandAndByPlainNgspice`, `PrimitiveRuns.TimeFromTheShapedInputStartByHand` | within 1e-6 of the transition |
| the same figures from plain ngspice's `.meas` | `PrimitiveRuns.TimeFromTheInputStartByHandAndByPlainNgspice` | within 0.1 % |
| fit and validation points share none and repeat from their seeds | `PrimitivePoints.FitAndValidationShareNoPointAndRepeatFromTheirSeeds` | exact |
