# Usfx

Which coupling (switch) factor should an integrator assume on the pin nets of an SRAM-style
macro fenced with `sky130_fd_sc_hd` lpflow isolation cells? The habit is 2, folded as 2Cc into
ground in the shipped SPEF. Kahng, Muddu and Sarto (../shared/references) show that linear
ramps allow up to 3C for a slow victim and -C for same-direction switching, and more with
exponential waveforms. Usfx settles it on the macro's own boundary cells with its own ngspice
runs on extracted layouts, for every driver of the boundary (the matrix: lpflow_inputiso0p_1,
lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, each at
two lengths set by its own limits, in four wire topologies: one aggressor or two, one on each
side, driven from the victim's side or from the far end), and ships the answer as a
switch-factor table and as
models OpenSTA and Yosys read: Liberty for the cells, SPEF (max and min, one switch factor
(SF) per net folded in), SDF and Verilog for the pin nets. The hold view is never a fold
alone: the SDF's min delays are the best coupled runs (same direction, first crossing).

Kit sky130A under `$PDK_ROOT`, corner tt now (ss, ff, switching windows through OpenSTA and
exponential-waveform factors come next). The figures Usfx is held to are in
../shared/spec/usfx.spec; what is not met is in [GAPS](GAPS): what the accuracy gates left
out, the parts of the brief not built yet, and unmet figures that are not accuracy gates.

## What is written, and what the gates leave out

Every model the job writes meets the accuracy gates of ../shared/spec/usfx.spec, and the job
leaves out what misses, by name (report.txt says it at its top and in its section 11; each
item is a row of GAPS): a cell any of whose delay or transition tables is past 10% median
against the kit's (or whose arcs are not the kit's) is left out of the Liberty whole, with the
nets it drives; a net is left out of a file when its model there misses a held-out check (5%
or 2 ps at slews and offsets the fit never saw) or a whole timed path (OpenSTA with the
Liberty and that file against the coupled extremes, 10%, per edge); a file with no net left
is not written. The job then reads what it wrote with OpenSTA again and stops with an error
if any written net misses. The full matrix (`bin/usfx run`, samples/report.txt) writes:

- the Liberty with all eight cells;
- the plain library (the same cells on the kit's plain netlists, held at 25% median): in the
  CI sample five of the eight cells (inputiso0p_1, isobufsrc_8 and the latch are past 25%,
  every table faster than the kit's; rows of GAPS), so Yosys reads it but maps no latch onto
  it; the full matrix has not yet run with it;
- usfx_pin_nets.sdf with all 40 nets (five drivers, two lengths, four topologies);
- hold_delays.csv with 38 of the 40: inputiso1p_1's 175 um nets with two aggressors (two_near,
  two_far) are left out, the hold delay model 6.0% and 5.3% off at the held-out slews (rising
  victim);
- usfx_pin_nets_max.spef with 24 of the 40 nets: isobufsrc_8's and clkbufkapwr_4's nets (both
  lengths, every topology) are left out, their falling edge 11.7-36.6% slower on the SPEF alone
  than the coupled worst (one factor per net, the rising edge's 2.7-2.9, where the falling
  edge wants 0.9-2.1);
- no usfx_pin_nets_min.spef: every net's fold at the floor (or its one factor for both edges)
  misses, from -37.5% to +55.7% on whole paths and up to 52.9% at the held-out slews. Time
  hold with the SDF.

The glitch table (glitch.csv) carries every net, holder and level whose glitch model is within
25 mV of every run at the worst wire node (gate.glitch_peak_mv, report section 10; the job
reads the written tables back and evaluates the model from them); the full matrix and the CI
sample leave none out.

The CI sample (one training slew pair) also leaves out hold_delays.csv: its one pair brackets
no held-out slew, so the hold delay model has no check there. The checks of the pin nets
(OpenSTA on every net, the independent replays) read the run folder's candidates,
`run/candidates/` (the whole characterisation as a Liberty and every net in every file),
which are not results.

## Set-up and use: two commands

On a fresh machine of the project's kind (Tcl, ngspice, Magic, Netgen, OpenSTA, Yosys, gnuplot,
the kit under `$PDK_ROOT`, and ../shared beside the repo):

    bin/usfx run          # the main job: the full matrix on the embedded default; results in results/
    bash tests/run        # installs what is missing (Debian packages), runs every test

Both begin with bin/needs, the one install step: it checks every tool, tcllib's json, the kit
and ../shared, installs a missing Debian package, and otherwise stops in one line naming what
is missing and its package (OpenSTA and the kit have none), before anything simulates; the
job then checks each tool on PATH and reads the reference values it uses
(usfx::flow::preflight) before its first ngspice run (tests/repo-runner.test takes each tool away
in turn).

Values read from the reference documents (../shared/references) every time the job runs,
found by their titles (usfx::refs), never retyped:
- "Parasitic Layout Extraction" (the kit's documentation, SkyWater SKY130 PDK), sections
  "Resistance Values" (sheet resistance), "Basic Capacitance - Parallel" (area capacitance)
  and "Basic Capacitance - Fringe Downward" (fringe capacitance): the wire's per-unit R and
  Cg (lib/usfx/kit/wire.tcl);
- "On Switch Factor Based Analysis of Coupled RC Interconnects" (Kahng, Muddu and Sarto),
  Table 1 (the four circuits' lines and C_L), Tables 2 and 3 (the rows and delays the paper
  reports): the paper's rows re-run (lib/usfx/study/paper.tcl).

`tests/run` ends with `N passed, N failed`; `.ci/run` prints the gap list and calls it. The
tests run the fixed CI sample afresh (`bin/usfx run --sample ci`, into `build/test-job`:
every driver at the shorter of its two lengths, one training slew pair and the held-out pair,
both edges and directions, in the base topology (one aggressor driven from the victim's side)
and isobufsrc_1's net in each of the other three (so every topology runs), quiet victims on
isobufsrc_1's net (its driver at 0 and 1) and on clkbufkapwr_4's 485 um net held by the bleeder
(which fails noise, so its repairs run too), the paper's Table 2 and Table 3 row 4 each, and
the Liberty at a fixed subset of the kit's index points: 4 x 3
delay tables (index_1 points 2, 4, 6, 7; index_2 points 3, 5, 7), setup and hold at 500/500 ps,
the pulse width at 500 ps), so they also write the models; its points are points of the full
matrix and its Liberty values the full Liberty's at the same points, and tests/flow-samples.test
compares both with samples/. Measured here (2026-12-17, the kit's discrete models, cells
with R, C and sa/sb, the accuracy gates in the job): the full matrix (`bin/usfx run`, 2589
coupled points, the Liberty's eight cells on the kit's 7 x 7 points) takes 20.7 minutes on 6
workers of an 8-core machine (70 CPU-minutes), and with the quiet victims (the receiver's
threshold and noise immunity, 90 glitch runs, 33 reference runs and the repairs) 20.9 minutes
on 5 workers (67 CPU-minutes, at feb3f78), and in four topologies with the paper's 13 rows
(10543 coupled points) 71.5 minutes on 7 workers (about 275 CPU-minutes, at 889d560; report
section 7 prints the points per topology and the wall time) and, with the plain library and
the latch beside the kit's, 130.5 minutes on 6 workers at b62612c while two CI samples and
the tests ran beside it on the same cores (samples/report.txt); the CI sample's job 4.4 minutes on 7 workers
(16 CPU-minutes), 4.3 minutes on 6 workers with the quiet victims (14 CPU-minutes, at
714c7df; the receiver stage about 15 s of it, the glitch stage about 20 s), 9.4 minutes
on 3 workers with the four topologies and the paper's two rows (at 889d560);
the plain library's stage (the eight cells on the kit's plain netlists) 67 s of the CI
sample's job, which took 9.7 minutes on 6 workers with it (at a033054; the extracted cells'
characterisation about 80 s);
`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME took 16.4
minutes at 29d45e5 (862 tests), 17.9 minutes at 1383242 (863 tests) and 14.5 minutes at
f835322 (874 tests, the planted faults run as patches on a copy of the code; the CI
sample's job runs once and every test file shares it), and 12.2 minutes at 483095c (941
tests, with the quiet victims, the receiver's noise immunity and their tests); CI on the landing of
582bf2c (the four topologies and the paper's rows) passed in 13.8 minutes (827 s); on a
clean clone with the machine's other six cores running the project's own jobs, 22.2 minutes
(1330 s, 1139 tests) at 986e946 (every gate tested at its edges, the references read by
title) and 27.9 minutes (1672 s, 1198 tests) at 30f693a (with the plain library, the latch
beside the kit's and the CI sample's run on the combined models), and 27.1 minutes (1625 s,
1249 tests) at 0383d5c (with progress, stop, resume and the refusals of bad input), 23.6
minutes (1417 s, 1269 tests) at 9439369 and 23.1 minutes (1385 s, 1269 tests) at b62612c
(issue 26's folders by domain), and 26.7 minutes (1602 s, 1369 tests) at 7e498cd (issue 26:
the cell table, the cells' runner, one rule one place, the long procs split, the tests named
by layer), 31.5 minutes (1891 s, 1387 tests) at ecd6cc8 and 32.9 minutes (1972 s, 1389 tests)
at 56b7403 (issue 26 closed), and the same 56b7403 again 58.6 minutes (3517 s) on a new machine
whose other six cores ran the CI sample three times and the study's dense scans beside it. This shared machine's speed varies: the same stages ran 50% slower in one hour
than in the one before. The budget is 40 minutes on 2 cores (the specification's hard limit
is 60).

Pieces side by side (issue 27, step 1): the job's pieces that simulate run as tasks in the one
Usfx process (lib/usfx/core/par.tcl: Tcl coroutines), each as soon as what it needs is
there: each extracted cell's characterisation, the receiver, the plain library and the
paper's rows at once; each topology's nets and study once the cells' max_capacitance is
known; the quiet victims once the base topology's nets and the receiver's threshold are.
Their ngspice runs share one queue and one cap, at most `--workers` ngspice at once over
every piece (usfx::ngspice::pool); where runs wait for a core, the pieces others need go
first (the extracted cells, then the studies, then the receiver and the quiet victims, then
the plain library and the paper's rows). Each piece's result is its own, so what the job
writes depends neither on the order in which its pieces end nor on the number of workers
(tests/core-par.test; tests/spice-ngspice.test, pool-*). When a piece fails, the others'
ngspice are ended at once and the job reports the first failure.

Long runs: `bin/usfx run` says each stage on stderr as it starts (`usfx: stage K of N: ...`)
and, for each sweep of ngspice points, how many of its points are done, counted as they end,
at most one line per 5% (`usfx: sweep DIR (DECK): N of M points (P%)`); `--quiet` says
nothing but errors. Every ngspice the job starts has its pid in its worker folder
(`ngspice.pid`) and with a guard process, which ends every one still running when the job's
process ends, on SIGINT, SIGTERM or an error. The results are written into `OUT/run/staged`
and moved into OUT only when the whole job has finished; until then `OUT/INCOMPLETE` says
the run has not finished, and the results of an earlier run in OUT are taken away at the
start, so a run that fails or is stopped leaves no Liberty, SPEF or SDF that looks
finished. Each point that ends is kept in its sweep's folder (`points/KEY.log` and
`KEY.wave`, KEY the sha1 of the deck with the contents of the files it includes and of the
point's own control lines): the same command started again runs only the points not kept,
and reads every point, run or kept, from the same text, so its results are those of an
uninterrupted run (tests/flow-resume.test).

Past one machine: `bin/usfx run --slurm [--partition P]` (with any of the options above) runs
every sweep of ngspice points as one Slurm job array instead of on this machine: the runner
writes the same worker folders (deck.cir and .spiceinit), submits `sbatch --wait
--array=0-(N-1)%W` (W the run's --workers: at most that many tasks at once, one CPU each),
task i runs `ngspice -b deck.cir` in folder i and writes its ngspice.log there as a local run
does, and every point is then judged, kept and read from those logs as locally, so the
written files are byte for byte those of a local run. On a real cluster, start it on a
login node with the repo, ../shared and the kit under `$PDK_ROOT` at the same paths on every
node, and with the run folder (`--out`) on a file system every node sees (the tasks write
into it and the job reads their logs from it); ngspice and stdbuf must be on the tasks' PATH
(the job passes on the submitting shell's environment); `--partition` picks the partition,
otherwise the cluster's default. `usfx run --slurm` is refused in one line when sbatch is
not on PATH, no cluster answers (`sinfo` fails) or the partition is not one of its own. A
task that cannot run (its folder gone, no ngspice on its PATH) or an sbatch that fails is an
error naming the folder, never a skip; stopping the run cancels its job (scancel). Progress
is coarser under Slurm: a sweep's point lines come when its array has ended, and each sweep
waits for sbatch's poll (2 s and more). tests/repo-slurm.test runs the runner on both
backends on a one-node Slurm it starts on this machine (tests/slurm_local.sh: slurm-wlm's
daemons and munge with their own configuration, key and socket in a temporary folder).
Measured here (2026-12-18, at f2e3803): the CI sample through such a one-node Slurm
(`bin/usfx run --sample ci --slurm`, 114 job arrays on 6 workers) wrote every file
samples/ci/ holds byte for byte but the report's wall-time line: 14.7 minutes against 8.6
locally, the difference sbatch's submission and poll per sweep.

Other commands:

    bin/usfx run --sample ci [--out DIR] [--workers N] [--corner tt] [--quiet]
    bin/usfx run [--sample ci] --models combined [--against RESULT] [--out DIR]
    bin/usfx point --driver lpflow_clkbufkapwr_4 --length 300 --victim-slew 400 \
        --aggressor-slew 20 --offset 100 --direction opposite [--edge rise|fall] [--factor 2.5]
    bin/usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite
    bin/usfx goldens --from OUT [--to DIR]

`--models combined` runs the same job on the kit's alternative model set (the
specification's models_file.alternative, libs.tech/combined, its tt section loaded whole),
each driver at the shortest of its lengths in a discrete run (RESULT, default
results/run/result.tcldict; with `--sample ci` one driver, isobufsrc_1), into
results_combined/ by default: its files are written only where they meet the same accuracy
gates, and report section 13 gives the set's measured effect: each table's median ratio
combined/discrete of every characterised cell, the fitted switch factors of the same nets
under both sets, and the setup factor an integrator would be told to assume under each. The
tests run it on the CI sample (tests/study-modelset.test).
`point` simulates one point of any driver's net through the study's stages, coupled and
folded at 0, 1, 2, 3 (and K), and prints a CSV row with its header; `ramp` prints the exact
linear-ramp factor. Units: um, ps; slews are 20-80% (the kit's Liberty header thresholds);
offset = aggressor input 50% time minus victim input 50% time. Errors are one line,
`usfx: ...`, exit 1, never a Tcl trace (an unknown kit says `nokit`). Every input is checked
before anything is made or simulated (`usfx run` before bin/needs), and a bad one is refused
in that line with its value and the accepted range (tests/flow-input.test): a slew not above 0 or
past the least of max_transition, the driver's last slew in the kit's Liberty and the deck's
start (1200 ps: the whole input ramp starts after 0 with its 50% at 1000 ps); a `point` length
past the longest run whose load at factor 3 stays within its driver's tables' last load in
the kit's Liberty, which the driver's characterised max_capacitance never exceeds (no cell is
characterised for a point; 213 um for isobufsrc_1 beside one aggressor); an offset past the
net's settling time; a factor at or below -Cg/Cc or past that last load; `--out` at an
existing file or in a place that takes no new file; `--workers` that is not a whole number
from 1; an unknown driver, topology or corner (`--corner`: tt is built, ss and ff are
planned); a missing or unknown key, or an optional key given an empty value.

## What the default job answers (samples/report.txt, samples/switch_factors.csv)

Every number below is from `bin/usfx run` (the full matrix, 10543 coupled points in four
topologies, 2194 of them noise and left out) at b62612c (`bin/usfx run --workers 6`; the
same files, report.txt's wall time aside, were written again at f9230ad from that run's kept
points), on the kit's discrete models (libs.tech/ngspice,
section tt) and cells extracted by Magic with parasitic R and C and each transistor's sa/sb
from its layout (report section 3); the outputs are samples/ (report.txt, switch_factors.csv,
the Liberty, SPEF, SDF, Verilog, hold_delays.csv, points.csv, paper_tables.csv and the
plots).

Each victim driver -> met2 at minimum width, 10 pi segments -> `lpflow_inputisolatch_1`
(transparent), beside a met2 aggressor at minimum spacing driven from the same side by
`lpflow_isobufsrc_8`; Cc/Cg = 2.5 (the base topology, one_near). The other three: one
aggressor driven from the far end (one_far), and two aggressors, one on each side, switching
together, driven from the victim's side (two_near) or the far end (two_far); with two
neighbours the victim's Cg is its area term alone (both edges face a neighbour: report
section 4), Cc/Cg = 66 per wire. Each driver's lengths are 40% and 80% of its longest run
within its characterised max_capacitance at factor 3 and the receiver's max_transition:
inputiso0p_1 and inputiso1p_1 155/315 um and clkbufkapwr_4 485/970 um (the transition binds),
isobufsrc_1 75/155 um and isobufsrc_8 430/865 um (max_capacitance binds: isobufsrc_8's is its
tables' last load, 420 fF, where the tables end); with two aggressors the same limits give
85/175, 40/85, 240/485 and 285/570 um (report section 2).

- Noise first (report section 0, samples/glitch.csv, glitch_holders.csv): with the victim held
  still and the aggressor switching (90 runs: each net held by its own driver at 0 and at 1,
  and by the bleeder at 0, at each aggressor slew), no net held by its own driver fails noise
  at the receiver's own switching threshold, 0.8248 V (its DC transfer, D to Q, transparent):
  the worst glitch is 0.352 V up from 0 and 0.944 V down from VDD (a trough of 0.856 V, 31 mV
  above the threshold), both on inputiso0p_1's 315 um net. Held by the bleeder instead, every
  net of 315 um or longer fails (0.898-1.009 V at the receiver pin, above the threshold for
  252-1127 ps), and on the two longest (865 and 970 um) the receiver's Q flips; no switch
  factor repairs that. The runs that repair it: the bleeder keeps a net below the threshold up
  to 204-206 um, and each driver of the study keeps those nets at 0.12-0.48 V. The charge-sharing
  bound (1.12-1.28 V) is no model of these nets; the RC hold of the seeds' lesson with each
  holder's effective resistance (characterised on reference nets of 100, 300 and 900 um, none a
  net of the matrix) and half the wire's resistance is within 13.6 mV of all 90 runs (the gate:
  25 mV). The receiver's noise immunity (its Liberty's noise_immunity_low/high): Q flips for a
  glitch up from 0 of 1.68 V at 100 ps wide, 0.85 V at 2 ns; down from VDD of 1.73 V at 250 ps,
  1.01 V at 2 ns, and none up to VDD at 100 ps.
- Setup (opposite switching, last 50% crossing): assume 3.1 on the weak drivers
  (inputiso0p_1, inputiso1p_1, isobufsrc_1), whose fitted factor for a rising victim is
  2.95-3.01 and 2.41-2.52 falling, and 2.9 on the strong drivers (isobufsrc_8,
  clkbufkapwr_4): 2.73-2.87 rising but only 0.94-1.48 falling, where their strong pull-down
  outruns the slower rising aggressor at the far end. At each slew pair's worst offset the
  habit, 2Cc, is up to 20-26% optimistic on every driver; 3Cc is at most 10-12% pessimistic
  on the weak drivers and up to 57-63% on the strong drivers' falling edge. The fitted
  factors hold within 0.3% at slews and offsets the fit never saw; the SDF max within 0.3%.
  OpenSTA on the max SPEF alone is within 7.2%, except the strong drivers' falling edge
  (13.7-36.3% pessimistic): a SPEF carries one factor per net, the larger of the two edges,
  so those four nets are left out of the max SPEF (rows of GAPS); with the SDF (OpenSTA with
  the Liberty and the SDF, sta.max) every net is within 0.3%.
- Hold (same direction, first crossing): the strong aggressor drags the victim along. For the
  falling victim on every driver, and the rising one on isobufsrc_1, the best delay wants a
  factor of -0.41 to -0.80, below the -0.373 floor a ground capacitance can carry (ngspice
  hangs on a node capacitance <= 0; OpenSTA zeroes such a net); the rising victim fits -0.30
  to -0.33 on inputiso0p_1 and inputiso1p_1 and -0.12 to -0.22 on the strong drivers. So the
  hold view is delay-based: the SDF's min is each net and edge's best coupled run at the
  fastest training victim slew, re-run at the model step (of each pair's three best non-noise
  runs, the best still not noise there: the best sits where the aggressor drags the receiver
  pin across 50% just after the driver's pin, and a finer step can move it across). It is
  within 0.6% of the coupled best on every net and edge, and OpenSTA with the Liberty and the
  SDF reports the same (sta.min). At other slews the model is
  hold_delays.csv: the best coupled delay per training slew pair, kept as its speed-up
  against the uncoupled delay (SF=0) at the same victim slew, interpolated bilinearly; at the
  held-out slews it is within 2.2% on every net (report section 8, heldout.hold_model). A min
  SPEF would keep the floor, and its fold misses on every net, so none is written: against
  the coupled best per driver (positive = optimistic for hold) inputiso0p_1 -16.7% to
  +37.8%, inputiso1p_1 -22.2% to +32.8%, isobufsrc_1 +3.2% to +44.1%, isobufsrc_8 -29.3% to
  +3.7%, clkbufkapwr_4 -37.4% to +18.8% (run/candidates/usfx_pin_nets_min.spef says so in its
  header; isobufsrc_8's fold at the floor is within 2.4% at the held-out slews, but one factor
  for both edges is 13.8-29.2% too fast for its rising edge on the whole path). A
  receiver-pin crossing ahead of the driver's own output pin is counted as noise, not as an
  early arrival.
- Cell models (report section 5, samples/usfx_sky130_fd_sc_hd__tt_025C_1v80.lib): eight cells
  from their extracted, LVS-clean layouts, every arc on the kit's own 7 x 7 index points (A->X
  and SLEEP->X of the isolation cells, SLEEP->X negative_unate where X = A&!SLEEP, positive_unate
  for inputiso1p_1's A|SLEEP; the latch's D->Q and its SLEEP_B->Q rising_edge), setup_falling
  and hold_falling of D against SLEEP_B (3 x 3), the min_pulse_width of SLEEP_B, pin
  capacitances, max_capacitance, pg pins and the leakage of every state (the bleeder's SHORT
  state draws 93 uW from VPWR, its other state 3 fW). Setup at SLEEP_B and D transitions of 10
  ps: 11.9 ps for a rising D, 220.6 ps for a falling D; hold 13.2 ps and -177.6 ps; the
  narrowest SLEEP_B pulse 229.8 ps.
- The Liberty gate (report section 5; the specification's 10% median, like for like with the
  kit's shipped tt tables on the kit's 7 x 7 points): every delay and transition table of
  every delay arc of the seven cells with timing is within it, so all eight cells are
  written. Worst table per cell: inputiso0p_1 SLEEP->X rise_transition 9.6%, isobufsrc_8
  A->X fall_transition 9.3%, isobufsrc_1 A->X rise_transition 8.7%, clkinvkapwr_1 A->Y
  cell_rise 8.2%, inputiso1p_1 SLEEP->X rise_transition 6.9%, inputisolatch_1 SLEEP_B->Q
  rise_transition 5.3%, clkbufkapwr_4 2.2%; the median of a cell's table medians is 1.5-6.2%.
  With the combined models and capacitance-only extraction the pull-up tables were 10-22%
  off. A cell that misses is left out of the Liberty whole, with the nets it drives out of
  the models, and stands on GAPS by name; the latch's constraint tables are
  Usfx's own criteria (seqchar.tcl), not gated; report section 13 sets them beside the kit's
  at the same points with both criteria (compared, not gated). On the committed full
  Liberty (samples/, read against the kit's tt tables): setup of a falling D is 5.7-113.8 ps
  below the kit's at every point (-113.8 ps, -22.2%, at 1500/1500 ps), of a rising D within
  -13.8 to +11.5 ps; hold of a rising D +0.3 to +24.9 ps, of a falling D +18.8 to +39.0 ps;
  the narrowest SLEEP_B pulse 229.8 ps against the kit's 311.5 ps at 10 ps, equal (the
  triangle) at 500 and 1500 ps. The full matrix has not run with section 13 yet; these
  numbers come from the committed samples/ Liberty and the kit's, read by tests/libread.tcl.
- The paper's exact ramp factor misses the knock-back of a weak pull-up by a late fast
  aggressor: it is 26-27% optimistic on average and up to 49-51% at the setup extremes of
  the weak drivers (one_near); with two aggressors up to 57-59% (report section 7).
- Topologies (report sections 1, 2, 4 and 7): the aggressor driven from the far end changes
  nothing an integrator would see on these nets (met2, at most 970 um): every fitted setup
  factor is within 0.015 of the near-driven one (one_far against one_near: rise 2.95-3.01,
  fall 2.41-2.52 on the weak drivers, rise 2.75-2.87 and fall 0.94-1.48 on the strong); the
  worst offsets move, the factors do not. Two aggressors, one on each side, switching
  together: assume 3.0 on each aggressor's Cc for the weak drivers (fitted rise 2.90-2.99,
  fall 2.54-2.77) and 2.9 for the strong (rise 2.75-2.89, fall 1.18-2.06); the habit, 2, is
  up to 27-28% optimistic there and 3 up to 50% pessimistic on isobufsrc_8's falling edge. The
  same limits give them 56% of the length (at factor 3 the victim's load per unit is
  Carea*W + 3*2Cc, 1.77 times the one-neighbour Cg + 3Cc). Hold with two aggressors: every net and edge wants a factor below the floor, which
  is near 0 (-0.014: the victim's Cg is its area term alone), so no min SPEF can time them;
  the SDF's best coupled run does.
- The paper's Tables 2 and 3, re-run (report section 12, samples/paper_tables.csv; compared,
  not gated): its four circuits' lines (Table 1, read from ../shared/references when the job
  runs), each driven by `sky130_fd_sc_hd__inv_16`, the hd library's largest inverter, and
  loaded by the paper's C_L. On sky130 the coupled delay is 0.72-0.87 of the SF = 3 fold in
  all 13 rows (the paper: 1.02-1.47), between the SF = 1 and SF = 2 folds: so on these lines
  SF = 3 is pessimistic, not optimistic. The reason is in the run folder
  (run/paper/folded, circuit 4 at 400/100 ps, SF = 1): inv_16's pull-up drives the
  aggressor's line (rising) 360 ps after its input's 50%, 20-80% in 580 ps, while its
  pull-down brings the victim's line (falling) down 206 ps after its input: the aggressor's
  edge on the line is the slower one whatever its input ramp, so 5 ps and 100 ps aggressor
  ramps give the same coupled delay (672.0 and 672.1 ps), and with the lines' 188 ohm small
  against the driver, the same side and the opposite side give the same within 0.2 ps. The
  paper's conclusion (SF = 3 close to but under the coupled delay for a slow victim) needs an
  aggressor whose edge on the line is faster than the victim's; inv_16 does not make one.

## The tree, in the order of the flow

The code is lib/usfx, a folder per domain (tests/repo-structure.test holds each file in its
folder and lib/usfx/pkgIndex.tcl naming each once; the packages are usfx::NAME for NAME.tcl):
core/ (errors, key-argument parsing, units, number formats, file I/O, the signed % error:
util.tcl), kit/ (the kit, its reference documents, the one table of cell knowledge
(cells.tcl), layout, stress, wire), spice/ (deck templates, the ngspice
runner, measurements, the ramp theory), char/ (cell characterisation, one file per
procedure: charlib (the cell entry, its runner and what the procedures share),
combinational, pincap, maxcap, kitgate (the Liberty gate), seqchar (sequential arcs and
their search), leakage, receiver, latchkit), study/ (the switch-factor study and its methods: study, fit,
lengths, glitch, paper, point, modelset), models/ (the Liberty, SPEF, SDF, Verilog and SDC
writers), sta/ (OpenSTA and Yosys), report/ (report, hist, plot); the job (flow.tcl, which
calls the stages) and its configuration (config.tcl) at the top.

| step | code | what |
|---|---|---|
| core | lib/usfx/core/util.tcl | errors (`usfx::fail`, `-errorcode {USFX CODE}`), key-argument parsing (`usfx::keys`), checked numbers and ranges, unit conversions, number formats, file writing |
| kit | lib/usfx/kit/kit.tcl | find sky130A under PDK_ROOT (`nokit` otherwise); header thresholds and index breakpoints of the kit's Liberty, and the delay arcs and the delay and transition tables the Liberty gate compares with (no value of the kit's is written); the model set is the kit's discrete models (libs.tech/ngspice/sky130.lib.spice, as ../shared/spec/usfx.spec names it), the corner's section written as a library of its own into the run folder with only its MOSFET include (corners/tt.spice: ngspice reads every section of a library named in `.lib`: measured 2026-12-17 on an operating point of isobufsrc_8, 18 s a load for the kit's file, 2.4-2.6 s for its whole tt section, 0.75-1.2 s for the MOSFET include alone, with the same transients: tests/kit-kit.test kit-section-5) |
| cell table | lib/usfx/kit/cells.tcl | the one table of cell knowledge, keyed by short name: each cell's inputs, outputs and Liberty functions, supply ports (their node and pg role from one table of rails), characterisation plan (arcs and their side pins, capacitance sides, the latch's pins), net-deck roles (signal input and output, tied pins), full and short names, and what a cell lacks; every other module reads it through its procs (usfx::cells::plan, role, ties, full_name, ...; tests/kit-cells.test holds it against the kit's netlist and Liberty and scans lib/ for a second table) |
| layout | lib/usfx/kit/layout.tcl, kit/stress.tcl, decks/layout/ | Magic extraction with parasitic R and C (`extresist all`, tolerance 1; 1, 10 and 100 gave the same elements) and the BSIM4 stress distances sa/sb of every transistor, computed from the cell's layout (stress.tcl: through shared diffusion, width-weighted where the diffusion jogs) and written on its device line; Netgen LVS against the kit's netlists |
| wire | lib/usfx/kit/wire.tcl, kit/refs.tcl | per-unit R, Cg (the kit's "Parasitic Layout Extraction" tables, read when the job runs), Cc (Magic tech sidewall); each topology's victim values (wire::topology: a wire's Cg counts only the edges that face no neighbour, Cc counts each aggressor); pi-segment netlists with one aggressor or two |
| decks | decks/net.sp.tpl, cell.sp.tpl, latch.sp.tpl, leak.sp.tpl, receiver.sp.tpl, lib/usfx/spice/deck.tcl | SPICE templates with {{NAMED}} placeholders |
| runner | lib/usfx/spice/ngspice.tcl | one ngspice per worker (line-buffered through stdbuf, so each warning lands in its own point's section), nested foreach/alterparam, every point judged by its own output; run_decks for the study's decks and run_points, the one call of the cell side, which returns each point with the deck and folder that ran it, and raises a failing point's error with its cell, arc, point and deck as data as well as in the text |
| measure | lib/usfx/spice/measure.tcl | crossings, delays, slews, non-monotonic victims (pure) |
| lengths | lib/usfx/study/lengths.tcl | each driver's sample lengths from its max_capacitance and the receiver's max_transition |
| study | lib/usfx/study/study.tcl | the stages plan -> simulate -> reduce (the view rule and noise classes, one place) -> search -> fit -> check, one job dict |
| methods | lib/usfx/spice/ramp.tcl, study/fit.tcl | exact ramp factor, least-squares factor, extrapolated wanted factor, gates; one rule in one place each (tests/repo-rules.test scans lib/ for a second copy): the full-ramp factor (measure::full_ramp_per_ps), the fold Cg + SF*Cc and its floor (wire::fold, wire::floor_factor), the signed % error (usfx::error_pct) and the worse of two (fit::worse), a slew pair's extreme in a view (study::view_extreme, study::extreme_rows) |
| receiver | lib/usfx/char/receiver.tcl, decks/receiver.sp.tpl | the receiver latch as a noise receiver: its switching threshold from its own DC transfer (D where Q crosses VDD/2, transparent), and its noise immunity curve (the smallest glitch on D that flips Q, per width and quiet level, bisected), which its D pin carries in the Liberty (noise_immunity_low, noise_immunity_high) |
| paper | lib/usfx/study/paper.tcl, decks/paper.sp.tpl | the paper's Tables 2 and 3 re-run: its Table 1 lines read from the document, driven by sky130_fd_sc_hd__inv_16 and loaded by its C_L, one aggressor or two, same or opposite sides, coupled (worst offset, the study's search) and folded at SF = 1, 2, 3; compared, not gated (report section 12, paper_tables.csv) |
| noise | lib/usfx/study/glitch.tcl | quiet victims: each net held still by its driver (at 0 and 1) and by the weak hold (the bleeder) while the aggressor switches, the peak at the receiver pin and the worst wire node, the time past the receiver's threshold, what Q does; each holder's effective resistance from reference nets; the glitch model (the seeds' RC hold with the wire's half resistance) held to every run within 25 mV; the noise verdicts and the runs that repair a net that fails |
| cells | lib/usfx/char/charlib.tcl (the cell entry and runner), char/combinational.tcl, char/pincap.tcl, char/maxcap.tcl, char/kitgate.tcl, char/seqchar.tcl, char/leakage.tcl, char/latchkit.tcl, decks/cell.sp.tpl, latch.sp.tpl, leak.sp.tpl | the Liberty of every boundary cell from ngspice, on the kit's own index breakpoints (kit.tcl reads them, never a value), each procedure run as plan -> simulate (one ngspice::run_points call) -> measure -> assemble, where only a measurement failure becomes a characterisation failure ({USFX CHAR}) and any other error keeps its class (tests/repo-charrun.test): every combinational arc, pin capacitances, max_capacitance (from max_transition, never above the tables' last load); the latch's SLEEP_B->Q rising_edge, setup_falling/hold_falling of D and min_pulse_width of SLEEP_B (bisection, the kit header's 10% push-out criterion, written out in seqchar.tcl); leakage_power of every state from DC operating points (on the cell's transistors without their parasitic R and C, which carry no DC current); pg pins; the Liberty gate (charlib::kit_compare, flow::liberty_gate): every delay and transition table against the kit's at the same points, a cell past 10% median left out of the written Liberty whole; the plain library (flow::plain_liberty): the same cells on the kit's plain netlists (layout::plain), the same characterisation, each held at 25% median (gate.liberty_median_plain_pct), written as a file of its own; the latch's constraints beside the kit's (char/latchkit.tcl, report section 13) |
| writers | lib/usfx/models/liberty.tcl, models/spef.tcl, models/sdf.tcl, models/verilog.tcl, models/sdc.tcl | formatting only, fixed order and number formats |
| STA | lib/usfx/sta/sta.tcl | OpenSTA reads every model with no error or warning; Yosys maps designs/andnot_or_latch.v |
| job | lib/usfx/flow.tcl, config.tcl, study/point.tcl, study/modelset.tcl, report/report.tcl, report/hist.tcl, report/plot.tcl, bin/usfx | the embedded default (config::job validates it once; no other module reads config), the stages (flow::run: cells, nets, study; flow::models: every net's models into run/candidates, OpenSTA on them, the accuracy gates (flow::judge) and the files with what passes, read again; flow::outputs: plots, tables and the report), the command line, report.txt, switch_factors.csv, points.csv, hold_delays.csv, the error histograms and the PNG plots (gnuplot), the model set's measured effect (study/modelset.tcl, report section 13) |

Tests are in tests/ (tcltest; `tclsh tests/all.tcl -file NAME.test` runs one file; a skipped
test, a test file that does not source or ends before its summary, a run of no test and a
file left in the run's TMPDIR count as failures). Each test file is named LAYER-MODULE.test
by the layer it tests, in one flat folder: a lib/usfx domain and one of its files
(char-charlib.test, kit-wire.test, models-liberty.test), config- for the job's
configuration, flow- for the job end to end and its command line, repo- for the
repository's own rules (words, structure, layering, the planted faults, the tests'
checkers), so `tclsh tests/all.tcl -file 'char-*'` runs one layer. The constraints, file
readers and kit helpers that more than one test file uses are declared once, in
tests/common.tcl (tests/repo-structure.test holds both rules). Inputs the project writes itself are in
tests/cases/; files taken from elsewhere (the kit's netlists with a planted LVS fault) are in
tests/fixtures/, each saying on its first line where it was taken from. CI runs the CI
sample's job afresh: .ci/run clears USFX_TEST_JOB, and a job that fails is run once in a
session, every file that needs it failing at once with its error. tests/config-spec.test
compares the values the code uses with ../shared/spec/usfx.spec. tests/flow-libcheck.test
compares every entry type of the written
Liberty (the CI sample's, and the committed full one at points the CI sample does not hold)
with independent ngspice runs of its own decks on the same extracted netlists;
tests/flow-independent.test replays, with its own derivations, decks and runner (tests/indep.tcl),
chosen rows of the CI sample's base topology (one aggressor from the victim's side): per
driver the setup and hold extremes of each edge, the held-out hold extreme and one
opposite-direction noise row of points.csv, every row of switch_factors.csv, the SDF and
both SPEFs of every net and the length rule (tests/flow-topology.test replays the setup extremes of
the other topologies' nets). tests/repo-faults.test
runs the planted faults of tests/faults/list.tcl, the study's four and CI's four (the flow
has no fault branch). A fault in Usfx's code is a patch in tests/faults/ (Cc in pF, the hold
view given +3, same and opposite direction swapped, rise and fall swapped on one arc, a pin
capacitance unit off by 1000, a wrong timing sense on one arc), applied to a copy of the
code; an input fault is a copy of one of the CI sample's own extracted netlists with channel
lengths doubled (isobufsrc_1's pull-down, clkinvkapwr_1's one nfet). The copy runs the stage
the fault reaches on the CI sample's result (tests/faults/stage.tcl), and each fault must
be caught by a value outside its check's tolerance on the arcs or nets it moves (the
independent replay of tests/indep.tcl, the models' fold check, or libcheck), while a
control of the same run and every value of the unpatched copy stay within; the file prints
the list with each fault's verdict.

## Results

`bin/usfx run` writes into results/ (ignored by git): the Liberty
`usfx_sky130_fd_sc_hd__tt_025C_1v80.lib` (every driver, the inverter, the receiver latch with its
setup, hold and pulse-width checks, the bleeder; see report section 5), the plain library
`usfx_plain_sky130_fd_sc_hd__tt_025C_1v80.lib` (the same cells characterised the same way, at
the same index points, on the kit's plain netlists, libs.ref/sky130_fd_sc_hd/spice:
transistors only, no R, C or sa/sb; each cell held to the kit's tables at the specification's
25% median for plain netlists, a cell that misses left out of it whole and named on GAPS;
OpenSTA and Yosys read it as they read the other; usfx::flow::plain_liberty, run/charlib_plain/),
`usfx_pin_nets.v`, `usfx_pin_nets_max.spef`, `usfx_pin_nets_min.spef`, `usfx_pin_nets.sdf`
(the pin nets of the matrix in one design, named `pin_<driver>_<length>um` in the base
topology and `pin_<driver>_<length>um_<topology>` in the others, each file with the
nets that meet its gates, and not written when none does; the SDF's max is the fold at the
fitted setup factor, its min the best coupled run; each SPEF's header says how far its one
factor per net is from the coupled extremes and which nets it left out), `hold_delays.csv` (the hold
view's delay model: per net, edge and training slew pair the best coupled delay, the
uncoupled one and the speed-up), `switch_factors.csv` (one row
per driver, topology, length, edge and view: the fitted factor or `below_floor`, the factor the coupled
runs want, the fit's errors, the errors of 2, 3 and the exact factor at the extremes, the worst
offset, the noise count, the net's worst quiet glitch held by its own driver and its noise
verdict), `glitch.csv` (one row per net, holder, quiet level and aggressor slew: the peak at the
receiver pin and at the worst wire node, the charge-sharing bound, the glitch model and its
error, the receiver's threshold, the time past it, the glitch's width, what Q did, the verdict),
`glitch_holders.csv` (each holder's effective holding resistance on its reference nets: the
model's table), `paper_tables.csv` (the paper's Tables 2 and 3 beside Usfx's runs of the same
lines), `report.txt` (the noise verdicts first, then the table and one sentence per
driver), four plots
(`setup_delay_vs_offset.png`, `hold_delay_vs_offset.png`, a panel per driver and edge;
`setup_error_histogram.png`, `hold_error_histogram.png`, a panel per driver and a line per
method: SF=0..3, SF exact, SF fitted, their error at each slew pair's extreme),
`points.csv` (one row per coupled point: the coupled delay, the folds at 0-3, the exact and the
fitted factor with their delays, held-out and noise flags; samples/ keeps the full matrix's as
points.csv.gz and leaves out its two error histograms, each over 512 KiB: `bin/usfx goldens`
does both), and `run/` with every simulation
folder; `run/candidates/` holds every net's models and the whole characterisation as a
Liberty, which the job's gates and the tests' checks read (not results: what is written is
what passed). samples/ holds the small outputs of the full matrix, samples/ci/ those of the CI
sample; tests/flow-samples.test compares a fresh CI sample with both. After a change that moves the
numbers on purpose, refresh them with one command per sample (the way OpenSTA's regression
saves a .ok):

    bin/usfx run && bin/usfx goldens --from results && git add -A -f samples
    bin/usfx run --sample ci --out build/ci && bin/usfx goldens --from build/ci && git add -A -f samples/ci

`bin/usfx goldens` copies exactly the files tests/flow-samples.test compares (one list,
usfx::flow::golden_files: every file the run wrote, for the CI sample but its plots) into
samples/ci/ or samples/ (the sample is the run's job; `--to DIR` for another folder), takes
away a golden the run no longer writes, and refuses, copying nothing, a run that has not
finished (OUT/INCOMPLETE), a run that is neither sample, or a run folder that lacks a file its
run wrote (tests/flow-goldens.test). `git add -A -f` records what it took away and the .spef files
(.gitignore leaves them out).

## Benchmark: `bin/usfx bench`

    bin/usfx bench --sample full --workers 1,2,4,8 --out build/bench

prints one short text and writes it to `--out`/bench.txt (default build/bench; lib/usfx/bench.tcl,
tests/flow-bench.test): the goals of issue 27 first, each met, unmet or n/a with its reason,
then the three measurements it judges them on, the commit, the machine's cores and those open
to the run (under taskset, the runs inherit its cores):
1. core-seconds per point against the one-session bound, measured in the same run (goal: at
   most 1.1 times): `--points` (default 20) points spread over one study net deck of the
   first run, as the job wrote it, run in two ngspice processes side by side: the job's own
   control lines (alterparam + reset per point) and the bound (the deck loaded once, each
   point set by `alter` on the PWL sources and the wire's resistors and capacitors, no
   reset, at exactly the doubles ngspice gives them the job's way: a values run before
   prints them, and each is written back as an integer times a power of two, since ngspice
   reads some decimal numbers in an alter vector an ulp off and a transient moves with it).
   Core time is each ngspice's own user + system time (/proc), read before the first point
   and after the last, never wall time. Both must print the same meas results on every
   point (each probe's integral, the last 50% crossing of the victim's wire ends) to the
   printed digits, or the benchmark stops: the bound would be no bound.
2. the job's speed-up wall(1)/wall(N) at each worker count of `--workers` (goal: at least 6
   times at 8 workers, for the full job; the CI sample's, `--sample ci`, is shown, not
   judged; n/a without a 1-worker run): each a `bin/usfx run --quiet` into a fresh
   `--out`/SAMPLE-wN (a folder that is there is refused, so no point is resumed), its wall time
   the job's own wall_s (run/result.tcldict: the time report.txt gives). `--from DIR,...`
   reads earlier runs of the same job instead of running them (the text says which). The
   runs' outputs must be byte-identical, report.txt's wall-time line aside; the text names
   each file that differs.
3. the offsets the search ran per slew pair (each run's points.csv): mean, min and max, and
   the mean as a fraction of a 25-point grid (goal: at most 1/4).

A run that fails, or a file without what is read from it (a points.csv without its header, a
result without its wall time), stops the benchmark with one line naming it, never a zero or a
blank.

samples/bench.txt was made by `bin/usfx bench --sample ci --workers 1,4 --from
build/bench/ci-w1,build/bench/ci-w4 --out build/benchB` at db98d9c (2026-12-18): ci-w1 a
fresh `bin/usfx run --sample ci --workers 1` of db98d9c (46.0 minutes), ci-w4 one at 4 workers
of c49e462 (the same job's code: the commits between them touch tests, comments, the command
line and bench.tcl; 21.7 minutes at c49e462); both ran while this 8-core machine's other cores ran CI and
other runs (load average 6 to 15), so the speed-up of 2.1 at 4 workers shows that load more
than the job. Its goals:

    core-seconds per point <= 1.1 x the one-session bound        1.411  unmet
    speed-up at 8 workers >= 6 (the full job)                      n/a  n/a (the goal is the full job's; this is the CI sample)
    offsets per slew pair <= 1/4 of a 25-point grid              0.504  unmet

The bound's ratio moves with the machine's load: 1.271 and 1.411 in two runs of the same
command minutes apart, 1.349 and 1.281 at 190599f. The outputs of the 1- and 4-worker runs
are byte-identical (report.txt's wall-time line aside). GAPS section 3 holds the three goals.

## Conventions

Units inside: ps, fF, ohm, um, V, nW; conversions only in lib/usfx/core/util.tcl. Errors carry
`-errorcode {USFX CODE}` and name the cell, arc, net, point and deck. Measurement and fitting
are pure procs; only ngspice.tcl, layout.tcl and sta.tcl run the tools (bench.tcl runs the job
itself as a command, and git and nproc for its text). Every number comes from
this project's own ngspice runs: the kit's Liberty is read for its header thresholds, its
index breakpoints and, by the Liberty gate and the tests, the tables they compare with (never
written). Work is limited by counts (points, rounds), never by
seconds. One thread per ngspice (`set num_threads=1`), one run folder per worker, workers =
cores.
