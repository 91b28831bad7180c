# Usfx

Which coupling (switch) factor should an integrator assume on the pin nets of an SRAM-style
macro fenced with `sky130_fd_sc_hd` lpflow isolation cells? The habit is 2, folded as 2Cc into
ground in the shipped SPEF. Kahng, Muddu and Sarto (../shared/references) show that linear
ramps allow up to 3C for a slow victim and -C for same-direction switching, and more with
exponential waveforms. Usfx settles it on the macro's own boundary cells with its own ngspice
runs on extracted layouts, and ships the answer as models OpenSTA and Yosys read: Liberty for
the cells, SPEF (max and min, the fitted factor folded in), SDF and Verilog for the pin nets.

Kit sky130A under `$PDK_ROOT`, corner tt now (ss, ff, switching windows through OpenSTA and
exponential-waveform factors come next). The figures Usfx is held to are in
../shared/spec/usfx.spec; the ones not met yet are rows of [GAPS](GAPS).

## Set-up and use: two commands

On a fresh machine of the project's kind (Tcl, ngspice, Magic, Netgen, OpenSTA, Yosys, gnuplot and
the kit under `$PDK_ROOT`):

    bash tests/run        # installs what is missing (Debian packages), runs every test
    bin/usfx run          # the main job on the embedded default net; results in results/

`tests/run` ends with `N passed, N failed`; `.ci/run` prints the gap list and calls it. The
tests run the main job afresh (into `build/test-job`), so they also write the models.

Other commands:

    bin/usfx point --driver lpflow_isobufsrc_1 --length 100 --victim-slew 50 \
        --aggressor-slew 20 --offset 200 --direction opposite [--edge rise|fall] [--factor 2.5]
    bin/usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite

`point` simulates one point coupled and folded at 0, 1, 2, 3 (and K) and prints a CSV row with
its header; `ramp` prints the exact linear-ramp factor. Units: um, ps; slews are 20-80%
(the kit's Liberty header thresholds); offset = aggressor input 50% time minus victim input
50% time. Errors are one line, `usfx: ...`, exit 1 (an unknown kit says `nokit`).

## What the default job answers (samples/report.txt)

Net: `lpflow_isobufsrc_1` (SLEEP low) -> met2 at minimum width, 10 pi segments, 100 and 160 um
-> `lpflow_inputisolatch_1` (transparent), beside a met2 aggressor at minimum spacing driven
from the same side by `lpflow_isobufsrc_8`. Cc/Cg = 2.5.

- Setup (opposite switching, last 50% crossing): the fitted factor is 3.0 for the rising
  victim and 2.6 for the falling one. At each slew pair's worst offset, folding 2Cc
  underestimates the delay by 16% on average and up to 26%; 3Cc is 2.9% pessimistic on
  average (up to 7%). The fitted factors hold within 0.1% at slews and offsets the fit never
  saw, and OpenSTA on the max SPEF lands within 2% of the worst coupled run. The weak
  isobufsrc_1 pull-up is the extreme case: a fast aggressor ending as it crosses 50% knocks
  it back, and it recovers at about twice its quiet delay.
- Hold (same direction, first crossing): the strong aggressor drags the weak victim along;
  its best delay (about 95 ps at every length and edge, against 117-178 ps folded at the
  lowest factor) wants a factor below -Cg/Cc, which no ground capacitance can carry (ngspice
  hangs on a node capacitance <= 0; OpenSTA zeroes such a net). The min SPEF stops at
  -0.373 and stays 21-41% optimistic for hold: GAPS rows. A receiver-pin crossing ahead of
  the driver's own output pin is counted as noise, not as an early arrival.

## The tree, in the order of the flow

| step | code | what |
|---|---|---|
| kit | lib/usfx/kit.tcl | find sky130A under PDK_ROOT (`nokit` otherwise); header thresholds of the kit's Liberty |
| layout | lib/usfx/layout.tcl, decks/layout/ | Magic extraction with parasitic capacitance; Netgen LVS against the kit's netlists |
| wire | lib/usfx/wire.tcl | per-unit R, Cg (skywater-pdk-rcx tables), Cc (Magic tech sidewall); pi-segment netlists |
| decks | decks/net.sp.tpl, decks/cell.sp.tpl, lib/usfx/deck.tcl | SPICE templates with {{NAMED}} placeholders |
| runner | lib/usfx/ngspice.tcl | one ngspice per worker, nested foreach/alterparam, every point judged by its own output |
| measure | lib/usfx/measure.tcl | crossings, delays, slews, non-monotonic victims (pure) |
| methods | lib/usfx/ramp.tcl, study.tcl, fit.tcl | exact ramp factor, coupled and folded runs, offset search, per-net fit, held-out check |
| cells | lib/usfx/charlib.tcl | Liberty tables and pin capacitances from ngspice |
| writers | lib/usfx/liberty.tcl, spef.tcl, sdf.tcl, verilog.tcl, sdc.tcl | formatting only, fixed order and number formats |
| STA | lib/usfx/sta.tcl | OpenSTA reads every model with no error or warning; Yosys maps designs/andnot_or_latch.v |
| job | lib/usfx/flow.tcl, config.tcl, point.tcl, report.tcl, plot.tcl, bin/usfx | the embedded default, the command line, report.txt, points.csv and the PNG plots (gnuplot) |

Tests are in tests/ (tcltest; `tclsh tests/all.tcl -file NAME.test` runs one file). Inputs the
project writes itself are in tests/cases/. tests/spec.test compares the values the code uses
with ../shared/spec/usfx.spec.

## Results

`bin/usfx run` writes into results/ (ignored by git): the Liberty
`usfx_sky130_fd_sc_hd__tt_025C_1v80.lib`, `usfx_pin_nets.v`, `usfx_pin_nets_max.spef`,
`usfx_pin_nets_min.spef`, `usfx_pin_nets.sdf`, `report.txt`, two plots
(`setup_delay_vs_offset.png`, `hold_delay_vs_offset.png`), `points.csv` (one row per coupled
point: the coupled delay, the folds at 0-3, the exact and the fitted factor with their delays,
held-out and noise flags), and `run/` with every simulation folder. samples/ holds the small
outputs of the default run; tests/samples.test compares a fresh run with them. After a change
that moves the numbers on purpose, refresh them with
`bin/usfx run && cp results/*.lib results/*.v results/*.spef results/*.sdf results/*.png results/report.txt results/points.csv samples/`
(the .spef files need `git add -f`).

## Conventions

Units inside: ps, fF, ohm, um, V; conversions only in lib/usfx/util.tcl. Errors carry
`-errorcode {USFX CODE}` and name the cell, arc, net, point and deck. Measurement and fitting
are pure procs; only ngspice.tcl, layout.tcl and sta.tcl run tools. Every number comes from
this project's own ngspice runs: the kit's Liberty is read for its header thresholds, and by
the tests that compare against it. Work is limited by counts (points, rounds), never by
seconds. One thread per ngspice (`set num_threads=1`), one run folder per worker, workers =
cores.
