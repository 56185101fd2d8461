# Transient steps

## Design

Every arc deck now runs its transient with a 1000 ps maximum step, a 1000 ps print step, reltol 1.5e-6 and trtol 1. The settling window after every edge is 0.6 ns plus 30 ns/pF of load, three times the first one, because the first left heavily loaded falls unsettled (see below). The pin-capacitance deck keeps a 5 ps maximum step of its own (`max_step_ps` in `[capacitance]`).

The old 5 ps maximum step set most of the time points, because it held the step short through the long quiet settling windows, and still left the 15 to 75 ps slews at the smallest load up to 1.45 % above the 1 ps run. A long maximum step by itself moves the gaps little (1.40 % in slew at 200 ps), since the breakpoints at every PWL corner still stop the step at each edge. What samples a fast edge densely enough is the truncation-error test, and its tolerance scales with the product of reltol and trtol: reltol 1e-5 with trtol 0.15 gave nearly the same time points and gaps (697 against 698 a run) as reltol 1.5e-6 with trtol 1. Of the settings that held every delay within 0.1 % and every slew within 0.5 % of the 1 ps run, this one took the fewest time points, 684 a run on average against 2557 before, and about a third of the CPU time. Every slew gap that mattered sits at the smallest load of a grid, 1 fF, so the four corners and the centre of each grid cover the worst of it.

The pin-capacitance deck integrates the source current over a window that ends inside its settling slot. A 200 ps step moved the rising charge of RESET_B of sg13g2_dfrbp_1 by 0.6 % (3.914 fF against 3.936 fF in `Session.PinCapacitanceAgainstOnePicosecondStep`, run at commit ece9dbf with `max_step_ps = 200` in `[capacitance]`), so that deck keeps 5 ps. Its runs are short, and at 5 ps the same test stays within 0.04 % of the 1 ps run on every pin.

## Study

`drivedelay steps` runs the decks that `drivedelay characterise` would run at the five side-state probes of every arc (the four grid corners and the centre, in the run states that the probes pick), once under a reference setting and once under each candidate. For the six cells of `config/ci.toml` that is 100 runs a setting, since the outputs of one arc share a run. The reference is the same deck at a 1 ps maximum and print step with reltol 1e-5 and trtol 1. Each candidate replaces some keys of `[stimulus]`, and every run reports its time points through the `time_points` measure of the sweep. The table gives the largest relative gap of any delay and any slew against the reference. CPU a point is the workers' CPU time over the runs, worker start and deck loads included. The machine was shared, so it scatters by about 20 %, as the two rows with the same time points show.

The table comes from this command at commit ece9dbf, whose configuration was a 200 ps maximum and print step with reltol 1.5e-6 and trtol 1. The figures of every run are in `build/data/transient_steps.json`.

```
taskset -c 2-7 build/drivedelay steps -j 2 --cache build/steps-cache --out build/data/transient_steps.json \
  --candidate max_step_ps=5,print_step_ps=1,reltol=1e-5 --candidate max_step_ps=20,print_step_ps=1,reltol=1e-5 \
  --candidate reltol=1e-5 --candidate reltol=3e-6 --candidate reltol=2e-6 --candidate "" \
  --candidate reltol=1e-5,trtol=0.15 --candidate reltol=1e-6 --candidate max_step_ps=50,print_step_ps=50 \
  --candidate max_step_ps=1000,print_step_ps=1000 --candidate print_step_ps=1 \
  --candidate settle_ns_per_pf=8 --candidate settle_ns_per_pf=15
```

| maximum step | print step | reltol | trtol | settle per pF | time points, mean | time points, median | worst delay gap | worst slew gap | CPU a point |
|---|---|---|---|---|---|---|---|---|---|
| 1 ps (reference) | 1 ps | 1e-5 | 1 | 10 ns | 12302 | 9040 | | | 7.58 s |
| 5 ps (before) | 1 ps | 1e-5 | 1 | 10 ns | 2557 | 1912 | -0.060 % | +1.451 % | 2.19 s |
| 20 ps | 1 ps | 1e-5 | 1 | 10 ns | 843 | 666 | -0.061 % | +1.590 % | 0.98 s |
| 200 ps | 200 ps | 1e-5 | 1 | 10 ns | 410 | 431 | -0.126 % | +1.399 % | 0.74 s |
| 200 ps | 200 ps | 3e-6 | 1 | 10 ns | 572 | 609 | -0.052 % | +0.654 % | 0.90 s |
| 200 ps | 200 ps | 2e-6 | 1 | 10 ns | 642 | 682 | -0.040 % | +0.607 % | 0.87 s |
| 200 ps | 200 ps | 1.5e-6 | 1 | 10 ns | 698 | 744 | -0.030 % | +0.387 % | 0.84 s |
| 200 ps | 200 ps | 1e-5 | 0.15 | 10 ns | 697 | 744 | -0.030 % | +0.391 % | 0.70 s |
| 200 ps | 200 ps | 1e-6 | 1 | 10 ns | 784 | 837 | -0.027 % | +0.283 % | 0.78 s |
| 50 ps | 50 ps | 1.5e-6 | 1 | 10 ns | 798 | 785 | -0.033 % | +0.461 % | 0.92 s |
| **1000 ps (chosen)** | **1000 ps** | **1.5e-6** | **1** | **10 ns** | **684** | **742** | **-0.033 %** | **+0.402 %** | **0.76 s** |
| 200 ps | 1 ps | 1.5e-6 | 1 | 10 ns | 704 | 750 | -0.034 % | +0.457 % | 0.80 s |
| 200 ps | 200 ps | 1.5e-6 | 1 | 8 ns | 688 | 743 | -2.017 % | +0.426 % | 0.77 s |
| 200 ps | 200 ps | 1.5e-6 | 1 | 15 ns | 714 | 748 | +0.897 % | +0.404 % | 0.95 s |

The print step moves the time points by about 1 % once a maximum step is given, and it only matters much when none is, because ngspice then caps the step at the print step. The largest slew gaps of the passing rows lie between 0.28 % and 0.46 %, and they do not fall in step with the time points, because a small change of the step sequence moves a 20 ps slew by a few tenths of a percent. The largest delay gap of every row near the choice is the rise of Q of sg13g2_dllrq_1 from RESET_B at 2.5074 ns and 1 fF.

## Settling windows

The settling window after every edge is 0.6 ns plus 30 ns/pF of load. With the long maximum step a quiet window costs ngspice a few steps, so a longer window is cheap, and it must be long enough that the output has reached its rail before the next edge. The 10 ns/pF of the first tables was not. In the study above, 8 ns/pF made the falling delays after a rise of a 0.3 pF output with an 18.6 ps input up to 2.0 % shorter and 15 ns/pF up to 0.9 % longer (Q_N of sg13g2_sdfbbp_1 from SET_B, Q of sg13g2_dllrq_1 and sg13g2_dlhq_1, GCLK of sg13g2_slgcp_1), and the 1 ps reference shared the window, so that table could not show the error.

A second run of the same tool compared settle windows against a reference of 60 ns/pF, all at the chosen step settings. The table comes from this command at commit 45b847d (the merge of the step study), with the figures in `build/data/settle_study.json`.

```
taskset -c 2-7 build/drivedelay steps -j 6 --cache build/steps-cache --out build/data/settle_study.json \
  --reference settle_ns_per_pf=60 --candidate settle_ns_per_pf=10 --candidate settle_ns_per_pf=20 \
  --candidate settle_ns_per_pf=30 --candidate settle_ns_per_pf=40
```

| settle per pF | time points, mean | worst delay gap | worst slew gap | where the worst delay gap lies |
|---|---|---|---|---|
| 60 ns (reference) | 721 | | | |
| 10 ns (before) | 684 | -0.943 % | -0.249 % | Q_N fall of sg13g2_sdfbbp_1 from SET_B at 18.6 ps, 0.3 pF |
| 20 ns | 694 | -0.082 % | -0.226 % | Q fall of sg13g2_dlhq_1 from D at 329.4 ps, 64.8 fF |
| **30 ns (chosen)** | **701** | **-0.057 %** | **-0.152 %** | Q fall of sg13g2_dlhq_1 from D at 329.4 ps, 64.8 fF |
| 40 ns | 708 | +0.033 % | -0.221 % | Q fall of sg13g2_dllrq_1 from GATE_N at 329.4 ps, 64.8 fF |

From 20 ns/pF on the gaps no longer shrink in step with the window, and the slew gaps of a few tenths of a percent are the step sequence moving fast slews, as in the first table. We keep 30 ns/pF, which adds 2.5 % to the time points of 10 ns/pF.

## Tests

`Sweep.ClockToQAtConfiguredStepsAgainstOnePicosecondStep` runs CLK to Q of sg13g2_dfrbp_1 at the grid's fastest and slowest corners under the configuration and again at the reference setting. It holds delays to 0.1 % and slews to 0.5 %, and checks that the configured run takes fewer time points. `Session.PinCapacitanceAgainstOnePicosecondStep` holds the rise and fall capacitance of CLK, D and RESET_B of sg13g2_dfrbp_1 to 0.1 % of a 1 ps run. `Sweep.CellDelayAtGridCornersAgainstOnePicosecondStep` keeps the 5 ps step and the tolerances of finding O3 in `doc/design_review.rst`, and its bounds.
