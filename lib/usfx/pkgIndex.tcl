# pkgIndex.tcl -- Usfx packages, one file per step of the flow (see README.md).
foreach {pkg file} {
    usfx::util     util.tcl
    usfx::kit      kit.tcl
    usfx::stress   stress.tcl
    usfx::layout   layout.tcl
    usfx::refs     refs.tcl
    usfx::wire     wire.tcl
    usfx::deck     deck.tcl
    usfx::ngspice  ngspice.tcl
    usfx::measure  measure.tcl
    usfx::ramp     ramp.tcl
    usfx::fit      fit.tcl
    usfx::charlib  charlib.tcl
    usfx::seqchar  seqchar.tcl
    usfx::leakage  leakage.tcl
    usfx::receiver receiver.tcl
    usfx::liberty  liberty.tcl
    usfx::spef     spef.tcl
    usfx::sdf      sdf.tcl
    usfx::sdc      sdc.tcl
    usfx::verilog  verilog.tcl
    usfx::sta      sta.tcl
    usfx::config   config.tcl
    usfx::study    study.tcl
    usfx::glitch   glitch.tcl
    usfx::paper    paper.tcl
    usfx::lengths  lengths.tcl
    usfx::point    point.tcl
    usfx::flow     flow.tcl
    usfx::report   report.tcl
    usfx::latchkit latchkit.tcl
    usfx::modelset modelset.tcl
    usfx::plot     plot.tcl
    usfx::hist     hist.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $dir $file]]
}
