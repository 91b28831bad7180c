# list.tcl -- the one fixed list of Usfx's planted faults: the study's four and CI's four.
# tests/repo-faults.test runs every one of them on every CI run, in this order, and prints each
# one's verdict; GAPS has a row fault.NAME for each one that is not caught, until it is.
#
# A fault in Usfx's code is a patch, tests/faults/NAME.patch, a unified diff against lib/
# whose first lines say that it is a deliberate test bug, what it breaks and where it must
# be caught; the test applies it to a copy of lib/ decks/ bin/ designs/ in its temporary
# folder (a patch that does not apply fails the test) and runs the copy
# (tests/faults/stage.tcl). An input fault is a copy of one of the CI sample's own
# extracted netlists with channel lengths doubled, built by the test, whose first line
# says that it is a deliberate test fault; the unpatched copy runs on it.
#
# Keys of a fault:
#   suite    study (the switch-factor study and the net models) | ci (the Liberty)
#   kind     patch | input
#   stage    the stage of tests/faults/stage.tcl the copy runs on the CI sample's result
#   check    the check that must catch it: replay (the independent replay of the study's
#            rows, tests/indep.tcl, 1% or 1 ps), carried (each SPEF against the fold the
#            study measured, OpenSTA, the path gate 10%), libcheck (the Liberty against
#            tests/libcheck.tcl's own runs, 1% for delays, 0.5% for capacitances)
#   caught   where it must be caught (a value outside the check's tolerance), in words
#   control  what the same run must keep within the tolerance, in words
#   must     the items it must move past the tolerance: a regexp on the item's key,
#            "DRIVER|EDGE|DIRECTION|VALUE" (replay), "VIEW|NET|EDGE" (carried) or
#            "CELL|ENTRY|WHAT" (libcheck); every item that matches neither must nor also
#            is the control
#   also     (optional) the items it may move, reported with their values, judged neither
#            way
#   netlist  (input faults) the cell and its transistors: {cell C select pulldown | {one D}}
set ::faults_list {
    cc_pf {
        suite study kind patch stage study check replay
        caught "the coupled delays of every net rerun"
        control "the uncoupled delays (factor 0) of the same nets"
        must {\|delay_coupled_ps$}
    }
    hold_plus3 {
        suite study kind patch stage models check carried
        caught "the min SPEF of every net, both edges"
        control "the max SPEF of every net, both edges"
        must {^min\|}
    }
    directions_swapped {
        suite study kind patch stage study check replay
        caught "the coupled delays of every net rerun, both directions"
        control "the uncoupled delays (factor 0) of the same nets"
        must {\|delay_coupled_ps$}
    }
    pulldown_long {
        suite study kind input stage study check replay
        netlist {cell lpflow_isobufsrc_1 select pulldown}
        caught "every delay of lpflow_isobufsrc_1's net"
        control "every delay of lpflow_inputiso1p_1's net"
        must {^lpflow_isobufsrc_1\|}
    }
    rise_fall_swapped {
        suite ci kind patch stage liberty check libcheck
        caught "cell_rise and cell_fall of lpflow_isobufsrc_1's A->X"
        control "every other entry checked (its transitions, SLEEP->X, lpflow_clkinvkapwr_1)"
        must {^lpflow_isobufsrc_1\|A->X combinational\|cell_(rise|fall) }
    }
    unit_1000 {
        suite ci kind patch stage liberty check libcheck
        caught "every input pin capacitance of lpflow_isobufsrc_1 and lpflow_clkinvkapwr_1"
        control "their delay arcs"
        must {\|[A-Z_]+ capacitance\|}
    }
    timing_sense {
        suite ci kind patch stage liberty check libcheck
        caught "the timing_sense of lpflow_isobufsrc_1's SLEEP->X"
        control "every other entry checked"
        must {^lpflow_isobufsrc_1\|SLEEP->X combinational\|timing_sense}
    }
    one_long {
        suite ci kind input stage charlib check libcheck
        netlist {cell lpflow_clkinvkapwr_1 select {one X1}}
        caught "cell_fall and fall_transition of lpflow_clkinvkapwr_1's A->Y"
        control "lpflow_isobufsrc_1, characterised in the same run"
        must {^lpflow_clkinvkapwr_1\|A->Y combinational\|(cell_fall|fall_transition) }
        also {^lpflow_clkinvkapwr_1\|}
    }
}
