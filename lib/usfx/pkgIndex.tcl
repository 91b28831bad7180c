# pkgIndex.tcl -- Usfx packages, one file per module, in a folder per domain of the flow
# (see README.md): core/ (errors, key parsing, units, file I/O), kit/ (the kit, the table
# of its cells, its references, layout, stress, wire), spice/ (decks, the ngspice runner,
# measurements, the ramp theory), char/ (cell characterisation, one file per procedure),
# study/ (the switch-factor study and its methods), models/ (the Liberty, SPEF, SDF,
# Verilog and SDC writers), sta/ (OpenSTA and Yosys), report/ (report, histograms,
# plots); the job (flow.tcl), its configuration (config.tcl) and its benchmark (bench.tcl)
# at the top.
foreach {pkg file} {
    usfx::util     core/util.tcl
    usfx::par      core/par.tcl
    usfx::cells    kit/cells.tcl
    usfx::kit      kit/kit.tcl
    usfx::stress   kit/stress.tcl
    usfx::layout   kit/layout.tcl
    usfx::refs     kit/refs.tcl
    usfx::wire     kit/wire.tcl
    usfx::deck     spice/deck.tcl
    usfx::ngspice  spice/ngspice.tcl
    usfx::measure  spice/measure.tcl
    usfx::ramp     spice/ramp.tcl
    usfx::charlib  char/charlib.tcl
    usfx::combinational char/combinational.tcl
    usfx::pincap   char/pincap.tcl
    usfx::maxcap   char/maxcap.tcl
    usfx::kitgate  char/kitgate.tcl
    usfx::seqchar  char/seqchar.tcl
    usfx::leakage  char/leakage.tcl
    usfx::receiver char/receiver.tcl
    usfx::latchkit char/latchkit.tcl
    usfx::study    study/study.tcl
    usfx::fit      study/fit.tcl
    usfx::lengths  study/lengths.tcl
    usfx::glitch   study/glitch.tcl
    usfx::paper    study/paper.tcl
    usfx::point    study/point.tcl
    usfx::modelset study/modelset.tcl
    usfx::liberty  models/liberty.tcl
    usfx::spef     models/spef.tcl
    usfx::sdf      models/sdf.tcl
    usfx::sdc      models/sdc.tcl
    usfx::verilog  models/verilog.tcl
    usfx::sta      sta/sta.tcl
    usfx::report   report/report.tcl
    usfx::hist     report/hist.tcl
    usfx::plot     report/plot.tcl
    usfx::config   config.tcl
    usfx::flow     flow.tcl
    usfx::bench    bench.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $dir $file]]
}
