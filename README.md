# drivedelay

drivedelay is reference data on how well closed-form delay models hold up against look-up tables on real sequential cells. It characterises IHP SG13G2 flip-flops, latches and a clock gate with libngspice, writes Liberty for each model method, and reports the measured error at points that no table or fit has seen. The table method (NLDM) is built for all six cells of the study (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1 and the clock gate sg13g2_slgcp_1); the closed-form methods stand in `signoff/pending` until they are built.

## Set-up and use

On a fresh machine with the tools below, two commands do all set-up:

```
scripts/flow    # the main job: characterise, write Liberty, judge at unseen points
scripts/test    # every unit test, gate and sign-off run; this is what CI runs
```

Both install the missing Debian packages first (`scripts/setup`). The main job measures the device benches, sweeps the primitives (`doc/primitives.md`), and leaves one library a cell in `build/lib/nldm/tt/CELL.lib` and the measured figures in `build/data/nldm/tt/CELL.json`. The device figures go to `build/data/devices/tt.json` and the primitive tables to `build/data/primitives/`.

## Tools the project needs

| tool | use |
|---|---|
| libngspice 45 and ngspice | every simulation, through the shared-library API |
| the kit ihp-sg13g2 in `$PDK_ROOT` | netlists, device models, the shipped Liberty header and grids |
| OpenSTA (`sta`) | timing of the small designs, SDF |
| Yosys | mapping of the small designs onto the written libraries |
| `signoff` | the project's sign-off of every written library |

`signoff run signoff/nldm.toml` judges the written NLDM libraries. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, and that is not a sign-off. Open items stand in `signoff/pending`, which CI prints on every run.

## Commands

| command | does |
|---|---|
| `drivedelay characterise [--cells A,B]` | side-state probes, NLDM grids refined at cell centres and at each cell's predicted worst point, validation points with the named cases of `config/characterisation.toml`, pin capacitance |
| `drivedelay lib --method nldm` | one Liberty library a cell |
| `drivedelay gate --method nldm` | unseen-point gate and pending-list gate |
| `drivedelay paths` | STA arrivals of the small designs against transistor-level runs |
| `drivedelay primitives points -o OUT` | every fit and validation point of every primitive and range class, as a points file for `sweep` (`doc/primitives.md`) |
| `drivedelay primitives tables POINTS RESULTS` | the sweep's results, checked against a fresh draw, as `build/data/primitives/NAME-CLASS.csv`; the folder is replaced whole and holds tables only |
| `drivedelay sweep POINTS -o OUT` | any list of deck points on N workers, cached; every result names its point |
| `drivedelay points --cell C --related PIN -o OUT` | the grid points of one cell's arcs from one pin, as characterise runs them |
| `drivedelay decks POINTS -o FOLDER` | each point as a deck with `.meas` statements for plain ngspice |
| `drivedelay compare POINTS RESULTS FOLDER [--within P] [--slew-within P]` | sweep results, or a folder of printouts, against the `.meas` printouts in FOLDER: delays within P % (0.1), slews within their own limit (P); exit 1 when a figure is beyond its limit, 2 when one can't be read |
| `drivedelay shape [-o decks/driver_shape.csv]` | the normalised driver waveform, from the fourth inverter of a chain of the cells' common size on mid-range loads |
| `drivedelay devices [--corner tt] [-j N]` | gate and diffusion capacitance and effective resistance of sg13_lv_nmos and sg13_lv_pmos, written to `build/data/devices/CORNER.json` |
| `drivedelay steps --candidate KEY=VALUE,...` | time points and delay and slew gaps of transient step settings against a 1 ps run (`doc/transient_steps.md`) |

Cells default to the CI sample in `config/ci.toml`. Every phase prints its run count and CPU time; no test is timed.

All phases of `characterise` run on one set of workers, which keep their ngspice session and loaded deck from phase to phase. An ngspice session slows with every deck it loads, so a worker starts a fresh image of itself in the same process after 40 loads. A worker keeps to its loaded deck, costliest point first (simulated time times device count); a free worker then opens the deck with the costliest point that no other worker holds, or helps with a held deck when that has a point more than twice as costly.

## Benchmark

```
taskset -c 7 bench/plain_ngspice.sh
```

The benchmark runs the 49 grid points of CLK to Q of sg13g2_dfrbp_1 three times:

| run | processes | step settings |
|---|---|---|
| `drivedelay sweep`, one worker, cold cache | 2, the driver and its worker | as configured |
| plain `ngspice -b` | 49, one a deck | as configured |
| plain `ngspice -b` at 1 ps | 49, one a deck | 1 ps maximum and print step, reltol 1e-5, trtol 1 |

The plain runs use a folder that holds the kit's `.spiceinit` and sets one thread as our worker does, with the same netlist, models and options. Their decks come from `drivedelay decks` and carry `.meas` statements in place of our measurements. These search each output edge from the start of the transient, which is right because every output edge of these decks happens once. The 1 ps decks are rendered from a copy of the points file whose `MAXSTEP`, `PRINT_STEP`, `RELTOL` and `TRTOL` are those of the reference run of `drivedelay steps` (`doc/transient_steps.md`), so they differ from the other decks in the `.option` and `.tran` lines only.

The script fails unless every delay and slew of our sweep agrees within 0.1 % with plain ngspice at identical settings, and it fails when any figure of any run can't be read. It prints each run's CPU time (user and system, children included) and, for our sweep and for plain ngspice at identical settings, the largest delay gap and the largest slew gap against the 1 ps run. Two ratios follow. Plain ngspice over ours at identical settings is the driver's overhead, since the transient is the cost of both. The 1 ps decks over ours is the saving against the field's practice of a fine fixed step.

The aim is a tenth of the CPU time of the 1 ps decks, with every delay within 0.1 % and every slew within 0.5 % of them, and the last line says whether it is met. Three runs on core 7 of the shared machine printed the figures below, and all three met the aim. The first ran at commit 261887e, the second at a38715c, which adds only tests, and the third at 33aa570, whose plain decks stop at the run limit of `config/runs.toml` (250,000 time points for the 1 ps decks). Between runs the CPU times moved by up to 39 % while every gap repeated to the last digit.

| run | drivedelay sweep | plain ngspice | plain ngspice at 1 ps | plain / ours | 1 ps / ours |
|---|---|---|---|---|---|
| first | 62.0 s | 75.2 s | 652.0 s | 1.21 | 10.52 |
| second | 48.9 s | 54.1 s | 637.1 s | 1.11 | 13.03 |
| third | 47.8 s | 50.5 s | 668.6 s | 1.06 | 13.99 |

Against the 1 ps run, the largest delay gap of our sweep is +0.0177 % (Q_N fall at 18.6 ps and 0.3 pF) and its largest slew gap +0.2703 % (Q rise at 1.263 ns and 1 fF). Plain ngspice at identical settings gives +0.0177 % and +0.2705 %, and it agrees with our sweep within 0.0005 %. One core takes about 13 minutes. The benchmark is run by hand and is no part of CI or the tests. Its files stay in `build/bench`.
