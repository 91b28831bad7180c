# flow.test -- the main job end to end: its outputs, the tools reading them, the study's
# figures against the gap list, the limits, and the planted fault.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
source [file join [file dirname [info script]] kitlib.tcl]

set J [::job]
set out [dict get $J out]
proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- outputs and tools
test flow-files-1 {every model and report is written} -body {
    set missing {}
    dict for {k f} [dict get $J files] {
        if {![file exists $f] || [file size $f] == 0} { lappend missing $k }
    }
    set missing
} -result {}

test flow-sta-1 {OpenSTA reads the Liberty, the netlist, both SPEF and the SDF: no error, no warning} -body {
    set f [dict get $J files]
    set r [usfx::sta::read_check -dir [file join [tcltest::temporaryDirectory] flow_sta] \
        -liberty [list [dict get $f liberty]] -verilog [dict get $f verilog] -top usfx_pin_nets \
        -spef [dict get $f spef_max] -spef_min [dict get $f spef_min] -sdf [dict get $f sdf] \
        -commands "report_checks -unconstrained -path_delay min_max -format end"]
    regexp -nocase {warning|error} [dict get $r text]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] flow_sta]
} -result 0

test flow-yosys-1 {Yosys maps the small design with the written library: latch, AND-NOT, inverter} -body {
    set f [dict get $J files]
    set y [usfx::sta::yosys_map -dir [file join [tcltest::temporaryDirectory] flow_yosys] \
        -liberty [list [dict get $f liberty]] \
        -design [list [file join $::usfx_root designs andnot_or_latch.v]] -top andnot_or_latch]
    lsort [dict keys [dict get $y cells]]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] flow_yosys]
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_isobufsrc_1}

test flow-plots-1 {the job draws its two plots as PNG} -body {
    lmap k {plot_setup plot_hold} {
        set fh [open [dict get $J files $k] rb]
        set magic [read $fh 8]
        close $fh
        expr {$magic eq "\x89PNG\r\n\x1a\n"}
    }
} -result {1 1}

test flow-lvs-1 {every extracted cell matched LVS} -body {
    set bad {}
    dict for {c e} [dict get $J cells] {
        if {[dict get $e lvs] ne "match"} { lappend bad $c }
    }
    list [dict size [dict get $J cells]] $bad
} -result {5 {}}

test flow-thresholds-1 {the job measured with the kit header's thresholds} -body {
    dict get $J thresholds
} -result {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0 slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}

# ---------------------------------------------------------------- points.csv
set csv [split [string trim [readfile [dict get $J files points]]] \n]
set head [split [lindex $csv 0] ,]
set rows [lmap line [lrange $csv 1 end] {
    set d [dict create]
    foreach k $head v [split $line ,] { dict set d $k $v }
    set d
}]

test flow-points-1 {points.csv has the issue's columns, in order, then edge and noise where they belong} -body {
    set head
} -result {driver length_um victim_slew_ps aggressor_slew_ps offset_ps direction edge delay_coupled_ps delay_sf0_ps delay_sf1_ps delay_sf2_ps delay_sf3_ps sf_exact delay_exact_ps sf_fit delay_fit_ps heldout noise}

test flow-points-2 {the sample covers both lengths, edges, directions, training and held-out} -body {
    set keys {}
    foreach r $rows {
        dict set keys [list [dict get $r length_um] [dict get $r edge] [dict get $r direction] [dict get $r heldout]] 1
    }
    lsort [dict keys $keys]
} -result {{100.0 fall opposite 0} {100.0 fall opposite 1} {100.0 fall same 0} {100.0 fall same 1} {100.0 rise opposite 0} {100.0 rise opposite 1} {100.0 rise same 0} {100.0 rise same 1} {160.0 fall opposite 0} {160.0 fall opposite 1} {160.0 fall same 0} {160.0 fall same 1} {160.0 rise opposite 0} {160.0 rise opposite 1} {160.0 rise same 0} {160.0 rise same 1}}

test flow-points-3 {folded delays grow with the factor on every row} -body {
    set bad 0
    foreach r $rows {
        if {!([dict get $r delay_sf0_ps] < [dict get $r delay_sf1_ps]
              && [dict get $r delay_sf1_ps] < [dict get $r delay_sf2_ps]
              && [dict get $r delay_sf2_ps] < [dict get $r delay_sf3_ps])} { incr bad }
    }
    set bad
} -result 0

test flow-points-4 {exact factors lie within the ramp bounds [-1, 3]; empty exact delays only below the fold floor} -body {
    set bad 0
    set floor [lindex [dict get $J study ks] 0]
    foreach r $rows {
        set s [dict get $r sf_exact]
        if {$s < -1 - 1e-9 || $s > 3 + 1e-9} { incr bad }
        if {([dict get $r delay_exact_ps] eq "") != ($s <= $floor)} { incr bad }
    }
    set bad
} -result 0

test flow-points-5 {opposite switching slows the victim past a quiet neighbour (factor 1) at its worst offset} -body {
    set worst [dict create]
    foreach r $rows {
        if {[dict get $r direction] ne "opposite" || [dict get $r noise]} continue
        set k [list [dict get $r length_um] [dict get $r edge] [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps]]
        if {![dict exists $worst $k] || [dict get $r delay_coupled_ps] > [lindex [dict get $worst $k] 0]} {
            dict set worst $k [list [dict get $r delay_coupled_ps] [dict get $r delay_sf2_ps]]
        }
    }
    set bad 0
    dict for {k v} $worst { if {[lindex $v 0] <= [lindex $v 1]} { incr bad } }
    list [dict size $worst] $bad
} -result {20 0}

test flow-offsets-1 {every slew pair's extreme is bracketed by the offsets the job ran} -body {
    dict get $J study unbracketed
} -result {}

# ---------------------------------------------------------------- figures and the gap list
proc gap_ids {} {
    set ids {}
    foreach line [split [readfile [file join $::usfx_root GAPS]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set f [lmap x [split [string map {" | " \x1f} $line] \x1f] {string trim $x}]
        if {[llength $f] != 5} { error "GAPS: a row needs 5 fields: $line" }
        lappend ids [lindex $f 0]
    }
    return $ids
}

test flow-gaps-1 {every row of GAPS has five fields and a unique id} -body {
    set ids [gap_ids]
    expr {[llength $ids] == [llength [lsort -unique $ids]]}
} -result 1

test flow-gaps-2 {a figure the job judges unmet is in GAPS, and a met one is not} -body {
    set wrong {}
    set ids [gap_ids]
    dict for {f v} [dict get $J figures] {
        if {[dict get $v pass] == ($f in $ids)} { lappend wrong "$f pass=[dict get $v pass]" }
    }
    set wrong
} -result {}

test flow-gaps-3 {the figures the job judges are the ones the study has: held-out, SDF, OpenSTA, each view} -body {
    lsort [dict keys [dict get $J figures]]
} -result {heldout.hold heldout.setup sdf.max sdf.min sta.max sta.min}

test flow-gaps-4 {Liberty against the kit's shipped tt tables: a table outside 10% median is the GAPS row liberty.extracted} -body {
    set kit [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    set lt [kitlib::read_lib $kit tt_025C_1v80]
    set fails {}
    set n 0
    foreach c [dict get $J liberty cells] {
        foreach p [dict get $c pins] {
            if {[dict get $p direction] ne "output"} continue
            foreach t [dict get $p timing] {
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    set kt [kitlib::table $lt [dict get $c name] [dict get $p name] [dict get $t related_pin] $tab]
                    set ref [kitlib::at $kt [dict get $t index_1_ps] [dict get $t index_2_ff]]
                    incr n
                    if {[usfx::charlib::median_rel_error_pct $ref [dict get $t $tab]] > $limit} {
                        lappend fails "[dict get $c name]:$tab"
                    }
                }
            }
        }
    }
    list $n [expr {[llength $fails] > 0}] [expr {"liberty.extracted" in [gap_ids]}]
} -setup {
    set limit [dict get $usfx::config::gates liberty_median_extracted_pct]
} -result {12 1 1}

test flow-gaps-5 {the rows for work not built yet: no glitch figure and no ss/ff corner exist} -body {
    list [dict exists [dict get $J figures] glitch.peak] \
        [catch {usfx::config::corner ss}] [catch {usfx::config::corner ff}] \
        [expr {"glitch.peak" in [gap_ids] && "corner.ss" in [gap_ids] && "corner.ff" in [gap_ids]}]
} -result {0 1 1 1}

# ---------------------------------------------------------------- limits
test flow-limit-1 {a sample net's load just above the driver's max_capacitance fails, just below passes} -body {
    list [usfx::flow::check_load drv 100 3 82.407 82.408] \
        [catch {usfx::flow::check_load drv 100 3 82.409 82.408} m] $m
} -result {1 1 {net of 100 um: load 82.409 fF at factor 3 exceeds drv max_capacitance 82.408 fF}}

test flow-limit-2 {every sample net stays within its driver's max_capacitance at the setup bound and the fit} -body {
    set pu [dict get $J perunit]
    set drv [dict get $J cells [dict get $J job victim_driver] subckt]
    set rcv [dict get $J cells [dict get $J job receiver] subckt]
    set maxcap [usfx::flow::max_cap_ff [dict get $J liberty] $drv]
    set pin [usfx::flow::pin_cap_ff [dict get $J liberty] $rcv D]
    set over {}
    dict for {len f} [dict get $J study spef_factors] {
        foreach k [list 3 [dict get $f max]] {
            if {[usfx::wire::limits $pu -length_um $len -factor $k -pin_cap_ff $pin] > $maxcap} { lappend over $len/$k }
        }
    }
    set over
} -result {}

test flow-limit-3 {a transition just above max_transition fails, just below passes} -body {
    list [usfx::flow::check_slew 100 1499.9 1500.0] \
        [catch {usfx::flow::check_slew 180 1500.1 1500.0} m] $m
} -result {1 1 {net of 180 um: transition 1500.1 ps at the receiver pin exceeds max_transition 1500.0 ps}}

test flow-limit-4 {every sample net's receiver-pin transition is within max_transition} -body {
    set over {}
    dict for {len s} [dict get $J study max_slew_ps] {
        if {$s > 1000.0 * [dict get $usfx::config::limits max_transition_ns]} { lappend over $len }
    }
    list [dict size [dict get $J study max_slew_ps]] $over
} -result {2 {}}

# ---------------------------------------------------------------- gates just past their limits
test flow-gate-path-1 {the path gate (10%): just past on each side fails, just inside passes} -body {
    set g [dict get $usfx::config::gates path_delay_pct]
    lmap v [list [expr {100 + $g + 1e-6}] [expr {100 + $g - 1e-6}] [expr {100 - $g - 1e-6}] [expr {100 - $g + 1e-6}]] {
        dict get [usfx::fit::within_pct $v 100.0 $g] pass
    }
} -result {0 1 0 1}

test flow-gate-heldout-1 {the held-out gate (5% or 2 ps): relative bound just past on each side} -body {
    set g $usfx::config::gates
    set p [dict get $g heldout_delay_pct]
    set a [dict get $g heldout_delay_ps]
    set ref 1000.0
    set b [expr {$ref * $p / 100.0}]
    lmap v [list [expr {$ref + $b + 1e-6}] [expr {$ref + $b - 1e-6}] [expr {$ref - $b - 1e-6}] [expr {$ref - $b + 1e-6}]] {
        dict get [usfx::fit::within $v $ref $p $a] pass
    }
} -result {0 1 0 1}

test flow-gate-heldout-2 {the held-out gate (5% or 2 ps): absolute bound just past on each side} -body {
    set g $usfx::config::gates
    set p [dict get $g heldout_delay_pct]
    set a [dict get $g heldout_delay_ps]
    set ref 20.0
    lmap v [list [expr {$ref + $a + 1e-6}] [expr {$ref + $a - 1e-6}] [expr {$ref - $a - 1e-6}] [expr {$ref - $a + 1e-6}]] {
        dict get [usfx::fit::within $v $ref $p $a] pass
    }
} -result {0 1 0 1}

test flow-figures-1 {figures judge a model 10.01% off as unmet and 9.99% as met} -body {
    set study [dict create heldout {} paths [list \
        [dict create length_um 100 edge rise triple max sdf_ps 110.01 coupled_ps 100.0] \
        [dict create length_um 100 edge rise triple min sdf_ps 90.01 coupled_ps 100.0]]]
    set sta [dict create max {100 {max_rise 89.99}} min {100 {min_rise 109.99}}]
    set f [usfx::flow::figures $study $sta]
    lmap k {sdf.max sdf.min sta.max sta.min} {dict get $f $k pass}
} -result {0 1 0 1}

# ---------------------------------------------------------------- planted fault
test flow-fault-1 {Cc written in pF instead of fF is caught on each net by its delay, not by a tool error} -body {
    set d [file join [tcltest::temporaryDirectory] fault_cc_pf]
    file mkdir $d
    set job [dict get $J job]
    set fac [dict create]
    dict for {len f} [dict get $J study spef_factors] { dict set fac $len [dict get $f max] }
    set spef [usfx::spef::write_file [file join $d max.spef] \
        [usfx::flow::spef_dict $job [dict get $J perunit] $fac max cc_pf]]
    set vt [dict get $job victim_slews_ps]
    set arr [usfx::flow::sta_arrivals [file join $d sta] [dict get $J files liberty] \
        [dict get $J files verilog] $spef max [tcl::mathfunc::max {*}$vt] $job]
    set f [usfx::flow::figures [dict get $J study] [dict create max $arr min [dict get $J sta min]]]
    set caught {}
    foreach p [dict get $J study paths] {
        if {[dict get $p triple] ne "max"} continue
        set e [expr {100.0 * ([dict get $arr [dict get $p length_um] max_[dict get $p edge]] - [dict get $p coupled_ps]) / [dict get $p coupled_ps]}]
        lappend caught [expr {abs($e) > [dict get $usfx::config::gates path_delay_pct]}]
    }
    list [dict get $f sta.max pass] $caught
} -cleanup {
    file delete -force $d
} -result {0 {1 1 1 1}}

test flow-fault-2 {without the fault the same path meets the gate} -body {
    dict get $J figures sta.max pass
} -result 1

test flow-fault-3 {an unknown fault name is refused} -body {
    usfx::flow::run -out x -pdk_root x -workers 1 -fault cc_nf
} -returnCodes error -result {flow::run: unknown fault "cc_nf" (known: cc_pf)}

cleanupTests
